* lierz_cell: the current cells of the Lierz array, as drawn by layout/lierz_array.py.
* Junction areas and perimeters follow the drawn strips: 0.29 um of contacted diffusion beyond an
* outer gate edge, 0.28 um between two gates, a strip shared by two devices split between them.
* pd and ps are whole perimeters, gate edges included, as the kit's models take them.

.subckt lierz_cell8 vdd vbp vbc sp sn o1 o2
* unit sources, one device each so that each draws its own mismatch; W*L = 14.1 um^2 gives
* sigma(I)/I = 0.92% with the std device's A_VT of 5.86 mV*um at g_m/I = 5.9 /V (11 um^2 gave
* 1.10% over 30 samples, against the 1% budget; the lvt device's 10.9 mV*um would need 3.4 times
* the area); W/L = 11 keeps V_ov about 0.34 V and the headroom
xs0 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs1 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs2 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs3 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs4 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs5 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs6 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs7 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
* cascode, lvt so that vbc sits well above vss: V_DSsat about 0.25 V at 8I leaves source and
* cascode 50 mV or more out of triode at ss, 1.71 V, 0 C with either resistor corner
xc  s  vbc a   vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.6 as=11.6 pd=40.56 ps=81.16
* switches at the lvt minimum length and the least width that keeps V_S near 0.9 V: their
* C_gs on s sets Z_o at 60 MHz, and their gate edges push charge into s. Wells on vdd: a
* well on s coupled each full-swing gate edge into s through the gate-to-well capacitance.
x1  o1 sp  s   vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.52 as=3.87 pd=18.56 ps=27.86
x2  o2 sn  s   vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.52 as=3.87 pd=18.56 ps=27.86
.ends lierz_cell8

.subckt lierz_cell_lsb4 vdd vbp vbc sp sn o1 o2
* unit sources as in lierz_cell8
xs0 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs1 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs2 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs3 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
* cascode and switches scaled by 4/8 from lierz_cell8
xc  s  vbc a   vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.8 as=5.8 pd=20.56 ps=41.16
x1  o1 sp  s   vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.26 as=1.935 pd=9.56 ps=14.36
x2  o2 sn  s   vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.26 as=1.935 pd=9.56 ps=14.36
.ends lierz_cell_lsb4

.subckt lierz_cell_lsb2 vdd vbp vbc sp sn o1 o2
* unit sources as in lierz_cell8
xs0 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
xs1 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
* cascode and switches scaled by 2/8 from lierz_cell8
xc  s  vbc a   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16
x1  o1 sp  s   vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 nf=2 ad=0.63 as=0.9675 pd=5.06 ps=7.61
x2  o2 sn  s   vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 nf=2 ad=0.63 as=0.9675 pd=5.06 ps=7.61
.ends lierz_cell_lsb2

.subckt lierz_cell_lsb1 vdd vbp vbc sp sn o1 o2
* unit sources as in lierz_cell8
xs0 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1.13 ad=3.625 as=1.75 pd=25.58 ps=12.78
* cascode and switches scaled by 1/8 from lierz_cell8
xc  s  vbc a   vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.7 as=1.45 pd=5.56 ps=11.16
x1  o1 sp  s   vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 nf=2 ad=0.315 as=0.4838 pd=2.81 ps=4.235
x2  o2 sn  s   vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 nf=2 ad=0.315 as=0.4838 pd=2.81 ps=4.235
.ends lierz_cell_lsb1
