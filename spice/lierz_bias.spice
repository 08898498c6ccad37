* lierz_bias: the bias generator of Lierz. Sets the unit current I = vref / (2 R_set) = 39 uA from
* vref across R_set, 16 unit segments of sky130_fd_pr__res_generic_po in series (12.8 kohm, the very
* segment of which lierz_load makes its 25 ohm loads: 32 in parallel), so that full scale
* 510 * I * R_L = 510 * vref / (2 * 16 * 32) = 0.498 V tracks the resistor.
*
* One feedback loop, one amplifier (lierz_bias_ota). A replica of two unit sources (same L, same
* V_ov) with two unit cascodes carries 2I into R_set; the amplifier compares the top of R_set (fb)
* with vref and drives vbp, the gate line of the replica and of all 256 unit sources. vbp carries
* about 26 pF of array gates: it is the loop's dominant pole. vbc comes from a low-voltage cascode
* bias: a diode-connected lvt PMOS of the cascode's type, narrower and longer, fed from the
* resistor-defined current of the nb branch, puts vbc = vdd - V_SG,b so that the sources sit at
* V_DS = V_SG,b - V_SG,c, about 0.4 V, >= 50 mV out of triode at every corner, independent of vdd.
*
* Start-up: the nb branch draws its current through a poly resistor from vdd, so the amplifier's
* tail and the vbc branch are on as soon as vdd is; the loop itself has no zero-current state
* (at zero current fb = 0 < vref and the amplifier pulls vbp down).
*
* Split for the stability bench: lierz_bias_ota and lierz_bias_core; the loop can be broken at
* fb, the amplifier's inverting gate input, a high-impedance node. lierz_bias only joins them.
*
* Ports: vdd vss vref vbp vbc

.subckt lierz_bias_ota vdd vss vref fb nb vbp
* Current-mirror OTA: NMOS lvt input pair at vref = 1.0 V common mode (the lvt device leaves the
* tail node high enough for the tail sink), lvt PMOS diode loads, mirrored 1:1 to the output; the
* output is vbp itself: 0.31 V (ss, 1.71 V, 0 C, low resistor) to 0.52 V (ff, 1.89 V, 0 C).
xi1 d1 vref t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.4 as=2.9 pd=10.6 ps=21.2
* ^ input pair: L = 2 um lowers g_m (unity-gain frequency ~10 MHz, phase margin > 70 deg); W*L = 20 um^2: 1.7 mV offset sigma for the pair (A_VT 5.5 mV*um)
xi2 d2 fb t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.4 as=2.9 pd=10.6 ps=21.2
xt t nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.2
* ^ tail: 3 x the nb diode's current; sets the slew current into vbp for start-up
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
* ^ lvt loads: d1, d2 sit at 0.6 to 0.9 V, keeping the input pair in saturation; L = 2 um keeps their mirror pole far above 10 MHz
xp3 x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xp4 vbp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
* ^ output source; long for output resistance (DC loop gain)
xn3 x x vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
* ^ output sink mirror: wide for low V_DSsat (vbp goes down to 0.31 V), L = 4 um for output resistance
xn4 vbp x vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends lierz_bias_ota

.subckt lierz_bias_core vdd vss nb fb vbp vbc
* Replica: two unit sources (W = 25 um in 2 fingers of 12.5 um, L = 1.13 um) and two unit cascodes;
* 2I = 78 uA into R_set. Same gate lines as the array, same V_DS at the source (set by vbc).
xrs ra vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1.13 nf=2 ad=3.5 as=7.25 pd=25.56 ps=51.16
xrc fb vbc ra vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.4 as=2.9 pd=10.6 ps=21.2
* R_set: 16 unit segments in series, fb to vss (each 800 ohm, w = 3.2 um, l = 52.2 um, as the loads).
xrs0 fb r1 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs1 r1 r2 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs2 r2 r3 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs3 r3 r4 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs4 r4 r5 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs5 r5 r6 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs6 r6 r7 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs7 r7 r8 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs8 r8 r9 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs9 r9 r10 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs10 r10 r11 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs11 r11 r12 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs12 r12 r13 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs13 r13 r14 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs14 r14 r15 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrs15 r15 vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
* estimate: poly-to-substrate capacitance of R_set (106.13 aF/um^2, 55.27 aF/um, as for the loads),
* 23.9 fF a segment, shared between the nodes at its ends.
cps0 fb vss 12f
cps1 r1 vss 24f
cps2 r2 vss 24f
cps3 r3 vss 24f
cps4 r4 vss 24f
cps5 r5 vss 24f
cps6 r6 vss 24f
cps7 r7 vss 24f
cps8 r8 vss 24f
cps9 r9 vss 24f
cps10 r10 vss 24f
cps11 r11 vss 24f
cps12 r12 vss 24f
cps13 r13 vss 24f
cps14 r14 vss 24f
cps15 r15 vss 24f
* nb branch: 16 uA at typical from vdd through a poly resistor; the reference of the
* amplifier's tail and of the vbc branch; on whenever vdd is (no zero-current state).
xrnb vdd nb sky130_fd_pr__res_generic_po w=0.42 l=400
* ^ 53 kohm: (1.8 V - 0.94 V) / R = 16 uA at typical; 1.71 to 1.89 V moves it by +-10%
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ nb diode, long for matching to the tail and sink
* vbc: diode-connected lvt PMOS from vdd, fed by a sink of 2x the nb current.
xbd vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
* ^ narrow: at 2 x 16 uA its V_SG exceeds the cascode's by the source's V_DS (0.43 V at typical);
*   W = 2.3 um splits the margin at the low-resistor slow corner: source 58 mV, cascode 55 mV
xns vbc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Decoupling to vdd. MIM (2 fF/um^2): vbp 2.0 pF (the array's gates add about 26 pF), vbc 9.8 pF.
* vbc also carries a PMOS gate, which stores 3.3 times the MIM's charge per area: an MSB step
* moves the 31 switch source nodes by up to 40 mV at once, and the cascodes' gate-drain
* capacitance couples that into vbc, most at ss_cold_rlow (about 0.7 mV there with the MIM alone).
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcbc vbc vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xmbc vdd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=10 nf=60 ad=85.8 as=85.8 pd=630 ps=630
* ^ 6000 um^2, 40 pF at tt, 35 pF at ss; inverted at every corner (V_SG >= 1.09 V); 4800 um^2 let an
*   MSB step move vbc 0.22 mV at ss_cold_rlow on the extracted array
.ends lierz_bias_core

.subckt lierz_bias vdd vss vref vbp vbc
xota vdd vss vref fb nb vbp lierz_bias_ota
xcore vdd vss nb fb vbp vbc lierz_bias_core
.ends lierz_bias
