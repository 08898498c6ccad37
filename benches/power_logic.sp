Lierz power, the logic's part: the synthesised netlist as the kit's transistor-level cells
* One of the power bench's two runs (benches/power.py sums them). The logic on its rail vddl: a kit clkbuf_8 as
* its clock root (as in the co-simulated benches), the synthesised netlist as the kit's cells
* (build/logic/lierz_logic.spice, written by benches/logic_netlist.py), a kit buf_2 on each output as its
* output driver. Its clock ckl comes from the DAC's own clock buffer (lierz_clkbuf) on the bench's rail vdrv,
* which the DAC's run counts; ck and ckb carry the 35 latches' clock gates and the clock tree (600 fF each).
* Each output drives the top level's 6 fF of wire and its latch's data input (about 10 fF: an inverter and a
* multiplexer pair, 6.75 um of 0.15 um gate): 16 fF. The case player (co-simulated, tests/cases/sfdr.txt)
* drives d, mode and rst_n through kit buffers on vdrv. Same case, cycles and window as the DAC's run.
.include $ROOT/build/logic/lierz_logic.spice
.include logic.inc

vlog vddl 0 {vdd}
vdrv vdrv 0 {vdd}
vgnd vss 0 0

* Clock: 250 MHz square wave from a 50 ohm source, 100 ps edges (0 to 100%), first rise at 2.0037 ns (off
* the step grid: a source corner on a round time can stop ngspice with "Timestep too small").
vclk clk_s 0 pulse(0 {vdd} 2.0037n 100p 100p 1.9n 4n)
rclk clk_s clk 50

xclk vdrv vss clk ck ckb ckl lierz_clkbuf
cck ck vss 600f
cckb ckb vss 600f

xroot ckl vss vss vddl vddl clkr sky130_fd_sc_hd__clkbuf_8
xlogic vddl vss clkr rst_n mode d0 d1 d2 d3 d4 d5 d6 d7
+ bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 bq9 bq10 bq11 bq12 bq13 bq14 bq15 bq16 bq17 bq18 bq19 bq20 bq21 bq22 bq23 bq24 bq25 bq26 bq27 bq28 bq29 bq30 bq31 bq32 bq33 bq34
+ rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15 rq16 rq17 rq18 rq19 rq20 rq21 rq22 rq23 rq24 rq25 rq26 rq27 rq28 rq29 rq30 rq31 rq32 rq33 rq34
+ lierz_logic
xob0 bq0 vss vss vddl vddl b0 sky130_fd_sc_hd__buf_2
xob1 bq1 vss vss vddl vddl b1 sky130_fd_sc_hd__buf_2
xob2 bq2 vss vss vddl vddl b2 sky130_fd_sc_hd__buf_2
xob3 bq3 vss vss vddl vddl b3 sky130_fd_sc_hd__buf_2
xob4 bq4 vss vss vddl vddl b4 sky130_fd_sc_hd__buf_2
xob5 bq5 vss vss vddl vddl b5 sky130_fd_sc_hd__buf_2
xob6 bq6 vss vss vddl vddl b6 sky130_fd_sc_hd__buf_2
xob7 bq7 vss vss vddl vddl b7 sky130_fd_sc_hd__buf_2
xob8 bq8 vss vss vddl vddl b8 sky130_fd_sc_hd__buf_2
xob9 bq9 vss vss vddl vddl b9 sky130_fd_sc_hd__buf_2
xob10 bq10 vss vss vddl vddl b10 sky130_fd_sc_hd__buf_2
xob11 bq11 vss vss vddl vddl b11 sky130_fd_sc_hd__buf_2
xob12 bq12 vss vss vddl vddl b12 sky130_fd_sc_hd__buf_2
xob13 bq13 vss vss vddl vddl b13 sky130_fd_sc_hd__buf_2
xob14 bq14 vss vss vddl vddl b14 sky130_fd_sc_hd__buf_2
xob15 bq15 vss vss vddl vddl b15 sky130_fd_sc_hd__buf_2
xob16 bq16 vss vss vddl vddl b16 sky130_fd_sc_hd__buf_2
xob17 bq17 vss vss vddl vddl b17 sky130_fd_sc_hd__buf_2
xob18 bq18 vss vss vddl vddl b18 sky130_fd_sc_hd__buf_2
xob19 bq19 vss vss vddl vddl b19 sky130_fd_sc_hd__buf_2
xob20 bq20 vss vss vddl vddl b20 sky130_fd_sc_hd__buf_2
xob21 bq21 vss vss vddl vddl b21 sky130_fd_sc_hd__buf_2
xob22 bq22 vss vss vddl vddl b22 sky130_fd_sc_hd__buf_2
xob23 bq23 vss vss vddl vddl b23 sky130_fd_sc_hd__buf_2
xob24 bq24 vss vss vddl vddl b24 sky130_fd_sc_hd__buf_2
xob25 bq25 vss vss vddl vddl b25 sky130_fd_sc_hd__buf_2
xob26 bq26 vss vss vddl vddl b26 sky130_fd_sc_hd__buf_2
xob27 bq27 vss vss vddl vddl b27 sky130_fd_sc_hd__buf_2
xob28 bq28 vss vss vddl vddl b28 sky130_fd_sc_hd__buf_2
xob29 bq29 vss vss vddl vddl b29 sky130_fd_sc_hd__buf_2
xob30 bq30 vss vss vddl vddl b30 sky130_fd_sc_hd__buf_2
xob31 bq31 vss vss vddl vddl b31 sky130_fd_sc_hd__buf_2
xob32 bq32 vss vss vddl vddl b32 sky130_fd_sc_hd__buf_2
xob33 bq33 vss vss vddl vddl b33 sky130_fd_sc_hd__buf_2
xob34 bq34 vss vss vddl vddl b34 sky130_fd_sc_hd__buf_2
xor0 rq0 vss vss vddl vddl r0 sky130_fd_sc_hd__buf_2
xor1 rq1 vss vss vddl vddl r1 sky130_fd_sc_hd__buf_2
xor2 rq2 vss vss vddl vddl r2 sky130_fd_sc_hd__buf_2
xor3 rq3 vss vss vddl vddl r3 sky130_fd_sc_hd__buf_2
xor4 rq4 vss vss vddl vddl r4 sky130_fd_sc_hd__buf_2
xor5 rq5 vss vss vddl vddl r5 sky130_fd_sc_hd__buf_2
xor6 rq6 vss vss vddl vddl r6 sky130_fd_sc_hd__buf_2
xor7 rq7 vss vss vddl vddl r7 sky130_fd_sc_hd__buf_2
xor8 rq8 vss vss vddl vddl r8 sky130_fd_sc_hd__buf_2
xor9 rq9 vss vss vddl vddl r9 sky130_fd_sc_hd__buf_2
xor10 rq10 vss vss vddl vddl r10 sky130_fd_sc_hd__buf_2
xor11 rq11 vss vss vddl vddl r11 sky130_fd_sc_hd__buf_2
xor12 rq12 vss vss vddl vddl r12 sky130_fd_sc_hd__buf_2
xor13 rq13 vss vss vddl vddl r13 sky130_fd_sc_hd__buf_2
xor14 rq14 vss vss vddl vddl r14 sky130_fd_sc_hd__buf_2
xor15 rq15 vss vss vddl vddl r15 sky130_fd_sc_hd__buf_2
xor16 rq16 vss vss vddl vddl r16 sky130_fd_sc_hd__buf_2
xor17 rq17 vss vss vddl vddl r17 sky130_fd_sc_hd__buf_2
xor18 rq18 vss vss vddl vddl r18 sky130_fd_sc_hd__buf_2
xor19 rq19 vss vss vddl vddl r19 sky130_fd_sc_hd__buf_2
xor20 rq20 vss vss vddl vddl r20 sky130_fd_sc_hd__buf_2
xor21 rq21 vss vss vddl vddl r21 sky130_fd_sc_hd__buf_2
xor22 rq22 vss vss vddl vddl r22 sky130_fd_sc_hd__buf_2
xor23 rq23 vss vss vddl vddl r23 sky130_fd_sc_hd__buf_2
xor24 rq24 vss vss vddl vddl r24 sky130_fd_sc_hd__buf_2
xor25 rq25 vss vss vddl vddl r25 sky130_fd_sc_hd__buf_2
xor26 rq26 vss vss vddl vddl r26 sky130_fd_sc_hd__buf_2
xor27 rq27 vss vss vddl vddl r27 sky130_fd_sc_hd__buf_2
xor28 rq28 vss vss vddl vddl r28 sky130_fd_sc_hd__buf_2
xor29 rq29 vss vss vddl vddl r29 sky130_fd_sc_hd__buf_2
xor30 rq30 vss vss vddl vddl r30 sky130_fd_sc_hd__buf_2
xor31 rq31 vss vss vddl vddl r31 sky130_fd_sc_hd__buf_2
xor32 rq32 vss vss vddl vddl r32 sky130_fd_sc_hd__buf_2
xor33 rq33 vss vss vddl vddl r33 sky130_fd_sc_hd__buf_2
xor34 rq34 vss vss vddl vddl r34 sky130_fd_sc_hd__buf_2
cb0 b0 vss 16f
cb1 b1 vss 16f
cb2 b2 vss 16f
cb3 b3 vss 16f
cb4 b4 vss 16f
cb5 b5 vss 16f
cb6 b6 vss 16f
cb7 b7 vss 16f
cb8 b8 vss 16f
cb9 b9 vss 16f
cb10 b10 vss 16f
cb11 b11 vss 16f
cb12 b12 vss 16f
cb13 b13 vss 16f
cb14 b14 vss 16f
cb15 b15 vss 16f
cb16 b16 vss 16f
cb17 b17 vss 16f
cb18 b18 vss 16f
cb19 b19 vss 16f
cb20 b20 vss 16f
cb21 b21 vss 16f
cb22 b22 vss 16f
cb23 b23 vss 16f
cb24 b24 vss 16f
cb25 b25 vss 16f
cb26 b26 vss 16f
cb27 b27 vss 16f
cb28 b28 vss 16f
cb29 b29 vss 16f
cb30 b30 vss 16f
cb31 b31 vss 16f
cb32 b32 vss 16f
cb33 b33 vss 16f
cb34 b34 vss 16f
cr0 r0 vss 16f
cr1 r1 vss 16f
cr2 r2 vss 16f
cr3 r3 vss 16f
cr4 r4 vss 16f
cr5 r5 vss 16f
cr6 r6 vss 16f
cr7 r7 vss 16f
cr8 r8 vss 16f
cr9 r9 vss 16f
cr10 r10 vss 16f
cr11 r11 vss 16f
cr12 r12 vss 16f
cr13 r13 vss 16f
cr14 r14 vss 16f
cr15 r15 vss 16f
cr16 r16 vss 16f
cr17 r17 vss 16f
cr18 r18 vss 16f
cr19 r19 vss 16f
cr20 r20 vss 16f
cr21 r21 vss 16f
cr22 r22 vss 16f
cr23 r23 vss 16f
cr24 r24 vss 16f
cr25 r25 vss 16f
cr26 r26 vss 16f
cr27 r27 vss 16f
cr28 r28 vss 16f
cr29 r29 vss 16f
cr30 r30 vss 16f
cr31 r31 vss 16f
cr32 r32 vss 16f
cr33 r33 vss 16f
cr34 r34 vss 16f

xplay vdrv vss ckl d0 d1 d2 d3 d4 d5 d6 d7 mode rst_n lierz_player_sfdr

.save v(vddl) i(vlog)
* xtrtol 2, as in the sfdr deck (the README gives the comparison)
.option xtrtol=2
.tran 50p 154.2n
.control
set num_threads=1
run
let plogic = -v(vddl) * i(vlog)
meas tran plogic_w avg plogic from=26.0537n to=154.0537n
let p_logic_mw = 1000 * plogic_w
echo "p_logic_mw = $&p_logic_mw"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
