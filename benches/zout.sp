Lierz zout: MSB cell output impedance at 60.55 MHz, switch on, output at mid-swing
* Bias generator, array and the 35 MUX latches with static inputs: every latch transparent to b
* (ck high, ckb low, through 100 ohm), b = 1 for the even cells and cell 15 (to o1), b = 0 for the
* rest, r = 0; inputs through 1 kohm. The latch outputs reach the array's gate pins over the top
* level's estimate of the join from a latch to the array's edge (1.3 ohm, 1 fF). Every o pin is held at mid-swing
* (0.125 V) by its own source; o1_15 also carries the top level's join from the pin to its
* bus (1.5 fF), since the array's own o wiring ends at its pins.
* zout_kohm = |V / I| and co_ff = Im(I) / (2 pi f) for an AC volt at o1_15, 60.55 MHz.
* gate_ff: what the sp15 latch drives with its switch on, from an AC volt in series with the
* latch output (the wire estimate, the array's gate net and the switch gate). With the switch
* on and its source node following the gate, this is the small-signal load, less than the
* charge that a full gate swing moves.
.include ../spice/lierz_bias.spice
.include ../spice/lierz_cell.spice
.include ../spice/lierz_array.spice
.include ../spice/lierz_latch.spice
vsup vdd 0 {vdd}
vr vr0 0 {vref}
rvr vr0 vref 1k
xbias vdd 0 vref vbp vbc lierz_bias
* the top level's estimate of the bias rails from the bias block to the array's edge
cvbp vbp 0 5f
cvbc vbc 0 5f
* static clock and inputs through real source impedances
rck vdd ck 100
rckb ckb 0 100
rhi vdd hi 1k
rlo lo 0 1k
xarr vdd 0 vbp vbc sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27 sp28 sp29 sp30 sp31 sp32 sp33 sp34 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 sn31 sn32 sn33 sn34 o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o1_8 o1_9 o1_10 o1_11 o1_12 o1_13 o1_14 o1_15 o1_16 o1_17 o1_18 o1_19 o1_20 o1_21 o1_22 o1_23 o1_24 o1_25 o1_26 o1_27 o1_28 o1_29 o1_30 o1_31 o1_32 o1_33 o1_34 o2_0 o2_1 o2_2 o2_3 o2_4 o2_5 o2_6 o2_7 o2_8 o2_9 o2_10 o2_11 o2_12 o2_13 o2_14 o2_15 o2_16 o2_17 o2_18 o2_19 o2_20 o2_21 o2_22 o2_23 o2_24 o2_25 o2_26 o2_27 o2_28 o2_29 o2_30 o2_31 o2_32 o2_33 o2_34 lierz_array
xl0 vdd 0 ck ckb hi lo spl0 snl0 lierz_latch
rsp0 spl0 sp0 1.3
csp0 sp0 0 1f
rsn0 snl0 sn0 1.3
csn0 sn0 0 1f
vo1_0 o1_0 0 0.125
vo2_0 o2_0 0 0.125
xl1 vdd 0 ck ckb lo lo spl1 snl1 lierz_latch
rsp1 spl1 sp1 1.3
csp1 sp1 0 1f
rsn1 snl1 sn1 1.3
csn1 sn1 0 1f
vo1_1 o1_1 0 0.125
vo2_1 o2_1 0 0.125
xl2 vdd 0 ck ckb hi lo spl2 snl2 lierz_latch
rsp2 spl2 sp2 1.3
csp2 sp2 0 1f
rsn2 snl2 sn2 1.3
csn2 sn2 0 1f
vo1_2 o1_2 0 0.125
vo2_2 o2_2 0 0.125
xl3 vdd 0 ck ckb lo lo spl3 snl3 lierz_latch
rsp3 spl3 sp3 1.3
csp3 sp3 0 1f
rsn3 snl3 sn3 1.3
csn3 sn3 0 1f
vo1_3 o1_3 0 0.125
vo2_3 o2_3 0 0.125
xl4 vdd 0 ck ckb hi lo spl4 snl4 lierz_latch
rsp4 spl4 sp4 1.3
csp4 sp4 0 1f
rsn4 snl4 sn4 1.3
csn4 sn4 0 1f
vo1_4 o1_4 0 0.125
vo2_4 o2_4 0 0.125
xl5 vdd 0 ck ckb lo lo spl5 snl5 lierz_latch
rsp5 spl5 sp5 1.3
csp5 sp5 0 1f
rsn5 snl5 sn5 1.3
csn5 sn5 0 1f
vo1_5 o1_5 0 0.125
vo2_5 o2_5 0 0.125
xl6 vdd 0 ck ckb hi lo spl6 snl6 lierz_latch
rsp6 spl6 sp6 1.3
csp6 sp6 0 1f
rsn6 snl6 sn6 1.3
csn6 sn6 0 1f
vo1_6 o1_6 0 0.125
vo2_6 o2_6 0 0.125
xl7 vdd 0 ck ckb lo lo spl7 snl7 lierz_latch
rsp7 spl7 sp7 1.3
csp7 sp7 0 1f
rsn7 snl7 sn7 1.3
csn7 sn7 0 1f
vo1_7 o1_7 0 0.125
vo2_7 o2_7 0 0.125
xl8 vdd 0 ck ckb hi lo spl8 snl8 lierz_latch
rsp8 spl8 sp8 1.3
csp8 sp8 0 1f
rsn8 snl8 sn8 1.3
csn8 sn8 0 1f
vo1_8 o1_8 0 0.125
vo2_8 o2_8 0 0.125
xl9 vdd 0 ck ckb lo lo spl9 snl9 lierz_latch
rsp9 spl9 sp9 1.3
csp9 sp9 0 1f
rsn9 snl9 sn9 1.3
csn9 sn9 0 1f
vo1_9 o1_9 0 0.125
vo2_9 o2_9 0 0.125
xl10 vdd 0 ck ckb hi lo spl10 snl10 lierz_latch
rsp10 spl10 sp10 1.3
csp10 sp10 0 1f
rsn10 snl10 sn10 1.3
csn10 sn10 0 1f
vo1_10 o1_10 0 0.125
vo2_10 o2_10 0 0.125
xl11 vdd 0 ck ckb lo lo spl11 snl11 lierz_latch
rsp11 spl11 sp11 1.3
csp11 sp11 0 1f
rsn11 snl11 sn11 1.3
csn11 sn11 0 1f
vo1_11 o1_11 0 0.125
vo2_11 o2_11 0 0.125
xl12 vdd 0 ck ckb hi lo spl12 snl12 lierz_latch
rsp12 spl12 sp12 1.3
csp12 sp12 0 1f
rsn12 snl12 sn12 1.3
csn12 sn12 0 1f
vo1_12 o1_12 0 0.125
vo2_12 o2_12 0 0.125
xl13 vdd 0 ck ckb lo lo spl13 snl13 lierz_latch
rsp13 spl13 sp13 1.3
csp13 sp13 0 1f
rsn13 snl13 sn13 1.3
csn13 sn13 0 1f
vo1_13 o1_13 0 0.125
vo2_13 o2_13 0 0.125
xl14 vdd 0 ck ckb hi lo spl14 snl14 lierz_latch
rsp14 spl14 sp14 1.3
csp14 sp14 0 1f
rsn14 snl14 sn14 1.3
csn14 sn14 0 1f
vo1_14 o1_14 0 0.125
vo2_14 o2_14 0 0.125
xl15 vdd 0 ck ckb hi lo spl15 snl15 lierz_latch
vg15 spl15 spg15 dc 0 ac 0
rsp15 spg15 sp15 1.3
csp15 sp15 0 1f
rsn15 snl15 sn15 1.3
csn15 sn15 0 1f
vo1_15 o1_15 0 dc 0.125 ac 1
co1_15 o1_15 0 1.5f
vo2_15 o2_15 0 0.125
xl16 vdd 0 ck ckb hi lo spl16 snl16 lierz_latch
rsp16 spl16 sp16 1.3
csp16 sp16 0 1f
rsn16 snl16 sn16 1.3
csn16 sn16 0 1f
vo1_16 o1_16 0 0.125
vo2_16 o2_16 0 0.125
xl17 vdd 0 ck ckb lo lo spl17 snl17 lierz_latch
rsp17 spl17 sp17 1.3
csp17 sp17 0 1f
rsn17 snl17 sn17 1.3
csn17 sn17 0 1f
vo1_17 o1_17 0 0.125
vo2_17 o2_17 0 0.125
xl18 vdd 0 ck ckb hi lo spl18 snl18 lierz_latch
rsp18 spl18 sp18 1.3
csp18 sp18 0 1f
rsn18 snl18 sn18 1.3
csn18 sn18 0 1f
vo1_18 o1_18 0 0.125
vo2_18 o2_18 0 0.125
xl19 vdd 0 ck ckb lo lo spl19 snl19 lierz_latch
rsp19 spl19 sp19 1.3
csp19 sp19 0 1f
rsn19 snl19 sn19 1.3
csn19 sn19 0 1f
vo1_19 o1_19 0 0.125
vo2_19 o2_19 0 0.125
xl20 vdd 0 ck ckb hi lo spl20 snl20 lierz_latch
rsp20 spl20 sp20 1.3
csp20 sp20 0 1f
rsn20 snl20 sn20 1.3
csn20 sn20 0 1f
vo1_20 o1_20 0 0.125
vo2_20 o2_20 0 0.125
xl21 vdd 0 ck ckb lo lo spl21 snl21 lierz_latch
rsp21 spl21 sp21 1.3
csp21 sp21 0 1f
rsn21 snl21 sn21 1.3
csn21 sn21 0 1f
vo1_21 o1_21 0 0.125
vo2_21 o2_21 0 0.125
xl22 vdd 0 ck ckb hi lo spl22 snl22 lierz_latch
rsp22 spl22 sp22 1.3
csp22 sp22 0 1f
rsn22 snl22 sn22 1.3
csn22 sn22 0 1f
vo1_22 o1_22 0 0.125
vo2_22 o2_22 0 0.125
xl23 vdd 0 ck ckb lo lo spl23 snl23 lierz_latch
rsp23 spl23 sp23 1.3
csp23 sp23 0 1f
rsn23 snl23 sn23 1.3
csn23 sn23 0 1f
vo1_23 o1_23 0 0.125
vo2_23 o2_23 0 0.125
xl24 vdd 0 ck ckb hi lo spl24 snl24 lierz_latch
rsp24 spl24 sp24 1.3
csp24 sp24 0 1f
rsn24 snl24 sn24 1.3
csn24 sn24 0 1f
vo1_24 o1_24 0 0.125
vo2_24 o2_24 0 0.125
xl25 vdd 0 ck ckb lo lo spl25 snl25 lierz_latch
rsp25 spl25 sp25 1.3
csp25 sp25 0 1f
rsn25 snl25 sn25 1.3
csn25 sn25 0 1f
vo1_25 o1_25 0 0.125
vo2_25 o2_25 0 0.125
xl26 vdd 0 ck ckb hi lo spl26 snl26 lierz_latch
rsp26 spl26 sp26 1.3
csp26 sp26 0 1f
rsn26 snl26 sn26 1.3
csn26 sn26 0 1f
vo1_26 o1_26 0 0.125
vo2_26 o2_26 0 0.125
xl27 vdd 0 ck ckb lo lo spl27 snl27 lierz_latch
rsp27 spl27 sp27 1.3
csp27 sp27 0 1f
rsn27 snl27 sn27 1.3
csn27 sn27 0 1f
vo1_27 o1_27 0 0.125
vo2_27 o2_27 0 0.125
xl28 vdd 0 ck ckb hi lo spl28 snl28 lierz_latch
rsp28 spl28 sp28 1.3
csp28 sp28 0 1f
rsn28 snl28 sn28 1.3
csn28 sn28 0 1f
vo1_28 o1_28 0 0.125
vo2_28 o2_28 0 0.125
xl29 vdd 0 ck ckb lo lo spl29 snl29 lierz_latch
rsp29 spl29 sp29 1.3
csp29 sp29 0 1f
rsn29 snl29 sn29 1.3
csn29 sn29 0 1f
vo1_29 o1_29 0 0.125
vo2_29 o2_29 0 0.125
xl30 vdd 0 ck ckb hi lo spl30 snl30 lierz_latch
rsp30 spl30 sp30 1.3
csp30 sp30 0 1f
rsn30 snl30 sn30 1.3
csn30 sn30 0 1f
vo1_30 o1_30 0 0.125
vo2_30 o2_30 0 0.125
xl31 vdd 0 ck ckb lo lo spl31 snl31 lierz_latch
rsp31 spl31 sp31 1.3
csp31 sp31 0 1f
rsn31 snl31 sn31 1.3
csn31 sn31 0 1f
vo1_31 o1_31 0 0.125
vo2_31 o2_31 0 0.125
xl32 vdd 0 ck ckb hi lo spl32 snl32 lierz_latch
rsp32 spl32 sp32 1.3
csp32 sp32 0 1f
rsn32 snl32 sn32 1.3
csn32 sn32 0 1f
vo1_32 o1_32 0 0.125
vo2_32 o2_32 0 0.125
xl33 vdd 0 ck ckb lo lo spl33 snl33 lierz_latch
rsp33 spl33 sp33 1.3
csp33 sp33 0 1f
rsn33 snl33 sn33 1.3
csn33 sn33 0 1f
vo1_33 o1_33 0 0.125
vo2_33 o2_33 0 0.125
xl34 vdd 0 ck ckb hi lo spl34 snl34 lierz_latch
rsp34 spl34 sp34 1.3
csp34 sp34 0 1f
rsn34 snl34 sn34 1.3
csn34 sn34 0 1f
vo1_34 o1_34 0 0.125
vo2_34 o2_34 0 0.125
.control
set num_threads=1
save vo1_15#branch vg15#branch
op
ac lin 1 60.55e6 60.55e6
let zk = 1/mag(vo1_15#branch)/1000
let co = abs(imag(vo1_15#branch))/(2*pi*60.55e6)*1e15
echo zout_kohm = $&zk
echo co_ff = $&co
alter @vo1_15[acmag] = 0
alter @vg15[acmag] = 1
ac lin 1 60.55e6 60.55e6
let cg = abs(imag(vg15#branch))/(2*pi*60.55e6)*1e15
echo gate_ff = $&cg
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
