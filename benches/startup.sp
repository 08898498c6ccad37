Lierz startup: bias and array from 0 V, supply ramps of 1 us and 100 us
* Bias generator and array (outputs into the 25 ohm loads over the top level's 1 ohm wires, switch
* gates static at code 127 through 100 ohm from the rails) start from 0 V at every node (uic).
* Unit current: cell 15's current (both o pins, read by 0 V sources) / 8.
* t_start: from the supply reaching its final value to the unit current staying within 1% of its
* final value (mean of the last 100 ns), 0 if earlier; worst of the two ramps. The final value
* must lie within 5% of vref / (2 R_set) at this corner, else the run prints 99: R_set is measured
* on a replica string of the same 16 segments carrying a known bench current of 78 uA, not from
* the circuit's own state (a bias that never starts must fail).
.include ../spice/lierz_bias.spice
.include ../spice/lierz_cell.spice
.include ../spice/lierz_array.spice
.include ../spice/lierz_load.spice
.param tr=1u
vsup vdd 0 pwl(0 0 {tr} {vdd})
* vref from the bench through 1 kohm, present from the start
vr vr0 0 {vref}
rvr vr0 vref 1k
xbias vdd 0 vref vbp vbc lierz_bias
cvbp vbp 0 40f
cvbc vbc 0 40f
rhi vdd hi 100
rlo lo 0 100
xarr vdd 0 vbp vbc sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27 sp28 sp29 sp30 sp31 sp32 sp33 sp34 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 sn31 sn32 sn33 sn34 o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o1_8 o1_9 o1_10 o1_11 o1_12 o1_13 o1_14 o1_15 o1_16 o1_17 o1_18 o1_19 o1_20 o1_21 o1_22 o1_23 o1_24 o1_25 o1_26 o1_27 o1_28 o1_29 o1_30 o1_31 o1_32 o1_33 o1_34 o2_0 o2_1 o2_2 o2_3 o2_4 o2_5 o2_6 o2_7 o2_8 o2_9 o2_10 o2_11 o2_12 o2_13 o2_14 o2_15 o2_16 o2_17 o2_18 o2_19 o2_20 o2_21 o2_22 o2_23 o2_24 o2_25 o2_26 o2_27 o2_28 o2_29 o2_30 o2_31 o2_32 o2_33 o2_34 lierz_array
rsp0 sp0 lo 100
rsn0 sn0 hi 100
ro1_0 o1_0 outp 1
ro2_0 o2_0 outn 1
rsp1 sp1 hi 100
rsn1 sn1 lo 100
ro1_1 o1_1 outp 1
ro2_1 o2_1 outn 1
rsp2 sp2 lo 100
rsn2 sn2 hi 100
ro1_2 o1_2 outp 1
ro2_2 o2_2 outn 1
rsp3 sp3 hi 100
rsn3 sn3 lo 100
ro1_3 o1_3 outp 1
ro2_3 o2_3 outn 1
rsp4 sp4 lo 100
rsn4 sn4 hi 100
ro1_4 o1_4 outp 1
ro2_4 o2_4 outn 1
rsp5 sp5 hi 100
rsn5 sn5 lo 100
ro1_5 o1_5 outp 1
ro2_5 o2_5 outn 1
rsp6 sp6 lo 100
rsn6 sn6 hi 100
ro1_6 o1_6 outp 1
ro2_6 o2_6 outn 1
rsp7 sp7 hi 100
rsn7 sn7 lo 100
ro1_7 o1_7 outp 1
ro2_7 o2_7 outn 1
rsp8 sp8 lo 100
rsn8 sn8 hi 100
ro1_8 o1_8 outp 1
ro2_8 o2_8 outn 1
rsp9 sp9 hi 100
rsn9 sn9 lo 100
ro1_9 o1_9 outp 1
ro2_9 o2_9 outn 1
rsp10 sp10 lo 100
rsn10 sn10 hi 100
ro1_10 o1_10 outp 1
ro2_10 o2_10 outn 1
rsp11 sp11 hi 100
rsn11 sn11 lo 100
ro1_11 o1_11 outp 1
ro2_11 o2_11 outn 1
rsp12 sp12 lo 100
rsn12 sn12 hi 100
ro1_12 o1_12 outp 1
ro2_12 o2_12 outn 1
rsp13 sp13 hi 100
rsn13 sn13 lo 100
ro1_13 o1_13 outp 1
ro2_13 o2_13 outn 1
rsp14 sp14 lo 100
rsn14 sn14 hi 100
ro1_14 o1_14 outp 1
ro2_14 o2_14 outn 1
rsp15 sp15 hi 100
rsn15 sn15 lo 100
vm1 o1_15 w1 0
ro1_15 w1 outp 1
vm2 o2_15 w2 0
ro2_15 w2 outn 1
rsp16 sp16 lo 100
rsn16 sn16 hi 100
ro1_16 o1_16 outp 1
ro2_16 o2_16 outn 1
rsp17 sp17 hi 100
rsn17 sn17 lo 100
ro1_17 o1_17 outp 1
ro2_17 o2_17 outn 1
rsp18 sp18 lo 100
rsn18 sn18 hi 100
ro1_18 o1_18 outp 1
ro2_18 o2_18 outn 1
rsp19 sp19 hi 100
rsn19 sn19 lo 100
ro1_19 o1_19 outp 1
ro2_19 o2_19 outn 1
rsp20 sp20 lo 100
rsn20 sn20 hi 100
ro1_20 o1_20 outp 1
ro2_20 o2_20 outn 1
rsp21 sp21 hi 100
rsn21 sn21 lo 100
ro1_21 o1_21 outp 1
ro2_21 o2_21 outn 1
rsp22 sp22 lo 100
rsn22 sn22 hi 100
ro1_22 o1_22 outp 1
ro2_22 o2_22 outn 1
rsp23 sp23 hi 100
rsn23 sn23 lo 100
ro1_23 o1_23 outp 1
ro2_23 o2_23 outn 1
rsp24 sp24 lo 100
rsn24 sn24 hi 100
ro1_24 o1_24 outp 1
ro2_24 o2_24 outn 1
rsp25 sp25 hi 100
rsn25 sn25 lo 100
ro1_25 o1_25 outp 1
ro2_25 o2_25 outn 1
rsp26 sp26 lo 100
rsn26 sn26 hi 100
ro1_26 o1_26 outp 1
ro2_26 o2_26 outn 1
rsp27 sp27 hi 100
rsn27 sn27 lo 100
ro1_27 o1_27 outp 1
ro2_27 o2_27 outn 1
rsp28 sp28 lo 100
rsn28 sn28 hi 100
ro1_28 o1_28 outp 1
ro2_28 o2_28 outn 1
rsp29 sp29 hi 100
rsn29 sn29 lo 100
ro1_29 o1_29 outp 1
ro2_29 o2_29 outn 1
rsp30 sp30 lo 100
rsn30 sn30 hi 100
ro1_30 o1_30 outp 1
ro2_30 o2_30 outn 1
rsp31 sp31 hi 100
rsn31 sn31 lo 100
ro1_31 o1_31 outp 1
ro2_31 o2_31 outn 1
rsp32 sp32 lo 100
rsn32 sn32 hi 100
ro1_32 o1_32 outp 1
ro2_32 o2_32 outn 1
rsp33 sp33 hi 100
rsn33 sn33 lo 100
ro1_33 o1_33 outp 1
ro2_33 o2_33 outn 1
rsp34 sp34 lo 100
rsn34 sn34 hi 100
ro1_34 o1_34 outp 1
ro2_34 o2_34 outn 1
xload outp outn 0 lierz_load
* replica of R_set for the check: 16 segments in series, 78 uA from an ideal bench source
itest 0 rp 78u
xq0 rp q1 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq1 q1 q2 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq2 q2 q3 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq3 q3 q4 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq4 q4 q5 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq5 q5 q6 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq6 q6 q7 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq7 q7 q8 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq8 q8 q9 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq9 q9 q10 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq10 q10 q11 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq11 q11 q12 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq12 q12 q13 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq13 q13 q14 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq14 q14 q15 sky130_fd_pr__res_generic_po w=3.2 l=52.2
xq15 q15 0 sky130_fd_pr__res_generic_po w=3.2 l=52.2
.control
set num_threads=1
save vm1#branch vm2#branch rp vr0
* run 1: 1 us ramp
tran 1n 4u 0 4n uic
let tramp = 1u
let tend = 4u
let iu = (vm1#branch + vm2#branch)/8
meas tran ifin avg iu from=3.9u to=4u
meas tran vrp avg v(rp) from=3.9u to=4u
meas tran vrf avg v(vr0) from=3.9u to=4u
let iexp = vrf/(2*vrp/78u)
let err = abs(iu - ifin) - 0.01*abs(ifin)
let tlast = -1
meas tran tlast when err=0 cross=LAST
let ts = tlast - tramp
if ts < 0
  let ts = 0
end
if tlast < 0
  let ts = 99e-6
end
if abs(ifin/iexp - 1) > 0.05
  let ts = 99e-6
end
let t1_us = ts*1e6
let i1_ratio = ifin/iexp
echo t_start_1us_ramp_us = $&t1_us
echo unit_over_expected_1us = $&i1_ratio
* keep run 1's figure across the reset
set t1keep = $&t1_us
* run 2: 100 us ramp (a coarse step on the ramp, fine after it)
alterparam tr=100u
reset
tran 10n 103u 0 50n uic
let tramp = 100u
let iu = (vm1#branch + vm2#branch)/8
meas tran ifin avg iu from=102.9u to=103u
meas tran vrp avg v(rp) from=102.9u to=103u
meas tran vrf avg v(vr0) from=102.9u to=103u
let iexp = vrf/(2*vrp/78u)
let err = abs(iu - ifin) - 0.01*abs(ifin)
let tlast = -1
meas tran tlast when err=0 cross=LAST
let ts = tlast - tramp
if ts < 0
  let ts = 0
end
if tlast < 0
  let ts = 99e-6
end
if abs(ifin/iexp - 1) > 0.05
  let ts = 99e-6
end
let t2_us = ts*1e6
let i2_ratio = ifin/iexp
echo t_start_100us_ramp_us = $&t2_us
echo unit_over_expected_100us = $&i2_ratio
let t1_us = $t1keep
let tw = t2_us
if t1_us > t2_us
  let tw = t1_us
end
echo t_start_us = $&tw
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
