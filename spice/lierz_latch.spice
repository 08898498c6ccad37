* lierz_latch: the MUX latch of one current cell with its crossing-point driver
* (the reference, section III and its figure 6; the architecture, section Blocks and ports).
*
* Ports: vdd vss ck ckb b r sp sn
*   ck high (data phase): transparent to b; ck low (zero phase): transparent to r.
*   b = 1 (or r = 1) gives sp low and sn high: the PMOS switch to o1 conducts.
*   sp and sn swing vss to vdd; each drives one switch gate of its cell (the MSB switch,
*   pfet_01v8_lvt 18 um x 0.35 um, its well on vdd) over about 10 um of wire to the array's
*   edge and the array's drawn gate line.
*
* Four stages from the clock pin to the switch gate (the architecture, section Budgets): the pin
* stage and the ck/ckb split are lierz_clkbuf's; here
*   1. the latch: two clocked-inverter multiplexers. x = not(selected input) and y = selected
*      input change at the same clock edge, one through its NMOS stack and one through its PMOS
*      stack, so the complementary pair costs no second stage. In each stack the clocked device
*      sits at the output node and the data device at the rail: the data has settled long before
*      the edge, so the inner node is already charged and the clock-to-output delay is one stack's.
*      The input the latch is not looking at may change freely: its stacks are cut by their
*      clocked devices, which is what the logic's window (b and r change from 150 ps after the
*      edge that launches them to the latch's setup before the opposite edge, about 1.95 ns; the
*      architecture, section Timing) relies on.
*   2. the crossing-point driver (the design review's R2): two NOR gates, cross-coupled,
*      sp = NOR(y, sn) and sn = NOR(x, sp). A gate rises only once the other gate has fallen
*      below the threshold of the cross NMOS that holds it low, and then through a series PMOS
*      pair; a gate falls through one NMOS as soon as x or y rises. The turn-on (falling) edge
*      leads, and the gates cross at 0.10 to 0.16 V over the five corners, 0.2 V or more under
*      V_S - |V_th,sw| of the switch: both switches conduct through the hand-over and the switch
*      source node is never left floating. While x and y both sit low in the clock crossover,
*      the NOR pair holds its state.
*   The crossing level, more than the edge speed, sets how far the switch source node moves.
*   With both gates at the crossing the two switches share the cell current; that leaves the
*   node where it rests only for a crossing of 0.12 to 0.16 V (a DC run of the cell), and each
*   10 mV above it lifts the node by about 8 mV, each 10 mV below it pulls the node down. The
*   turn-on NMOS is sized for that crossing (see the driver below).
* No node is left to a race at the operating point: x and y are static functions of ck, b and r,
* and with x /= y the NOR pair has one solution, so every latch starts from a defined state.
*
* Geometry: one finger each, L = 0.15 um. Contacted diffusion runs 0.29 um beyond the gate
* (ad = 0.29 W, pd = 2 (W + 0.29)); the uncontacted diffusion shared inside a series stack is
* 0.21 um, half of it to each device (ad = 0.105 W, pd = 0.21).

.subckt lierz_latch vdd vss ck ckb b r sp sn

* Local complements of the logic's outputs, for the y multiplexer. On the data path only (setup,
* not clock-to-output): small, since b and r come from a kit buf_2 over 6 fF of wire; each input
* carries this inverter and one x-side data pair, about 9 fF.
xpib bb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnib bb b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
xpir rb r vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnir rb r vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* x multiplexer: x = not b while ck is high, not r while ck is low.
* Each stack drives one NOR input, about 12 fF. PMOS pair 3 um: its rise (x or y going high)
* starts the falling, turn-on gate edge; two 3 um PMOS in series match one 1.5 um NMOS pair
* in drive. Kept at that: each latch puts 9 um of gate on ck and on ckb, 35 latches in all.
xpxb1 pxb b   vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.315 as=0.87  pd=0.21 ps=6.58
xpxb2 x   ckb pxb vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.315 pd=6.58 ps=0.21
xnxb2 x   ck  nxb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.158 pd=3.58 ps=0.21
xnxb1 nxb b   vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.158 as=0.435 pd=0.21 ps=3.58
xpxr1 pxr r   vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.315 as=0.87  pd=0.21 ps=6.58
xpxr2 x   ck  pxr vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.315 pd=6.58 ps=0.21
xnxr2 x   ckb nxr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.158 pd=3.58 ps=0.21
xnxr1 nxr r   vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.158 as=0.435 pd=0.21 ps=3.58

* y multiplexer: y = b while ck is high, r while ck is low (the same stacks on bb and rb).
xpyb1 pyb bb  vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.315 as=0.87  pd=0.21 ps=6.58
xpyb2 y   ckb pyb vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.315 pd=6.58 ps=0.21
xnyb2 y   ck  nyb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.158 pd=3.58 ps=0.21
xnyb1 nyb bb  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.158 as=0.435 pd=0.21 ps=3.58
xpyr1 pyr rb  vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.315 as=0.87  pd=0.21 ps=6.58
xpyr2 y   ck  pyr vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.315 pd=6.58 ps=0.21
xnyr2 y   ckb nyr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.158 pd=3.58 ps=0.21
xnyr1 nyr rb  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.158 as=0.435 pd=0.21 ps=3.58

* Crossing-point driver, sp = NOR(y, sn) and sn = NOR(x, sp), into a switch gate and about 16 fF
* of drawn wiring each.
*   xnsp1/xnsn1 (2.75 um): the turn-on edge, about 70 ps 10-90 into that load at typical. Its
*     width sets the crossing: at 1.5 um the gates crossed at 0.15 to 0.24 V and the switch
*     source node rose 36 to 83 mV at an MSB step; at 3 um they crossed at 0.09 V at ss_cold_rlow
*     and it fell 46 mV there. At 2.75 um it moves 18 to 28 mV over the five corners on the
*     extracted array, whose sp and sn lines need a vss line between them: their 5 fF of coupling
*     held the old gate below vss as the new one fell, and the node dipped 89 mV.
*   xnsp2/xnsn2 (1 um, cross): holds the other gate low until this one has fallen below its
*     threshold; the crossing moves little with its width (2 um: 5 mV lower at typical).
*   xpsp1,2/xpsn1,2 (8 um pair): the turn-off edge, about 105 ps 10-90 at typical; it starts
*     only once the other gate is near vss, so the current has moved before the old switch lets
*     go. Wider raises the crossing (it overcomes the cross NMOS earlier) and loads x and y.
*     The device on the cross input sits at the rail, the one on x or y at the output.
xpsp1 psp sn  vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=0.84  as=2.32  pd=0.21 ps=16.6
xpsp2 sp  y   psp vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32  as=0.84  pd=16.6 ps=0.21
xnsp1 sp  y   vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.798 as=0.798 pd=6.08 ps=6.08
xnsp2 sp  sn  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpsn1 psn sp  vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=0.84  as=2.32  pd=0.21 ps=16.6
xpsn2 sn  x   psn vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32  as=0.84  pd=16.6 ps=0.21
xnsn1 sn  x   vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.798 as=0.798 pd=6.08 ps=6.08
xnsn2 sn  sp  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends lierz_latch
