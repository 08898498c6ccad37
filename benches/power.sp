Lierz power: supply power at 250 MS/s, DRRZ on, the 60.55 MHz tone, analog blocks and logic on transistors
* The architecture, section Benches: as sfdr, 32 cycles, with the logic as the kit's transistor-level
* cells from the synthesised netlist (build/logic/lierz_logic.spice, written by benches/logic_netlist.py);
* mean power of every IP supply: the DAC's rail (vsup) and the logic's (vlog), both at the corner's vdd.
* The case player (co-simulated, case tests/cases/sfdr.txt) drives d, mode and rst_n through kit buffers
* on the bench's own rail (vdrv), which is not counted. Cycle n's clock pin edge rises at 2.0037 + 4n ns; the
* tone's first data phase is cycle 5; power is averaged over cycles 6 to 37 (32 cycles), from the 50%
* rising crossing of cycle 6 (26.0537 ns) to that of cycle 38 (154.0537 ns).
.include ../spice/lierz_dac.spice
.include logic.inc
.include ../build/logic/lierz_logic.spice

vsup vdd 0 {vdd}
vlog vddl 0 {vdd}
vdrv vdrv 0 {vdd}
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
coutp outp 0 2p
coutn outn 0 2p

* The logic on its own rail: a kit clkbuf_8 as its clock root (as in the co-simulated benches), the
* synthesised netlist as transistors, and a kit buf_2 on each output as its output driver.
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

* The case player, on the bench's rail.
xplay vdrv vss ckl d0 d1 d2 d3 d4 d5 d6 d7 mode rst_n lierz_player_sfdr

.save v(vdd) v(vddl) i(vsup) i(vlog)
.tran 50p 154.2n
.control
set num_threads=1
run
let pdac = -v(vdd) * i(vsup)
let plog = -v(vddl) * i(vlog)
meas tran pdac_w avg pdac from=26.0537n to=154.0537n
meas tran plog_w avg plog from=26.0537n to=154.0537n
let p_mw = 1000 * (pdac_w + plog_w)
let pdac_mw = 1000 * pdac_w
let plog_mw = 1000 * plog_w
echo "p_mw = $&p_mw"
echo "p_dac_mw = $&pdac_mw"
echo "p_logic_mw = $&plog_mw"
.endc
.end
