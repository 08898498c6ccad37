Lierz function: whole circuit with its logic, DRRZ then NRZ, at both ends of the interface window
* The architecture, section Benches, with the design review's R1 and R3: 20 cycles after reset covering
* codes 0, 255, 127, 128 and every MSB and LSB bit in DRRZ, the mode change in the middle of a half period,
* 20 more in NRZ (tests/cases/function.txt). Two DACs run side by side from one co-simulated logic (ngspice
* holds one Icarus program a run): the early DAC gets the logic's outputs at the early end of the
* interface window (b and r about 150 ps after its latches' ck edges), the late DAC at the late end
* (about 1.3 ns). Post: benches/function.py judges every half period against the reference model and
* prints the window met at the latch inputs.
.include ../spice/lierz_dac.spice
.include logic.inc

* Supply: the bench's rail (corner value), ideal: the on-chip rail is not modelled yet.
vsup vdd 0 {vdd}
vgnd vss 0 0

* Reference and clock, one source each per DAC: 1.0 V through 1 kohm with 10 pF at the pin;
* 250 MHz from 50 ohm, 100 ps edges, first rise at 2.0037 ns (off the step grid).
vrefe vrefe_s 0 {vref}
rrefe vrefe_s vrefe 1k
crefe vrefe 0 10p
vrefl vrefl_s 0 {vref}
rrefl vrefl_s vrefl 1k
crefl vrefl 0 10p
vclke clke_s 0 pulse(0 {vdd} 2.0037n 100p 100p 1.9n 4n)
rclke clke_s clke 50
vclkl clkl_s 0 pulse(0 {vdd} 2.0037n 100p 100p 1.9n 4n)
rclkl clkl_s clkl 50

xe vdd vss vrefe clke
+ eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15 eb16 eb17 eb18 eb19 eb20 eb21 eb22 eb23 eb24 eb25 eb26 eb27 eb28 eb29 eb30 eb31 eb32 eb33 eb34
+ er0 er1 er2 er3 er4 er5 er6 er7 er8 er9 er10 er11 er12 er13 er14 er15 er16 er17 er18 er19 er20 er21 er22 er23 er24 er25 er26 er27 er28 er29 er30 er31 er32 er33 er34
+ ckle outpe outne lierz_dac
xl vdd vss vrefl clkl
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 lb32 lb33 lb34
+ lr0 lr1 lr2 lr3 lr4 lr5 lr6 lr7 lr8 lr9 lr10 lr11 lr12 lr13 lr14 lr15 lr16 lr17 lr18 lr19 lr20 lr21 lr22 lr23 lr24 lr25 lr26 lr27 lr28 lr29 lr30 lr31 lr32 lr33 lr34
+ ckll outpl outnl lierz_dac
coutpe outpe 0 2p
coutne outne 0 2p
coutpl outpl 0 2p
coutnl outnl 0 2p
* The late DAC's ckl carries the same load as the early one's, whose ckl clocks the logic
* (a kit clkbuf_8 input, as in benches/logic.inc).
xckll ckll vss vss vdd vdd ckll_x sky130_fd_sc_hd__clkbuf_8
cckll ckll_x vss 200f

* One logic, its outputs at two delays: tdle and tdll are set at tt so that b and r reach the latch
* inputs at the window's ends; the post prints where they really arrived at this corner.
xlogic vdd vss ckle
+ eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15 eb16 eb17 eb18 eb19 eb20 eb21 eb22 eb23 eb24 eb25 eb26 eb27 eb28 eb29 eb30 eb31 eb32 eb33 eb34
+ er0 er1 er2 er3 er4 er5 er6 er7 er8 er9 er10 er11 er12 er13 er14 er15 er16 er17 er18 er19 er20 er21 er22 er23 er24 er25 er26 er27 er28 er29 er30 er31 er32 er33 er34
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 lb32 lb33 lb34
+ lr0 lr1 lr2 lr3 lr4 lr5 lr6 lr7 lr8 lr9 lr10 lr11 lr12 lr13 lr14 lr15 lr16 lr17 lr18 lr19 lr20 lr21 lr22 lr23 lr24 lr25 lr26 lr27 lr28 lr29 lr30 lr31 lr32 lr33 lr34
+ lierz_logic2_function tdle=1p tdll=1.12n

.save v(xe.ck0) v(eb0) v(er0) v(xe.ck15) v(eb15) v(er15) v(xe.ck33) v(eb33) v(er33) v(xl.ck0) v(lb0) v(lr0) v(xl.ck15) v(lb15) v(lr15) v(xl.ck33) v(lb33) v(lr33) v(outpe) v(outne) v(outpl) v(outnl)
.tran 50p 204n
.control
set num_threads=1
run
set wr_singlescale
wrdata function.dat v(outpe)-v(outne) v(outpl)-v(outnl) v(xe.ck0) v(eb0) v(er0) v(xe.ck15) v(eb15) v(er15) v(xe.ck33) v(eb33) v(er33) v(xl.ck0) v(lb0) v(lr0) v(xl.ck15) v(lb15) v(lr15) v(xl.ck33) v(lb33) v(lr33)
.endc
.end
