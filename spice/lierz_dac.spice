* lierz_dac: the Lierz DAC's top level, included by the benches and never listed as a cell. The
* array is drawn and its extracted netlist stands in for its schematic; the wire loads here are
* estimates for the wiring outside it (metal 1 to 3 at about 0.1 fF/um and 0.125 ohm/sq).
* b[j] and r[j] are cell j's data-phase and zero-phase controls (1: current to outp); j = 0..30 are
* the 8I cells, 31..33 the 1I, 2I and 4I cells, 34 the spare 1I.
.include lierz_bias.spice
.include lierz_cell.spice
.include lierz_array.spice
.include lierz_latch.spice
.include lierz_clkbuf.spice
.include lierz_load.spice

.subckt lierz_dac vdd vss vref clk
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34
+ ckl outp outn

* Clock buffer: ck and ckb leave it at the centre of the latch row.
xclk vdd vss clk ck ckb ckl lierz_clkbuf

* Clock distribution: a balanced tree over the 35 latches (pitch about 7 um, 250 um row).
* Trunk: 125 um of 1 um metal 2 each way from the centre, about 16 ohm and 25 fF a side;
* each latch's branch: 10 um, about 1.3 ohm and 1 fF, lumped at the leaf.
rt_ck ck ck_t 16
ct_ck ck_t vss 25f
rt_ckb ckb ckb_t 16
ct_ckb ckb_t vss 25f
rck0 ck_t ck0 1.3
cck0 ck0 vss 1f
rckb0 ckb_t ckb0 1.3
cckb0 ckb0 vss 1f
rck1 ck_t ck1 1.3
cck1 ck1 vss 1f
rckb1 ckb_t ckb1 1.3
cckb1 ckb1 vss 1f
rck2 ck_t ck2 1.3
cck2 ck2 vss 1f
rckb2 ckb_t ckb2 1.3
cckb2 ckb2 vss 1f
rck3 ck_t ck3 1.3
cck3 ck3 vss 1f
rckb3 ckb_t ckb3 1.3
cckb3 ckb3 vss 1f
rck4 ck_t ck4 1.3
cck4 ck4 vss 1f
rckb4 ckb_t ckb4 1.3
cckb4 ckb4 vss 1f
rck5 ck_t ck5 1.3
cck5 ck5 vss 1f
rckb5 ckb_t ckb5 1.3
cckb5 ckb5 vss 1f
rck6 ck_t ck6 1.3
cck6 ck6 vss 1f
rckb6 ckb_t ckb6 1.3
cckb6 ckb6 vss 1f
rck7 ck_t ck7 1.3
cck7 ck7 vss 1f
rckb7 ckb_t ckb7 1.3
cckb7 ckb7 vss 1f
rck8 ck_t ck8 1.3
cck8 ck8 vss 1f
rckb8 ckb_t ckb8 1.3
cckb8 ckb8 vss 1f
rck9 ck_t ck9 1.3
cck9 ck9 vss 1f
rckb9 ckb_t ckb9 1.3
cckb9 ckb9 vss 1f
rck10 ck_t ck10 1.3
cck10 ck10 vss 1f
rckb10 ckb_t ckb10 1.3
cckb10 ckb10 vss 1f
rck11 ck_t ck11 1.3
cck11 ck11 vss 1f
rckb11 ckb_t ckb11 1.3
cckb11 ckb11 vss 1f
rck12 ck_t ck12 1.3
cck12 ck12 vss 1f
rckb12 ckb_t ckb12 1.3
cckb12 ckb12 vss 1f
rck13 ck_t ck13 1.3
cck13 ck13 vss 1f
rckb13 ckb_t ckb13 1.3
cckb13 ckb13 vss 1f
rck14 ck_t ck14 1.3
cck14 ck14 vss 1f
rckb14 ckb_t ckb14 1.3
cckb14 ckb14 vss 1f
rck15 ck_t ck15 1.3
cck15 ck15 vss 1f
rckb15 ckb_t ckb15 1.3
cckb15 ckb15 vss 1f
rck16 ck_t ck16 1.3
cck16 ck16 vss 1f
rckb16 ckb_t ckb16 1.3
cckb16 ckb16 vss 1f
rck17 ck_t ck17 1.3
cck17 ck17 vss 1f
rckb17 ckb_t ckb17 1.3
cckb17 ckb17 vss 1f
rck18 ck_t ck18 1.3
cck18 ck18 vss 1f
rckb18 ckb_t ckb18 1.3
cckb18 ckb18 vss 1f
rck19 ck_t ck19 1.3
cck19 ck19 vss 1f
rckb19 ckb_t ckb19 1.3
cckb19 ckb19 vss 1f
rck20 ck_t ck20 1.3
cck20 ck20 vss 1f
rckb20 ckb_t ckb20 1.3
cckb20 ckb20 vss 1f
rck21 ck_t ck21 1.3
cck21 ck21 vss 1f
rckb21 ckb_t ckb21 1.3
cckb21 ckb21 vss 1f
rck22 ck_t ck22 1.3
cck22 ck22 vss 1f
rckb22 ckb_t ckb22 1.3
cckb22 ckb22 vss 1f
rck23 ck_t ck23 1.3
cck23 ck23 vss 1f
rckb23 ckb_t ckb23 1.3
cckb23 ckb23 vss 1f
rck24 ck_t ck24 1.3
cck24 ck24 vss 1f
rckb24 ckb_t ckb24 1.3
cckb24 ckb24 vss 1f
rck25 ck_t ck25 1.3
cck25 ck25 vss 1f
rckb25 ckb_t ckb25 1.3
cckb25 ckb25 vss 1f
rck26 ck_t ck26 1.3
cck26 ck26 vss 1f
rckb26 ckb_t ckb26 1.3
cckb26 ckb26 vss 1f
rck27 ck_t ck27 1.3
cck27 ck27 vss 1f
rckb27 ckb_t ckb27 1.3
cckb27 ckb27 vss 1f
rck28 ck_t ck28 1.3
cck28 ck28 vss 1f
rckb28 ckb_t ckb28 1.3
cckb28 ckb28 vss 1f
rck29 ck_t ck29 1.3
cck29 ck29 vss 1f
rckb29 ckb_t ckb29 1.3
cckb29 ckb29 vss 1f
rck30 ck_t ck30 1.3
cck30 ck30 vss 1f
rckb30 ckb_t ckb30 1.3
cckb30 ckb30 vss 1f
rck31 ck_t ck31 1.3
cck31 ck31 vss 1f
rckb31 ckb_t ckb31 1.3
cckb31 ckb31 vss 1f
rck32 ck_t ck32 1.3
cck32 ck32 vss 1f
rckb32 ckb_t ckb32 1.3
cckb32 ckb32 vss 1f
rck33 ck_t ck33 1.3
cck33 ck33 vss 1f
rckb33 ckb_t ckb33 1.3
cckb33 ckb33 vss 1f
rck34 ck_t ck34 1.3
cck34 ck34 vss 1f
rckb34 ckb_t ckb34 1.3
cckb34 ckb34 vss 1f

* Logic outputs: b[j] and r[j] reach their latch over about 60 um of metal 2 (6 fF).
cb0 b0 vss 6f
cr0 r0 vss 6f
cb1 b1 vss 6f
cr1 r1 vss 6f
cb2 b2 vss 6f
cr2 r2 vss 6f
cb3 b3 vss 6f
cr3 r3 vss 6f
cb4 b4 vss 6f
cr4 r4 vss 6f
cb5 b5 vss 6f
cr5 r5 vss 6f
cb6 b6 vss 6f
cr6 r6 vss 6f
cb7 b7 vss 6f
cr7 r7 vss 6f
cb8 b8 vss 6f
cr8 r8 vss 6f
cb9 b9 vss 6f
cr9 r9 vss 6f
cb10 b10 vss 6f
cr10 r10 vss 6f
cb11 b11 vss 6f
cr11 r11 vss 6f
cb12 b12 vss 6f
cr12 r12 vss 6f
cb13 b13 vss 6f
cr13 r13 vss 6f
cb14 b14 vss 6f
cr14 r14 vss 6f
cb15 b15 vss 6f
cr15 r15 vss 6f
cb16 b16 vss 6f
cr16 r16 vss 6f
cb17 b17 vss 6f
cr17 r17 vss 6f
cb18 b18 vss 6f
cr18 r18 vss 6f
cb19 b19 vss 6f
cr19 r19 vss 6f
cb20 b20 vss 6f
cr20 r20 vss 6f
cb21 b21 vss 6f
cr21 r21 vss 6f
cb22 b22 vss 6f
cr22 r22 vss 6f
cb23 b23 vss 6f
cr23 r23 vss 6f
cb24 b24 vss 6f
cr24 r24 vss 6f
cb25 b25 vss 6f
cr25 r25 vss 6f
cb26 b26 vss 6f
cr26 r26 vss 6f
cb27 b27 vss 6f
cr27 r27 vss 6f
cb28 b28 vss 6f
cr28 r28 vss 6f
cb29 b29 vss 6f
cr29 r29 vss 6f
cb30 b30 vss 6f
cr30 r30 vss 6f
cb31 b31 vss 6f
cr31 r31 vss 6f
cb32 b32 vss 6f
cr32 r32 vss 6f
cb33 b33 vss 6f
cr33 r33 vss 6f
cb34 b34 vss 6f
cr34 r34 vss 6f

* MUX latches with their crossing-point drivers, one a cell.
xl0 vdd vss ck0 ckb0 b0 r0 spl0 snl0 lierz_latch
xl1 vdd vss ck1 ckb1 b1 r1 spl1 snl1 lierz_latch
xl2 vdd vss ck2 ckb2 b2 r2 spl2 snl2 lierz_latch
xl3 vdd vss ck3 ckb3 b3 r3 spl3 snl3 lierz_latch
xl4 vdd vss ck4 ckb4 b4 r4 spl4 snl4 lierz_latch
xl5 vdd vss ck5 ckb5 b5 r5 spl5 snl5 lierz_latch
xl6 vdd vss ck6 ckb6 b6 r6 spl6 snl6 lierz_latch
xl7 vdd vss ck7 ckb7 b7 r7 spl7 snl7 lierz_latch
xl8 vdd vss ck8 ckb8 b8 r8 spl8 snl8 lierz_latch
xl9 vdd vss ck9 ckb9 b9 r9 spl9 snl9 lierz_latch
xl10 vdd vss ck10 ckb10 b10 r10 spl10 snl10 lierz_latch
xl11 vdd vss ck11 ckb11 b11 r11 spl11 snl11 lierz_latch
xl12 vdd vss ck12 ckb12 b12 r12 spl12 snl12 lierz_latch
xl13 vdd vss ck13 ckb13 b13 r13 spl13 snl13 lierz_latch
xl14 vdd vss ck14 ckb14 b14 r14 spl14 snl14 lierz_latch
xl15 vdd vss ck15 ckb15 b15 r15 spl15 snl15 lierz_latch
xl16 vdd vss ck16 ckb16 b16 r16 spl16 snl16 lierz_latch
xl17 vdd vss ck17 ckb17 b17 r17 spl17 snl17 lierz_latch
xl18 vdd vss ck18 ckb18 b18 r18 spl18 snl18 lierz_latch
xl19 vdd vss ck19 ckb19 b19 r19 spl19 snl19 lierz_latch
xl20 vdd vss ck20 ckb20 b20 r20 spl20 snl20 lierz_latch
xl21 vdd vss ck21 ckb21 b21 r21 spl21 snl21 lierz_latch
xl22 vdd vss ck22 ckb22 b22 r22 spl22 snl22 lierz_latch
xl23 vdd vss ck23 ckb23 b23 r23 spl23 snl23 lierz_latch
xl24 vdd vss ck24 ckb24 b24 r24 spl24 snl24 lierz_latch
xl25 vdd vss ck25 ckb25 b25 r25 spl25 snl25 lierz_latch
xl26 vdd vss ck26 ckb26 b26 r26 spl26 snl26 lierz_latch
xl27 vdd vss ck27 ckb27 b27 r27 spl27 snl27 lierz_latch
xl28 vdd vss ck28 ckb28 b28 r28 spl28 snl28 lierz_latch
xl29 vdd vss ck29 ckb29 b29 r29 spl29 snl29 lierz_latch
xl30 vdd vss ck30 ckb30 b30 r30 spl30 snl30 lierz_latch
xl31 vdd vss ck31 ckb31 b31 r31 spl31 snl31 lierz_latch
xl32 vdd vss ck32 ckb32 b32 r32 spl32 snl32 lierz_latch
xl33 vdd vss ck33 ckb33 b33 r33 spl33 snl33 lierz_latch
xl34 vdd vss ck34 ckb34 b34 r34 spl34 snl34 lierz_latch

* Gate nets from each latch to its pins on the array's top edge, the latch row against that edge:
* about 10 um of metal 1 (1.3 ohm, 1 fF), equal for every cell. The gate nets inside the array are drawn.
rsp0 spl0 sp0 1.3
csp0 sp0 vss 1f
rsn0 snl0 sn0 1.3
csn0 sn0 vss 1f
rsp1 spl1 sp1 1.3
csp1 sp1 vss 1f
rsn1 snl1 sn1 1.3
csn1 sn1 vss 1f
rsp2 spl2 sp2 1.3
csp2 sp2 vss 1f
rsn2 snl2 sn2 1.3
csn2 sn2 vss 1f
rsp3 spl3 sp3 1.3
csp3 sp3 vss 1f
rsn3 snl3 sn3 1.3
csn3 sn3 vss 1f
rsp4 spl4 sp4 1.3
csp4 sp4 vss 1f
rsn4 snl4 sn4 1.3
csn4 sn4 vss 1f
rsp5 spl5 sp5 1.3
csp5 sp5 vss 1f
rsn5 snl5 sn5 1.3
csn5 sn5 vss 1f
rsp6 spl6 sp6 1.3
csp6 sp6 vss 1f
rsn6 snl6 sn6 1.3
csn6 sn6 vss 1f
rsp7 spl7 sp7 1.3
csp7 sp7 vss 1f
rsn7 snl7 sn7 1.3
csn7 sn7 vss 1f
rsp8 spl8 sp8 1.3
csp8 sp8 vss 1f
rsn8 snl8 sn8 1.3
csn8 sn8 vss 1f
rsp9 spl9 sp9 1.3
csp9 sp9 vss 1f
rsn9 snl9 sn9 1.3
csn9 sn9 vss 1f
rsp10 spl10 sp10 1.3
csp10 sp10 vss 1f
rsn10 snl10 sn10 1.3
csn10 sn10 vss 1f
rsp11 spl11 sp11 1.3
csp11 sp11 vss 1f
rsn11 snl11 sn11 1.3
csn11 sn11 vss 1f
rsp12 spl12 sp12 1.3
csp12 sp12 vss 1f
rsn12 snl12 sn12 1.3
csn12 sn12 vss 1f
rsp13 spl13 sp13 1.3
csp13 sp13 vss 1f
rsn13 snl13 sn13 1.3
csn13 sn13 vss 1f
rsp14 spl14 sp14 1.3
csp14 sp14 vss 1f
rsn14 snl14 sn14 1.3
csn14 sn14 vss 1f
rsp15 spl15 sp15 1.3
csp15 sp15 vss 1f
rsn15 snl15 sn15 1.3
csn15 sn15 vss 1f
rsp16 spl16 sp16 1.3
csp16 sp16 vss 1f
rsn16 snl16 sn16 1.3
csn16 sn16 vss 1f
rsp17 spl17 sp17 1.3
csp17 sp17 vss 1f
rsn17 snl17 sn17 1.3
csn17 sn17 vss 1f
rsp18 spl18 sp18 1.3
csp18 sp18 vss 1f
rsn18 snl18 sn18 1.3
csn18 sn18 vss 1f
rsp19 spl19 sp19 1.3
csp19 sp19 vss 1f
rsn19 snl19 sn19 1.3
csn19 sn19 vss 1f
rsp20 spl20 sp20 1.3
csp20 sp20 vss 1f
rsn20 snl20 sn20 1.3
csn20 sn20 vss 1f
rsp21 spl21 sp21 1.3
csp21 sp21 vss 1f
rsn21 snl21 sn21 1.3
csn21 sn21 vss 1f
rsp22 spl22 sp22 1.3
csp22 sp22 vss 1f
rsn22 snl22 sn22 1.3
csn22 sn22 vss 1f
rsp23 spl23 sp23 1.3
csp23 sp23 vss 1f
rsn23 snl23 sn23 1.3
csn23 sn23 vss 1f
rsp24 spl24 sp24 1.3
csp24 sp24 vss 1f
rsn24 snl24 sn24 1.3
csn24 sn24 vss 1f
rsp25 spl25 sp25 1.3
csp25 sp25 vss 1f
rsn25 snl25 sn25 1.3
csn25 sn25 vss 1f
rsp26 spl26 sp26 1.3
csp26 sp26 vss 1f
rsn26 snl26 sn26 1.3
csn26 sn26 vss 1f
rsp27 spl27 sp27 1.3
csp27 sp27 vss 1f
rsn27 snl27 sn27 1.3
csn27 sn27 vss 1f
rsp28 spl28 sp28 1.3
csp28 sp28 vss 1f
rsn28 snl28 sn28 1.3
csn28 sn28 vss 1f
rsp29 spl29 sp29 1.3
csp29 sp29 vss 1f
rsn29 snl29 sn29 1.3
csn29 sn29 vss 1f
rsp30 spl30 sp30 1.3
csp30 sp30 vss 1f
rsn30 snl30 sn30 1.3
csn30 sn30 vss 1f
rsp31 spl31 sp31 1.3
csp31 sp31 vss 1f
rsn31 snl31 sn31 1.3
csn31 sn31 vss 1f
rsp32 spl32 sp32 1.3
csp32 sp32 vss 1f
rsn32 snl32 sn32 1.3
csn32 sn32 vss 1f
rsp33 spl33 sp33 1.3
csp33 sp33 vss 1f
rsn33 snl33 sn33 1.3
csn33 sn33 vss 1f
rsp34 spl34 sp34 1.3
csp34 sp34 vss 1f
rsn34 snl34 sn34 1.3
csn34 sn34 vss 1f

* Bias generator beside the array's left edge, where its vbp and vbc pins are: about 20 um of wide
* metal 2 each (5 fF); the rails over the array are drawn.
xbias vdd vss vref vbp vbc lierz_bias
cvbp vbp vss 5f
cvbc vbc vss 5f

* Current-cell and switch array; each cell's outputs are its own pins.
xarr vdd vss vbp vbc
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27 sp28 sp29 sp30 sp31 sp32 sp33 sp34
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 sn31 sn32 sn33 sn34
+ o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o1_8 o1_9 o1_10 o1_11 o1_12 o1_13 o1_14 o1_15 o1_16 o1_17 o1_18 o1_19 o1_20 o1_21 o1_22 o1_23 o1_24 o1_25 o1_26 o1_27 o1_28 o1_29 o1_30 o1_31 o1_32 o1_33 o1_34
+ o2_0 o2_1 o2_2 o2_3 o2_4 o2_5 o2_6 o2_7 o2_8 o2_9 o2_10 o2_11 o2_12 o2_13 o2_14 o2_15 o2_16 o2_17 o2_18 o2_19 o2_20 o2_21 o2_22 o2_23 o2_24 o2_25 o2_26 o2_27 o2_28 o2_29 o2_30 o2_31 o2_32 o2_33 o2_34
+ lierz_array

* Output buses: each cell's o pin joins its bus over about 15 um of 2 um metal 2
* (1 ohm, 1.5 fF); the two buses run 250 um of 4 um metal 3 to the loads (8 ohm/2 split
* as a T, 100 fF). The wire resistors also let a bench read each cell's current.
ro1_0 o1_0 bus1 1
co1_0 o1_0 vss 1.5f
ro2_0 o2_0 bus2 1
co2_0 o2_0 vss 1.5f
ro1_1 o1_1 bus1 1
co1_1 o1_1 vss 1.5f
ro2_1 o2_1 bus2 1
co2_1 o2_1 vss 1.5f
ro1_2 o1_2 bus1 1
co1_2 o1_2 vss 1.5f
ro2_2 o2_2 bus2 1
co2_2 o2_2 vss 1.5f
ro1_3 o1_3 bus1 1
co1_3 o1_3 vss 1.5f
ro2_3 o2_3 bus2 1
co2_3 o2_3 vss 1.5f
ro1_4 o1_4 bus1 1
co1_4 o1_4 vss 1.5f
ro2_4 o2_4 bus2 1
co2_4 o2_4 vss 1.5f
ro1_5 o1_5 bus1 1
co1_5 o1_5 vss 1.5f
ro2_5 o2_5 bus2 1
co2_5 o2_5 vss 1.5f
ro1_6 o1_6 bus1 1
co1_6 o1_6 vss 1.5f
ro2_6 o2_6 bus2 1
co2_6 o2_6 vss 1.5f
ro1_7 o1_7 bus1 1
co1_7 o1_7 vss 1.5f
ro2_7 o2_7 bus2 1
co2_7 o2_7 vss 1.5f
ro1_8 o1_8 bus1 1
co1_8 o1_8 vss 1.5f
ro2_8 o2_8 bus2 1
co2_8 o2_8 vss 1.5f
ro1_9 o1_9 bus1 1
co1_9 o1_9 vss 1.5f
ro2_9 o2_9 bus2 1
co2_9 o2_9 vss 1.5f
ro1_10 o1_10 bus1 1
co1_10 o1_10 vss 1.5f
ro2_10 o2_10 bus2 1
co2_10 o2_10 vss 1.5f
ro1_11 o1_11 bus1 1
co1_11 o1_11 vss 1.5f
ro2_11 o2_11 bus2 1
co2_11 o2_11 vss 1.5f
ro1_12 o1_12 bus1 1
co1_12 o1_12 vss 1.5f
ro2_12 o2_12 bus2 1
co2_12 o2_12 vss 1.5f
ro1_13 o1_13 bus1 1
co1_13 o1_13 vss 1.5f
ro2_13 o2_13 bus2 1
co2_13 o2_13 vss 1.5f
ro1_14 o1_14 bus1 1
co1_14 o1_14 vss 1.5f
ro2_14 o2_14 bus2 1
co2_14 o2_14 vss 1.5f
ro1_15 o1_15 bus1 1
co1_15 o1_15 vss 1.5f
ro2_15 o2_15 bus2 1
co2_15 o2_15 vss 1.5f
ro1_16 o1_16 bus1 1
co1_16 o1_16 vss 1.5f
ro2_16 o2_16 bus2 1
co2_16 o2_16 vss 1.5f
ro1_17 o1_17 bus1 1
co1_17 o1_17 vss 1.5f
ro2_17 o2_17 bus2 1
co2_17 o2_17 vss 1.5f
ro1_18 o1_18 bus1 1
co1_18 o1_18 vss 1.5f
ro2_18 o2_18 bus2 1
co2_18 o2_18 vss 1.5f
ro1_19 o1_19 bus1 1
co1_19 o1_19 vss 1.5f
ro2_19 o2_19 bus2 1
co2_19 o2_19 vss 1.5f
ro1_20 o1_20 bus1 1
co1_20 o1_20 vss 1.5f
ro2_20 o2_20 bus2 1
co2_20 o2_20 vss 1.5f
ro1_21 o1_21 bus1 1
co1_21 o1_21 vss 1.5f
ro2_21 o2_21 bus2 1
co2_21 o2_21 vss 1.5f
ro1_22 o1_22 bus1 1
co1_22 o1_22 vss 1.5f
ro2_22 o2_22 bus2 1
co2_22 o2_22 vss 1.5f
ro1_23 o1_23 bus1 1
co1_23 o1_23 vss 1.5f
ro2_23 o2_23 bus2 1
co2_23 o2_23 vss 1.5f
ro1_24 o1_24 bus1 1
co1_24 o1_24 vss 1.5f
ro2_24 o2_24 bus2 1
co2_24 o2_24 vss 1.5f
ro1_25 o1_25 bus1 1
co1_25 o1_25 vss 1.5f
ro2_25 o2_25 bus2 1
co2_25 o2_25 vss 1.5f
ro1_26 o1_26 bus1 1
co1_26 o1_26 vss 1.5f
ro2_26 o2_26 bus2 1
co2_26 o2_26 vss 1.5f
ro1_27 o1_27 bus1 1
co1_27 o1_27 vss 1.5f
ro2_27 o2_27 bus2 1
co2_27 o2_27 vss 1.5f
ro1_28 o1_28 bus1 1
co1_28 o1_28 vss 1.5f
ro2_28 o2_28 bus2 1
co2_28 o2_28 vss 1.5f
ro1_29 o1_29 bus1 1
co1_29 o1_29 vss 1.5f
ro2_29 o2_29 bus2 1
co2_29 o2_29 vss 1.5f
ro1_30 o1_30 bus1 1
co1_30 o1_30 vss 1.5f
ro2_30 o2_30 bus2 1
co2_30 o2_30 vss 1.5f
ro1_31 o1_31 bus1 1
co1_31 o1_31 vss 1.5f
ro2_31 o2_31 bus2 1
co2_31 o2_31 vss 1.5f
ro1_32 o1_32 bus1 1
co1_32 o1_32 vss 1.5f
ro2_32 o2_32 bus2 1
co2_32 o2_32 vss 1.5f
ro1_33 o1_33 bus1 1
co1_33 o1_33 vss 1.5f
ro2_33 o2_33 bus2 1
co2_33 o2_33 vss 1.5f
ro1_34 o1_34 bus1 1
co1_34 o1_34 vss 1.5f
ro2_34 o2_34 bus2 1
co2_34 o2_34 vss 1.5f
cbus1 bus1 vss 100f
cbus2 bus2 vss 100f
rbus1 bus1 outp 1
rbus2 bus2 outn 1

* On-chip 25 ohm loads.
xload outp outn vss lierz_load
.ends lierz_dac
