* Lierz clock buffer (the architecture, sections Blocks and ports, Timing).
*
* p and q must cross together on both edges, but an inverter and a transmission gate do not delay
* a rising and a falling edge alike; the P/N ratios below are set for that. ckl is timed from the
* pin, not from the loaded ck net, and reaches the logic 65 to 125 ps after ck reaches the latches
* (clocks bench); the flow's SDC takes that offset. The bench loads ckl with 100 fF, about five
* times the routed clock tree's root.
*
* Geometry: L = 0.15 um; wide devices in fingers of equal width with drains inside; contacted
* diffusion 0.29 um at an outer edge, 0.28 um between two gates (the cells' convention).

.subckt lierz_clkbuf vdd vss clk ck ckb ckl

* Pin stage. p drives the ck inverter (86 um of gate, about 0.13 pF) and the cross pair.
xn1  p   clk vss vss sky130_fd_pr__nfet_01v8 w=7.5  l=0.15 nf=2 ad=1.05 as=2.17 pd=8.06 ps=16.2
xp1  p   clk vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=6 ad=3.15 as=4.28 pd=24.2 ps=32.3
* ^ P/N = 3: p rises as fast as it falls, so both p edges keep pace with the gate's q
* Transmission gate, always on: q follows the pin, as late as p. The NMOS passes the falling
* edge, the PMOS the rising edge; the rising edge was the slower one, hence 18 um against 6 um.
xtn  q   vdd clk vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.2
xtp  q   vss clk vdd sky130_fd_pr__pfet_01v8 w=18   l=0.15 nf=4 ad=2.52 as=3.87 pd=19.1 ps=28.7
* Cross-coupled pair: half the pin inverter; it holds p and q complementary and pulls their
* crossings together when the corner makes the inverter or the gate the faster one.
xnxq q   p   vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08
xpxq q   p   vdd vdd sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 nf=2 ad=1.05 as=2.17 pd=8.06 ps=16.2
xnxp p   q   vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08
xpxp p   q   vdd vdd sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 nf=2 ad=1.05 as=2.17 pd=8.06 ps=16.2

* ck/ckb split: 24 um NMOS and 62.4 um PMOS (P/N 2.6, so that ck rises as fast as ckb falls) drive
* about 0.55 pF a net (35 latches at 13 fF and the tree) with 10-90 edges of about 85 ps (typical)
* and 100 ps (ss_hot), which keeps the latches' clock-to-output short.
xn2  ck  p   vss vss sky130_fd_pr__nfet_01v8 w=24   l=0.15 nf=6  ad=3.36 as=4.56 pd=25.7 ps=34.3
xp2  ck  p   vdd vdd sky130_fd_pr__pfet_01v8 w=62.4 l=0.15 nf=12 ad=8.74 as=10.3 pd=65.8 ps=76.8
xn3  ckb q   vss vss sky130_fd_pr__nfet_01v8 w=24   l=0.15 nf=6  ad=3.36 as=4.56 pd=25.7 ps=34.3
xp3  ckb q   vdd vdd sky130_fd_pr__pfet_01v8 w=62.4 l=0.15 nf=12 ad=8.74 as=10.3 pd=65.8 ps=76.8

* Logic clock: four inverters off the pin, each twice the last (P/N 2), the last into 100 fF.
* They load the pin with under 3 fF and time ckl from the pin, not from the loaded ck net.
xnl1 l1  clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl1 l1  clk vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnl2 l2  l1  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpl2 l2  l1  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xnl3 l3  l2  vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpl3 l3  l2  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xnl4 ckl l3  vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xpl4 ckl l3  vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6

.ends lierz_clkbuf
