* lierz_cell: the current cells of the Lierz array (the cell of Fig. 6 of the reference: a PMOS
* cascode current source and a PMOS switch pair). One unit I = 39 uA at typical.
*
* Ports (every cell): vdd vbp vbc sp sn o1 o2
*   vbp: source gate bias, vbc: cascode gate bias (both from lierz_bias)
*   sp low turns the switch to o1 on (o1 is the positive output side); sn low turns o2 on.
* Cells: lierz_cell8 (8I, MSB), lierz_cell_lsb4, lierz_cell_lsb2, lierz_cell_lsb1 (the spare is a
* second lierz_cell_lsb1).
*
* Sizes, per unit I, and why:
*   source  pfet_01v8      W = 11 um, L = 1 um: W*L = 11 um^2 gives sigma(I)/I = 1% per unit
*                          (A_VT 5.86 mV*um, the kit's pfet_01v8 figure; the lvt device's is
*                          10.9 mV*um and would need 3.4x the area); V_ov = 2I/g_m = 0.34 V.
*                          Larger cells scale the width (fingers of 11 um): the kit scales
*                          mismatch by 1/sqrt(W*L), so one 8x device has the spread of 8 units;
*                          the drawn array splits them into units for the common centroid.
*   cascode pfet_01v8_lvt  W = 5 um, L = 0.35 um: low threshold so that vbc stays well above
*                          vss; V_DSsat about 0.25 V at 8I, leaving >= 50 mV of margin for source
*                          and cascode at ss 1.71 V 0 C with either resistor corner.
*   switch  pfet_01v8_lvt  W = 2.25 um, L = 0.35 um (the lvt minimum): the least width that met
*                          V_S <= 0.9 V in the first cut (well on S); it keeps the source and the
*                          cascode >= 50 mV out of triode at ss, 1.71 V, 0 C with either resistor
*                          corner, and no wider, since the switch's own gate capacitance sets both
*                          the cell's output impedance at 60 MHz (Z_o ~ g_m r_o / (w C_S)) and the
*                          charge that its gate edge pushes into S. Its n-well is on vdd, shared by
*                          the cell's devices: with the well on S (a first cut) the gate-to-well
*                          capacitance coupled each full-swing gate edge into S as well, S moved
*                          0.19 to 0.27 V at an MSB edge, and its recovery left a 115 ps tail that
*                          took settling to 1.24 ns at ss_hot; with the well on vdd S moves 36 to
*                          83 mV over the corners (the plan's budget is 50 mV, still open) and
*                          settling takes 0.93 ns at ss_hot. The price is body effect: the
*                          static V_S is 0.97 V at ss, 1.71 V, 0 C (0.9 V in the plan's budget; the
*                          source and cascode still keep 87 and 152 mV), 1.02 V at the project's
*                          low-resistor corner (58 and 55 mV).
* Junctions: ad/as/pd/ps from the drawn fingers: 0.29 um of contacted diffusion at an outer
* edge, 0.28 um between two gates; drains inside (fingers S D S D S); pd/ps are the whole
* diffusion perimeter (the kit's model takes the gate edge out itself).
* The n-well (on vdd) and its capacitance to the substrate sit between the rails: no signal node.

.subckt lierz_cell8 vdd vbp vbc sp sn o1 o2
* 8I = 312 uA. Source: 8 fingers of 11 um. Cascode: 4 fingers of 10 um. Switches: 4 fingers of 4.5 um.
xs  a  vbp vdd vdd sky130_fd_pr__pfet_01v8     w=88  l=1    nf=8 ad=12.3 as=15.6 pd=90.2 ps=113
xc  s  vbc a   vdd sky130_fd_pr__pfet_01v8_lvt w=40  l=0.35 nf=4 ad=5.6  as=8.6  pd=41.1 ps=61.7
x1  o1 sp  s   vdd sky130_fd_pr__pfet_01v8_lvt w=18  l=0.35 nf=4 ad=2.52 as=3.87 pd=19.1 ps=28.7
x2  o2 sn  s   vdd sky130_fd_pr__pfet_01v8_lvt w=18  l=0.35 nf=4 ad=2.52 as=3.87 pd=19.1 ps=28.7
.ends lierz_cell8

.subckt lierz_cell_lsb4 vdd vbp vbc sp sn o1 o2
* 4I = 156 uA. Source: 4 fingers of 11 um. Cascode: 4 fingers of 5 um. Switches: 4 fingers of 2.25 um.
xs  a  vbp vdd vdd sky130_fd_pr__pfet_01v8     w=44  l=1    nf=4 ad=6.16 as=9.46 pd=45.1 ps=67.7
xc  s  vbc a   vdd sky130_fd_pr__pfet_01v8_lvt w=20  l=0.35 nf=4 ad=2.8  as=4.3  pd=21.1 ps=31.7
x1  o1 sp  s   vdd sky130_fd_pr__pfet_01v8_lvt w=9   l=0.35 nf=4 ad=1.26 as=1.94 pd=10.1 ps=15.2
x2  o2 sn  s   vdd sky130_fd_pr__pfet_01v8_lvt w=9   l=0.35 nf=4 ad=1.26 as=1.94 pd=10.1 ps=15.2
.ends lierz_cell_lsb4

.subckt lierz_cell_lsb2 vdd vbp vbc sp sn o1 o2
* 2I = 78 uA. Source: 2 fingers of 11 um. Cascode: 2 fingers of 5 um. Switches: 2 fingers of 2.25 um.
xs  a  vbp vdd vdd sky130_fd_pr__pfet_01v8     w=22  l=1    nf=2 ad=3.08 as=6.38 pd=22.6 ps=45.2
xc  s  vbc a   vdd sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 nf=2 ad=1.4  as=2.9  pd=10.6 ps=21.2
x1  o1 sp  s   vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 nf=2 ad=0.63 as=1.3  pd=5.06 ps=10.2
x2  o2 sn  s   vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 nf=2 ad=0.63 as=1.3  pd=5.06 ps=10.2
.ends lierz_cell_lsb2

.subckt lierz_cell_lsb1 vdd vbp vbc sp sn o1 o2
* 1I = 39 uA. One finger each.
xs  a  vbp vdd vdd sky130_fd_pr__pfet_01v8     w=11   l=1    ad=3.19  as=3.19  pd=22.6 ps=22.6
xc  s  vbc a   vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.6 ps=10.6
x1  o1 sp  s   vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.652 as=0.652 pd=5.08 ps=5.08
x2  o2 sn  s   vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.652 as=0.652 pd=5.08 ps=5.08
.ends lierz_cell_lsb1
