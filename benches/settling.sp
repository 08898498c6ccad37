Lierz settling: full MSB step 0 -> 248 -> 0 in NRZ, each code held 25 cycles
* The architecture, section Benches, with the design review's R2 and R4. Case tests/cases/settling.txt
* (NRZ from the start: reset, 0 x 6, 248 x 25, 0 x 25, 127 x 2): 0 is shown through cycle 8, 248 from
* cycle 9 to 33, 0 from 34 to 58 (benches/lierz_ref.py). Post benches/settling.py: for each step, the last
* exit from +-0.5 LSB of the new code's held level (the mean over the last 0.3 ns of the data half of its
* hold's last cycle), searched from the clock pin's 50% rising crossing to the next falling one (2.0 if
* it never settles there); worst of both steps. For MSB cells 0, 15 and 30 it also prints the switch
* source node's largest excursion and the charge that the cell fails to deliver through the hand-over
* (its o1 and o2 wire currents together, where the switch pair's channel charge cancels), and for vbp
* and vbc their largest movement through the steps.
.include ../spice/lierz_dac.spice
.include logic.inc

* Supply: the bench's rail (corner value), ideal: the on-chip rail is not modelled yet.
vsup vdd 0 {vdd}
vgnd vss 0 0

* Reference: 1.0 V from the bench through 1 kohm, decoupled at the pin by 10 pF.
vref vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 10p

* Clock: 250 MHz square wave from a 50 ohm source, 100 ps edges (0 to 100%), first rise at 2.0037 ns (off the step grid:
* a source corner on a round time can stop ngspice with "Timestep too small").
vclk clk_s 0 pulse(0 {vdd} 2.0037n 100p 100p 1.9n 4n)
rclk clk_s clk 50

xdac vdd vss vref clk
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34
+ ckl outp outn lierz_dac
* 2 pF per output (the architecture, section Benches).
coutp outp 0 2p
coutn outn 0 2p

* The logic, its outputs in the middle of the interface window at tt.
xlogic vdd vss ckl
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34
+ lierz_logic_settling tdl=0.45n

.save v(outp) v(outn) v(xdac.vbp) v(xdac.vbc) v(xdac.xarr.xc0_s) v(xdac.xarr.xc15_s) v(xdac.xarr.xc30_s)
+ @r.xdac.ro1_0[i] @r.xdac.ro2_0[i] @r.xdac.ro1_15[i] @r.xdac.ro2_15[i] @r.xdac.ro1_30[i] @r.xdac.ro2_30[i]
* trtol stays at the 1 that ngspice takes with XSPICE parts: xtrtol 2 moved the bias step 13% at ff_cold
* (the README, section Simulation time)
.tran 50p 239n
.control
set num_threads=1
run
set wr_singlescale
let i0 = @r.xdac.ro1_0[i] + @r.xdac.ro2_0[i]
let i15 = @r.xdac.ro1_15[i] + @r.xdac.ro2_15[i]
let i30 = @r.xdac.ro1_30[i] + @r.xdac.ro2_30[i]
wrdata settling.dat v(outp)-v(outn) v(xdac.vbp) v(xdac.vbc) v(xdac.xarr.xc0_s) v(xdac.xarr.xc15_s) v(xdac.xarr.xc30_s) i0 i15 i30
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
