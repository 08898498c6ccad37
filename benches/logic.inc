* Lierz: the co-simulated logic, the one bench include for it (the architecture, section "Benches").
*
* What runs: ngspice's d_cosim runs build/logic/lierz_cosim_CASE.vvp in Icarus (`make` builds it): the
* case player of benches/lierz_cosim.sv and the synthesised netlist of rtl/lierz_logic.sv on the kit's
* functional cell models (gates without delay, flip-flops 1 ps from clock to Q). The player's case is
* compiled in from tests/cases/CASE.txt (format: benches/lierz_ref.py); CASE is one of function,
* fullscale, settling, sfdr (sfdr also serves the power bench).
*
* Cycle convention (benches/lierz_ref.py models it, sample by sample):
*   cycle n is the n-th rising edge of ckl, n = 0 the first after t = 0. The bench's clk pin starts low
*   and rises first at 2.0037 ns, period 4 ns, so ckl starts low.
*   Vector n of a case (d, mode, rst_n) is on the logic's d and rst_n from the falling ckl edge before
*   rising edge n (from t = 0 for n = 0), so rising edge n registers d of vector n; a change of mode in
*   vector n is applied 1 ns after rising edge n - 1 (mid data phase: the design review's R3).
*   Data phase n = ck high after rising edge n; zero phase n = ck low after it. Data phase n + 1 shows the
*   d registered at rising edge n (latency one cycle). rst_n clears the reset synchroniser at once and
*   the registers reset at their next edges (zero phase n and data phase n + 1 for a reset in vector n);
*   it releases two rising edges after rst_n goes high, so the d of the two vectors after a reset is
*   never registered. The mode of vector n (two synchronising flip-flops) first acts in zero phase n + 2.
*   Before the first edges in reset the registers are unknown, and their outputs sit at vdd/2.
*   After its last vector a case holds that vector. Expected codes of every data and zero phase:
*   `python3 benches/lierz_ref.py tests/cases/CASE.txt [CYCLES]`, or import expect_case from it.
*
* Interface window (the design review's R1): tdl is a digital delay from ckl crossing vdd/2 at the
* logic's pin to the start of the 50 ps bridge edges into the output drivers; it stands for the logic's
* clock insertion delay and clock to output. The path from the ckl pin to the b and r pins is: 1 ps
* sensing, 1 ps flip-flop, 10 ps d_cosim, tdl, half a 50 ps edge, a sky130_fd_sc_hd__buf_2 into its
* pin's load (about 150 ps without tdl at tt with 6 fF). A bench sets tdl so that b and r reach the latch
* inputs at one end of the interface window, and measures the arrival itself.
*
* Subcircuits (all outputs are analog, swinging vss to vdd, driven by kit buf_2 cells):
*   lierz_logic_CASE  vdd vss ckl b0..b34 r0..r34 params: tdl      the logic for one DAC
*   lierz_player_sfdr vdrv vss ckl d0..d7 mode rst_n
*                     the player alone, driving the transistor-level logic (build/logic/lierz_logic.spice)
*                     through kit buf_2 drivers on vdrv, the bench's own supply
* ngspice runs one Icarus program a deck: a second d_cosim instance of ivlng crashes it (libvvp holds one
* simulation a process), so a deck holds exactly one of these subcircuits.
* Node names here avoid the kit's global .param names (the kit has one named rl1: a port of that name
* passed on inside a subcircuit becomes its value).
* The d_cosim model lines name $ROOT, which signoff replaces and links into the run folder; a deck run
* by hand needs $ROOT replaced, and the kit's sky130_fd_sc_hd SPICE file included (signoff supplies it).

* ---- The logic's clock input and the bridges' shared models ----------------------------------------
* Digital input at vdd/2 with no unknown band: a band would make every clock edge two edges in Verilog.
.model lierz_ckl_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* Driver inputs: 50 ps edges from the delayed digital outputs.
.model lierz_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* ---- lierz_logic_clk: the logic's clock input --------------------------------------------------------
* ckl is sensed at vdd/2 at the logic's pin; tdl (below) stands for the logic's clock insertion delay and
* clock to output. ckl's load is the logic's clock root, a kit clkbuf_8 (about 4 fF) driving what its
* tree would: the clock pins of 97 flip-flops and one inverter (about 1.8 fF each) and about 100 um of
* wire, 200 fF.
.subckt lierz_logic_clk vdd vss ckl ckd
xroot ckl vss vss vdd vdd ckr sky130_fd_sc_hd__clkbuf_8
cckr ckr vss 200f
asense [ckl] [ckd] lierz_ckl_sense
.ends lierz_logic_clk

* ---- lierz_logic_out: delay, bridges and kit output drivers for the 70 outputs ----------------------
* y0..y69 are digital (b0..b34, then r0..r34). Each passes a digital delay tdl, then a 50 ps bridge edge
* into a transistor-level sky130_fd_sc_hd__buf_2, which stands for the logic's output driver.
.subckt lierz_logic_out vdd vss y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18
+ y19 y20 y21 y22 y23 y24 y25 y26 y27 y28 y29 y30 y31 y32 y33 y34 y35 y36 y37 y38 y39 y40 y41 y42
+ y43 y44 y45 y46 y47 y48 y49 y50 y51 y52 y53 y54 y55 y56 y57 y58 y59 y60 y61 y62 y63 y64 y65 y66
+ y67 y68 y69 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23
+ b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 params: tdl=0.3n
.model lierz_tdl d_buffer rise_delay={tdl} fall_delay={tdl}
ad0 y0 z0 lierz_tdl
ad1 y1 z1 lierz_tdl
ad2 y2 z2 lierz_tdl
ad3 y3 z3 lierz_tdl
ad4 y4 z4 lierz_tdl
ad5 y5 z5 lierz_tdl
ad6 y6 z6 lierz_tdl
ad7 y7 z7 lierz_tdl
ad8 y8 z8 lierz_tdl
ad9 y9 z9 lierz_tdl
ad10 y10 z10 lierz_tdl
ad11 y11 z11 lierz_tdl
ad12 y12 z12 lierz_tdl
ad13 y13 z13 lierz_tdl
ad14 y14 z14 lierz_tdl
ad15 y15 z15 lierz_tdl
ad16 y16 z16 lierz_tdl
ad17 y17 z17 lierz_tdl
ad18 y18 z18 lierz_tdl
ad19 y19 z19 lierz_tdl
ad20 y20 z20 lierz_tdl
ad21 y21 z21 lierz_tdl
ad22 y22 z22 lierz_tdl
ad23 y23 z23 lierz_tdl
ad24 y24 z24 lierz_tdl
ad25 y25 z25 lierz_tdl
ad26 y26 z26 lierz_tdl
ad27 y27 z27 lierz_tdl
ad28 y28 z28 lierz_tdl
ad29 y29 z29 lierz_tdl
ad30 y30 z30 lierz_tdl
ad31 y31 z31 lierz_tdl
ad32 y32 z32 lierz_tdl
ad33 y33 z33 lierz_tdl
ad34 y34 z34 lierz_tdl
ad35 y35 z35 lierz_tdl
ad36 y36 z36 lierz_tdl
ad37 y37 z37 lierz_tdl
ad38 y38 z38 lierz_tdl
ad39 y39 z39 lierz_tdl
ad40 y40 z40 lierz_tdl
ad41 y41 z41 lierz_tdl
ad42 y42 z42 lierz_tdl
ad43 y43 z43 lierz_tdl
ad44 y44 z44 lierz_tdl
ad45 y45 z45 lierz_tdl
ad46 y46 z46 lierz_tdl
ad47 y47 z47 lierz_tdl
ad48 y48 z48 lierz_tdl
ad49 y49 z49 lierz_tdl
ad50 y50 z50 lierz_tdl
ad51 y51 z51 lierz_tdl
ad52 y52 z52 lierz_tdl
ad53 y53 z53 lierz_tdl
ad54 y54 z54 lierz_tdl
ad55 y55 z55 lierz_tdl
ad56 y56 z56 lierz_tdl
ad57 y57 z57 lierz_tdl
ad58 y58 z58 lierz_tdl
ad59 y59 z59 lierz_tdl
ad60 y60 z60 lierz_tdl
ad61 y61 z61 lierz_tdl
ad62 y62 z62 lierz_tdl
ad63 y63 z63 lierz_tdl
ad64 y64 z64 lierz_tdl
ad65 y65 z65 lierz_tdl
ad66 y66 z66 lierz_tdl
ad67 y67 z67 lierz_tdl
ad68 y68 z68 lierz_tdl
ad69 y69 z69 lierz_tdl
abr [ z0 z1 z2 z3 z4 z5 z6 z7 z8 z9 z10 z11 z12 z13 z14 z15 z16 z17 z18 z19 z20 z21 z22 z23 z24 z25
+ z26 z27 z28 z29 z30 z31 z32 z33 z34 z35 z36 z37 z38 z39 z40 z41 z42 z43 z44 z45 z46 z47 z48 z49
+ z50 z51 z52 z53 z54 z55 z56 z57 z58 z59 z60 z61 z62 z63 z64 z65 z66 z67 z68 z69 ]
+ [ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25
+ a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39 a40 a41 a42 a43 a44 a45 a46 a47 a48 a49
+ a50 a51 a52 a53 a54 a55 a56 a57 a58 a59 a60 a61 a62 a63 a64 a65 a66 a67 a68 a69 ] lierz_d2a
xb0 a0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xb1 a1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xb2 a2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xb3 a3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xb4 a4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xb5 a5 vss vss vdd vdd b5 sky130_fd_sc_hd__buf_2
xb6 a6 vss vss vdd vdd b6 sky130_fd_sc_hd__buf_2
xb7 a7 vss vss vdd vdd b7 sky130_fd_sc_hd__buf_2
xb8 a8 vss vss vdd vdd b8 sky130_fd_sc_hd__buf_2
xb9 a9 vss vss vdd vdd b9 sky130_fd_sc_hd__buf_2
xb10 a10 vss vss vdd vdd b10 sky130_fd_sc_hd__buf_2
xb11 a11 vss vss vdd vdd b11 sky130_fd_sc_hd__buf_2
xb12 a12 vss vss vdd vdd b12 sky130_fd_sc_hd__buf_2
xb13 a13 vss vss vdd vdd b13 sky130_fd_sc_hd__buf_2
xb14 a14 vss vss vdd vdd b14 sky130_fd_sc_hd__buf_2
xb15 a15 vss vss vdd vdd b15 sky130_fd_sc_hd__buf_2
xb16 a16 vss vss vdd vdd b16 sky130_fd_sc_hd__buf_2
xb17 a17 vss vss vdd vdd b17 sky130_fd_sc_hd__buf_2
xb18 a18 vss vss vdd vdd b18 sky130_fd_sc_hd__buf_2
xb19 a19 vss vss vdd vdd b19 sky130_fd_sc_hd__buf_2
xb20 a20 vss vss vdd vdd b20 sky130_fd_sc_hd__buf_2
xb21 a21 vss vss vdd vdd b21 sky130_fd_sc_hd__buf_2
xb22 a22 vss vss vdd vdd b22 sky130_fd_sc_hd__buf_2
xb23 a23 vss vss vdd vdd b23 sky130_fd_sc_hd__buf_2
xb24 a24 vss vss vdd vdd b24 sky130_fd_sc_hd__buf_2
xb25 a25 vss vss vdd vdd b25 sky130_fd_sc_hd__buf_2
xb26 a26 vss vss vdd vdd b26 sky130_fd_sc_hd__buf_2
xb27 a27 vss vss vdd vdd b27 sky130_fd_sc_hd__buf_2
xb28 a28 vss vss vdd vdd b28 sky130_fd_sc_hd__buf_2
xb29 a29 vss vss vdd vdd b29 sky130_fd_sc_hd__buf_2
xb30 a30 vss vss vdd vdd b30 sky130_fd_sc_hd__buf_2
xb31 a31 vss vss vdd vdd b31 sky130_fd_sc_hd__buf_2
xb32 a32 vss vss vdd vdd b32 sky130_fd_sc_hd__buf_2
xb33 a33 vss vss vdd vdd b33 sky130_fd_sc_hd__buf_2
xb34 a34 vss vss vdd vdd b34 sky130_fd_sc_hd__buf_2
xr0 a35 vss vss vdd vdd r0 sky130_fd_sc_hd__buf_2
xr1 a36 vss vss vdd vdd r1 sky130_fd_sc_hd__buf_2
xr2 a37 vss vss vdd vdd r2 sky130_fd_sc_hd__buf_2
xr3 a38 vss vss vdd vdd r3 sky130_fd_sc_hd__buf_2
xr4 a39 vss vss vdd vdd r4 sky130_fd_sc_hd__buf_2
xr5 a40 vss vss vdd vdd r5 sky130_fd_sc_hd__buf_2
xr6 a41 vss vss vdd vdd r6 sky130_fd_sc_hd__buf_2
xr7 a42 vss vss vdd vdd r7 sky130_fd_sc_hd__buf_2
xr8 a43 vss vss vdd vdd r8 sky130_fd_sc_hd__buf_2
xr9 a44 vss vss vdd vdd r9 sky130_fd_sc_hd__buf_2
xr10 a45 vss vss vdd vdd r10 sky130_fd_sc_hd__buf_2
xr11 a46 vss vss vdd vdd r11 sky130_fd_sc_hd__buf_2
xr12 a47 vss vss vdd vdd r12 sky130_fd_sc_hd__buf_2
xr13 a48 vss vss vdd vdd r13 sky130_fd_sc_hd__buf_2
xr14 a49 vss vss vdd vdd r14 sky130_fd_sc_hd__buf_2
xr15 a50 vss vss vdd vdd r15 sky130_fd_sc_hd__buf_2
xr16 a51 vss vss vdd vdd r16 sky130_fd_sc_hd__buf_2
xr17 a52 vss vss vdd vdd r17 sky130_fd_sc_hd__buf_2
xr18 a53 vss vss vdd vdd r18 sky130_fd_sc_hd__buf_2
xr19 a54 vss vss vdd vdd r19 sky130_fd_sc_hd__buf_2
xr20 a55 vss vss vdd vdd r20 sky130_fd_sc_hd__buf_2
xr21 a56 vss vss vdd vdd r21 sky130_fd_sc_hd__buf_2
xr22 a57 vss vss vdd vdd r22 sky130_fd_sc_hd__buf_2
xr23 a58 vss vss vdd vdd r23 sky130_fd_sc_hd__buf_2
xr24 a59 vss vss vdd vdd r24 sky130_fd_sc_hd__buf_2
xr25 a60 vss vss vdd vdd r25 sky130_fd_sc_hd__buf_2
xr26 a61 vss vss vdd vdd r26 sky130_fd_sc_hd__buf_2
xr27 a62 vss vss vdd vdd r27 sky130_fd_sc_hd__buf_2
xr28 a63 vss vss vdd vdd r28 sky130_fd_sc_hd__buf_2
xr29 a64 vss vss vdd vdd r29 sky130_fd_sc_hd__buf_2
xr30 a65 vss vss vdd vdd r30 sky130_fd_sc_hd__buf_2
xr31 a66 vss vss vdd vdd r31 sky130_fd_sc_hd__buf_2
xr32 a67 vss vss vdd vdd r32 sky130_fd_sc_hd__buf_2
xr33 a68 vss vss vdd vdd r33 sky130_fd_sc_hd__buf_2
xr34 a69 vss vss vdd vdd r34 sky130_fd_sc_hd__buf_2
.ends lierz_logic_out

* ---- lierz_logic_CASE: the logic with its case, one DAC's b and r -----------------------------------
.subckt lierz_logic_function vdd vss ckl b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 r0 r1 r2 r3 r4 r5 r6 r7 r8
+ r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33
+ r34 params: tdl=0.3n
.model lierz_cosim_function d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lierz_cosim_function.vvp"] delay=10p
xclk vdd vss ckl ckd lierz_logic_clk
alogic [ckd] [ y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22 y23
+ y24 y25 y26 y27 y28 y29 y30 y31 y32 y33 y34 y35 y36 y37 y38 y39 y40 y41 y42 y43 y44 y45 y46 y47
+ y48 y49 y50 y51 y52 y53 y54 y55 y56 y57 y58 y59 y60 y61 y62 y63 y64 y65 y66 y67 y68 y69 ] lierz_cosim_function
xout vdd vss y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22 y23
+ y24 y25 y26 y27 y28 y29 y30 y31 y32 y33 y34 y35 y36 y37 y38 y39 y40 y41 y42 y43 y44 y45 y46 y47
+ y48 y49 y50 y51 y52 y53 y54 y55 y56 y57 y58 y59 y60 y61 y62 y63 y64 y65 y66 y67 y68 y69 b0 b1 b2
+ b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20
+ r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 lierz_logic_out tdl={tdl}
.ends lierz_logic_function

.subckt lierz_logic_fullscale vdd vss ckl b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 r0 r1 r2 r3 r4 r5 r6 r7 r8
+ r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33
+ r34 params: tdl=0.3n
.model lierz_cosim_fullscale d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lierz_cosim_fullscale.vvp"] delay=10p
xclk vdd vss ckl ckd lierz_logic_clk
alogic [ckd] [ y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22 y23
+ y24 y25 y26 y27 y28 y29 y30 y31 y32 y33 y34 y35 y36 y37 y38 y39 y40 y41 y42 y43 y44 y45 y46 y47
+ y48 y49 y50 y51 y52 y53 y54 y55 y56 y57 y58 y59 y60 y61 y62 y63 y64 y65 y66 y67 y68 y69 ] lierz_cosim_fullscale
xout vdd vss y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22 y23
+ y24 y25 y26 y27 y28 y29 y30 y31 y32 y33 y34 y35 y36 y37 y38 y39 y40 y41 y42 y43 y44 y45 y46 y47
+ y48 y49 y50 y51 y52 y53 y54 y55 y56 y57 y58 y59 y60 y61 y62 y63 y64 y65 y66 y67 y68 y69 b0 b1 b2
+ b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20
+ r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 lierz_logic_out tdl={tdl}
.ends lierz_logic_fullscale

.subckt lierz_logic_settling vdd vss ckl b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 r0 r1 r2 r3 r4 r5 r6 r7 r8
+ r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33
+ r34 params: tdl=0.3n
.model lierz_cosim_settling d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lierz_cosim_settling.vvp"] delay=10p
xclk vdd vss ckl ckd lierz_logic_clk
alogic [ckd] [ y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22 y23
+ y24 y25 y26 y27 y28 y29 y30 y31 y32 y33 y34 y35 y36 y37 y38 y39 y40 y41 y42 y43 y44 y45 y46 y47
+ y48 y49 y50 y51 y52 y53 y54 y55 y56 y57 y58 y59 y60 y61 y62 y63 y64 y65 y66 y67 y68 y69 ] lierz_cosim_settling
xout vdd vss y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22 y23
+ y24 y25 y26 y27 y28 y29 y30 y31 y32 y33 y34 y35 y36 y37 y38 y39 y40 y41 y42 y43 y44 y45 y46 y47
+ y48 y49 y50 y51 y52 y53 y54 y55 y56 y57 y58 y59 y60 y61 y62 y63 y64 y65 y66 y67 y68 y69 b0 b1 b2
+ b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20
+ r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 lierz_logic_out tdl={tdl}
.ends lierz_logic_settling

.subckt lierz_logic_sfdr vdd vss ckl b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17
+ b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9
+ r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33
+ r34 params: tdl=0.3n
.model lierz_cosim_sfdr d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lierz_cosim_sfdr.vvp"] delay=10p
xclk vdd vss ckl ckd lierz_logic_clk
alogic [ckd] [ y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22 y23
+ y24 y25 y26 y27 y28 y29 y30 y31 y32 y33 y34 y35 y36 y37 y38 y39 y40 y41 y42 y43 y44 y45 y46 y47
+ y48 y49 y50 y51 y52 y53 y54 y55 y56 y57 y58 y59 y60 y61 y62 y63 y64 y65 y66 y67 y68 y69 ] lierz_cosim_sfdr
xout vdd vss y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22 y23
+ y24 y25 y26 y27 y28 y29 y30 y31 y32 y33 y34 y35 y36 y37 y38 y39 y40 y41 y42 y43 y44 y45 y46 y47
+ y48 y49 y50 y51 y52 y53 y54 y55 y56 y57 y58 y59 y60 y61 y62 y63 y64 y65 y66 y67 y68 y69 b0 b1 b2
+ b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20
+ r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34 lierz_logic_out tdl={tdl}
.ends lierz_logic_sfdr

* ---- lierz_player_CASE: the case player alone, for the logic as transistors (power bench) ---------
* Drives d0..d7, mode and rst_n of build/logic/lierz_logic.spice through kit buf_2 drivers supplied from
* vdrv (the bench's own supply, not the IP's). ckl is sensed at vdd/2 without load: the transistor
* logic's own clock root loads it.
.subckt lierz_player_sfdr vdrv vss ckl d0 d1 d2 d3 d4 d5 d6 d7 mode rst_n
.model lierz_cosimp_sfdr d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lierz_player_sfdr.vvp"] delay=10p
asense [ckl] [ckd] lierz_ckl_sense
aplay [ckd] [ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 ] lierz_cosimp_sfdr
abr [ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 ] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 ] lierz_d2a
xd0 a0 vss vss vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xd1 a1 vss vss vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xd2 a2 vss vss vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xd3 a3 vss vss vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xd4 a4 vss vss vdrv vdrv d4 sky130_fd_sc_hd__buf_2
xd5 a5 vss vss vdrv vdrv d5 sky130_fd_sc_hd__buf_2
xd6 a6 vss vss vdrv vdrv d6 sky130_fd_sc_hd__buf_2
xd7 a7 vss vss vdrv vdrv d7 sky130_fd_sc_hd__buf_2
xmode a8 vss vss vdrv vdrv mode sky130_fd_sc_hd__buf_2
xrst_n a9 vss vss vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
.ends lierz_player_sfdr
