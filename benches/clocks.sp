Lierz clocks: the clock buffer with its real loads (the architecture, section Benches, row clocks)
* The whole top level with static logic inputs: lierz_clkbuf drives its two trees into the 35
* latches, the latches drive the array's switch gates, and ckl carries 100 fF for the logic's
* clock tree. The clock pin is a 250 MHz pulse with 100 ps 10-90 edges through 50 ohm.
* The logic's inputs sit at code 127 in the data phase and at a zero-sum pattern in the zero
* phase, each through 500 ohm (about a kit buf_2's output resistance): the latches whose two
* states differ (16 of 35) switch their cells at every clock edge, as in use.
*
* Figures (50% crossings, the second clock period, when every node has left its start-up state):
*   ckl_to_ck_min_ps, ckl_to_ck_max_ps: t(ck at a latch) - t(ckl), over the 35 latches' ck leaves
*     and both edges; negative when ckl follows ck. The logic's outputs reach a latch at
*     (clock-to-output from ckl) - ckl_to_ck after that latch's ck edge.
*   skew_ps: the largest |t(ck) - t(ckb)| at any latch, on both edges.
*   duty_pct: ck high time over the period at latch 0.
*   clk_to_ckl_ps: clock pin 50% (rising) to ckl 50% (rising).
.include ../spice/lierz_dac.spice

vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 1k
* first edge off the step grid: a source corner on a round time can stop ngspice's step control
vclk clks 0 pulse(0 {vdd} 0.5037n 125p 125p 1.875n 4n)
rclk clks clk 50
vhi hi 0 {vdd}
vlo lo 0 0
cckl ckl 0 100f

* data phase: code 127 (cells 0..14, 1I, 2I, 4I and the spare to outp)
rb0 hi b0 500
rb1 hi b1 500
rb2 hi b2 500
rb3 hi b3 500
rb4 hi b4 500
rb5 hi b5 500
rb6 hi b6 500
rb7 hi b7 500
rb8 hi b8 500
rb9 hi b9 500
rb10 hi b10 500
rb11 hi b11 500
rb12 hi b12 500
rb13 hi b13 500
rb14 hi b14 500
rb15 lo b15 500
rb16 lo b16 500
rb17 lo b17 500
rb18 lo b18 500
rb19 lo b19 500
rb20 lo b20 500
rb21 lo b21 500
rb22 lo b22 500
rb23 lo b23 500
rb24 lo b24 500
rb25 lo b25 500
rb26 lo b26 500
rb27 lo b27 500
rb28 lo b28 500
rb29 lo b29 500
rb30 lo b30 500
rb31 hi b31 500
rb32 hi b32 500
rb33 hi b33 500
rb34 hi b34 500
* zero phase: odd MSB cells and the LSB group to outp, 16 groups of 8I a side
rr0 lo r0 500
rr1 hi r1 500
rr2 lo r2 500
rr3 hi r3 500
rr4 lo r4 500
rr5 hi r5 500
rr6 lo r6 500
rr7 hi r7 500
rr8 lo r8 500
rr9 hi r9 500
rr10 lo r10 500
rr11 hi r11 500
rr12 lo r12 500
rr13 hi r13 500
rr14 lo r14 500
rr15 hi r15 500
rr16 lo r16 500
rr17 hi r17 500
rr18 lo r18 500
rr19 hi r19 500
rr20 lo r20 500
rr21 hi r21 500
rr22 lo r22 500
rr23 hi r23 500
rr24 lo r24 500
rr25 hi r25 500
rr26 lo r26 500
rr27 hi r27 500
rr28 lo r28 500
rr29 hi r29 500
rr30 lo r30 500
rr31 hi r31 500
rr32 hi r32 500
rr33 hi r33 500
rr34 hi r34 500
xdac vdd 0 vref clk
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34
+ ckl outp outn lierz_dac

.tran 5p 9n
.save v(clk) v(ckl) v(xdac.ck0) v(xdac.ckb0) v(xdac.ck1) v(xdac.ckb1) v(xdac.ck2) v(xdac.ckb2) v(xdac.ck3) v(xdac.ckb3) v(xdac.ck4) v(xdac.ckb4) v(xdac.ck5) v(xdac.ckb5) v(xdac.ck6) v(xdac.ckb6) v(xdac.ck7) v(xdac.ckb7) v(xdac.ck8) v(xdac.ckb8) v(xdac.ck9) v(xdac.ckb9) v(xdac.ck10) v(xdac.ckb10) v(xdac.ck11) v(xdac.ckb11) v(xdac.ck12) v(xdac.ckb12) v(xdac.ck13) v(xdac.ckb13) v(xdac.ck14) v(xdac.ckb14) v(xdac.ck15) v(xdac.ckb15) v(xdac.ck16) v(xdac.ckb16) v(xdac.ck17) v(xdac.ckb17) v(xdac.ck18) v(xdac.ckb18) v(xdac.ck19) v(xdac.ckb19) v(xdac.ck20) v(xdac.ckb20) v(xdac.ck21) v(xdac.ckb21) v(xdac.ck22) v(xdac.ckb22) v(xdac.ck23) v(xdac.ckb23) v(xdac.ck24) v(xdac.ckb24) v(xdac.ck25) v(xdac.ckb25) v(xdac.ck26) v(xdac.ckb26) v(xdac.ck27) v(xdac.ckb27) v(xdac.ck28) v(xdac.ckb28) v(xdac.ck29) v(xdac.ckb29) v(xdac.ck30) v(xdac.ckb30) v(xdac.ck31) v(xdac.ckb31) v(xdac.ck32) v(xdac.ckb32) v(xdac.ck33) v(xdac.ckb33) v(xdac.ck34) v(xdac.ckb34)

* reference crossings: pin and ckl, second period
.meas tran t_clk_r when v(clk)={vdd/2} rise=2
.meas tran t_ckl_r when v(ckl)={vdd/2} rise=2
.meas tran t_ckl_f when v(ckl)={vdd/2} fall=2
* each latch's ck and ckb, both edges
.meas tran ckr0 when v(xdac.ck0)={vdd/2} rise=2
.meas tran ckf0 when v(xdac.ck0)={vdd/2} fall=2
.meas tran cbr0 when v(xdac.ckb0)={vdd/2} rise=2
.meas tran cbf0 when v(xdac.ckb0)={vdd/2} fall=2
.meas tran ckr1 when v(xdac.ck1)={vdd/2} rise=2
.meas tran ckf1 when v(xdac.ck1)={vdd/2} fall=2
.meas tran cbr1 when v(xdac.ckb1)={vdd/2} rise=2
.meas tran cbf1 when v(xdac.ckb1)={vdd/2} fall=2
.meas tran ckr2 when v(xdac.ck2)={vdd/2} rise=2
.meas tran ckf2 when v(xdac.ck2)={vdd/2} fall=2
.meas tran cbr2 when v(xdac.ckb2)={vdd/2} rise=2
.meas tran cbf2 when v(xdac.ckb2)={vdd/2} fall=2
.meas tran ckr3 when v(xdac.ck3)={vdd/2} rise=2
.meas tran ckf3 when v(xdac.ck3)={vdd/2} fall=2
.meas tran cbr3 when v(xdac.ckb3)={vdd/2} rise=2
.meas tran cbf3 when v(xdac.ckb3)={vdd/2} fall=2
.meas tran ckr4 when v(xdac.ck4)={vdd/2} rise=2
.meas tran ckf4 when v(xdac.ck4)={vdd/2} fall=2
.meas tran cbr4 when v(xdac.ckb4)={vdd/2} rise=2
.meas tran cbf4 when v(xdac.ckb4)={vdd/2} fall=2
.meas tran ckr5 when v(xdac.ck5)={vdd/2} rise=2
.meas tran ckf5 when v(xdac.ck5)={vdd/2} fall=2
.meas tran cbr5 when v(xdac.ckb5)={vdd/2} rise=2
.meas tran cbf5 when v(xdac.ckb5)={vdd/2} fall=2
.meas tran ckr6 when v(xdac.ck6)={vdd/2} rise=2
.meas tran ckf6 when v(xdac.ck6)={vdd/2} fall=2
.meas tran cbr6 when v(xdac.ckb6)={vdd/2} rise=2
.meas tran cbf6 when v(xdac.ckb6)={vdd/2} fall=2
.meas tran ckr7 when v(xdac.ck7)={vdd/2} rise=2
.meas tran ckf7 when v(xdac.ck7)={vdd/2} fall=2
.meas tran cbr7 when v(xdac.ckb7)={vdd/2} rise=2
.meas tran cbf7 when v(xdac.ckb7)={vdd/2} fall=2
.meas tran ckr8 when v(xdac.ck8)={vdd/2} rise=2
.meas tran ckf8 when v(xdac.ck8)={vdd/2} fall=2
.meas tran cbr8 when v(xdac.ckb8)={vdd/2} rise=2
.meas tran cbf8 when v(xdac.ckb8)={vdd/2} fall=2
.meas tran ckr9 when v(xdac.ck9)={vdd/2} rise=2
.meas tran ckf9 when v(xdac.ck9)={vdd/2} fall=2
.meas tran cbr9 when v(xdac.ckb9)={vdd/2} rise=2
.meas tran cbf9 when v(xdac.ckb9)={vdd/2} fall=2
.meas tran ckr10 when v(xdac.ck10)={vdd/2} rise=2
.meas tran ckf10 when v(xdac.ck10)={vdd/2} fall=2
.meas tran cbr10 when v(xdac.ckb10)={vdd/2} rise=2
.meas tran cbf10 when v(xdac.ckb10)={vdd/2} fall=2
.meas tran ckr11 when v(xdac.ck11)={vdd/2} rise=2
.meas tran ckf11 when v(xdac.ck11)={vdd/2} fall=2
.meas tran cbr11 when v(xdac.ckb11)={vdd/2} rise=2
.meas tran cbf11 when v(xdac.ckb11)={vdd/2} fall=2
.meas tran ckr12 when v(xdac.ck12)={vdd/2} rise=2
.meas tran ckf12 when v(xdac.ck12)={vdd/2} fall=2
.meas tran cbr12 when v(xdac.ckb12)={vdd/2} rise=2
.meas tran cbf12 when v(xdac.ckb12)={vdd/2} fall=2
.meas tran ckr13 when v(xdac.ck13)={vdd/2} rise=2
.meas tran ckf13 when v(xdac.ck13)={vdd/2} fall=2
.meas tran cbr13 when v(xdac.ckb13)={vdd/2} rise=2
.meas tran cbf13 when v(xdac.ckb13)={vdd/2} fall=2
.meas tran ckr14 when v(xdac.ck14)={vdd/2} rise=2
.meas tran ckf14 when v(xdac.ck14)={vdd/2} fall=2
.meas tran cbr14 when v(xdac.ckb14)={vdd/2} rise=2
.meas tran cbf14 when v(xdac.ckb14)={vdd/2} fall=2
.meas tran ckr15 when v(xdac.ck15)={vdd/2} rise=2
.meas tran ckf15 when v(xdac.ck15)={vdd/2} fall=2
.meas tran cbr15 when v(xdac.ckb15)={vdd/2} rise=2
.meas tran cbf15 when v(xdac.ckb15)={vdd/2} fall=2
.meas tran ckr16 when v(xdac.ck16)={vdd/2} rise=2
.meas tran ckf16 when v(xdac.ck16)={vdd/2} fall=2
.meas tran cbr16 when v(xdac.ckb16)={vdd/2} rise=2
.meas tran cbf16 when v(xdac.ckb16)={vdd/2} fall=2
.meas tran ckr17 when v(xdac.ck17)={vdd/2} rise=2
.meas tran ckf17 when v(xdac.ck17)={vdd/2} fall=2
.meas tran cbr17 when v(xdac.ckb17)={vdd/2} rise=2
.meas tran cbf17 when v(xdac.ckb17)={vdd/2} fall=2
.meas tran ckr18 when v(xdac.ck18)={vdd/2} rise=2
.meas tran ckf18 when v(xdac.ck18)={vdd/2} fall=2
.meas tran cbr18 when v(xdac.ckb18)={vdd/2} rise=2
.meas tran cbf18 when v(xdac.ckb18)={vdd/2} fall=2
.meas tran ckr19 when v(xdac.ck19)={vdd/2} rise=2
.meas tran ckf19 when v(xdac.ck19)={vdd/2} fall=2
.meas tran cbr19 when v(xdac.ckb19)={vdd/2} rise=2
.meas tran cbf19 when v(xdac.ckb19)={vdd/2} fall=2
.meas tran ckr20 when v(xdac.ck20)={vdd/2} rise=2
.meas tran ckf20 when v(xdac.ck20)={vdd/2} fall=2
.meas tran cbr20 when v(xdac.ckb20)={vdd/2} rise=2
.meas tran cbf20 when v(xdac.ckb20)={vdd/2} fall=2
.meas tran ckr21 when v(xdac.ck21)={vdd/2} rise=2
.meas tran ckf21 when v(xdac.ck21)={vdd/2} fall=2
.meas tran cbr21 when v(xdac.ckb21)={vdd/2} rise=2
.meas tran cbf21 when v(xdac.ckb21)={vdd/2} fall=2
.meas tran ckr22 when v(xdac.ck22)={vdd/2} rise=2
.meas tran ckf22 when v(xdac.ck22)={vdd/2} fall=2
.meas tran cbr22 when v(xdac.ckb22)={vdd/2} rise=2
.meas tran cbf22 when v(xdac.ckb22)={vdd/2} fall=2
.meas tran ckr23 when v(xdac.ck23)={vdd/2} rise=2
.meas tran ckf23 when v(xdac.ck23)={vdd/2} fall=2
.meas tran cbr23 when v(xdac.ckb23)={vdd/2} rise=2
.meas tran cbf23 when v(xdac.ckb23)={vdd/2} fall=2
.meas tran ckr24 when v(xdac.ck24)={vdd/2} rise=2
.meas tran ckf24 when v(xdac.ck24)={vdd/2} fall=2
.meas tran cbr24 when v(xdac.ckb24)={vdd/2} rise=2
.meas tran cbf24 when v(xdac.ckb24)={vdd/2} fall=2
.meas tran ckr25 when v(xdac.ck25)={vdd/2} rise=2
.meas tran ckf25 when v(xdac.ck25)={vdd/2} fall=2
.meas tran cbr25 when v(xdac.ckb25)={vdd/2} rise=2
.meas tran cbf25 when v(xdac.ckb25)={vdd/2} fall=2
.meas tran ckr26 when v(xdac.ck26)={vdd/2} rise=2
.meas tran ckf26 when v(xdac.ck26)={vdd/2} fall=2
.meas tran cbr26 when v(xdac.ckb26)={vdd/2} rise=2
.meas tran cbf26 when v(xdac.ckb26)={vdd/2} fall=2
.meas tran ckr27 when v(xdac.ck27)={vdd/2} rise=2
.meas tran ckf27 when v(xdac.ck27)={vdd/2} fall=2
.meas tran cbr27 when v(xdac.ckb27)={vdd/2} rise=2
.meas tran cbf27 when v(xdac.ckb27)={vdd/2} fall=2
.meas tran ckr28 when v(xdac.ck28)={vdd/2} rise=2
.meas tran ckf28 when v(xdac.ck28)={vdd/2} fall=2
.meas tran cbr28 when v(xdac.ckb28)={vdd/2} rise=2
.meas tran cbf28 when v(xdac.ckb28)={vdd/2} fall=2
.meas tran ckr29 when v(xdac.ck29)={vdd/2} rise=2
.meas tran ckf29 when v(xdac.ck29)={vdd/2} fall=2
.meas tran cbr29 when v(xdac.ckb29)={vdd/2} rise=2
.meas tran cbf29 when v(xdac.ckb29)={vdd/2} fall=2
.meas tran ckr30 when v(xdac.ck30)={vdd/2} rise=2
.meas tran ckf30 when v(xdac.ck30)={vdd/2} fall=2
.meas tran cbr30 when v(xdac.ckb30)={vdd/2} rise=2
.meas tran cbf30 when v(xdac.ckb30)={vdd/2} fall=2
.meas tran ckr31 when v(xdac.ck31)={vdd/2} rise=2
.meas tran ckf31 when v(xdac.ck31)={vdd/2} fall=2
.meas tran cbr31 when v(xdac.ckb31)={vdd/2} rise=2
.meas tran cbf31 when v(xdac.ckb31)={vdd/2} fall=2
.meas tran ckr32 when v(xdac.ck32)={vdd/2} rise=2
.meas tran ckf32 when v(xdac.ck32)={vdd/2} fall=2
.meas tran cbr32 when v(xdac.ckb32)={vdd/2} rise=2
.meas tran cbf32 when v(xdac.ckb32)={vdd/2} fall=2
.meas tran ckr33 when v(xdac.ck33)={vdd/2} rise=2
.meas tran ckf33 when v(xdac.ck33)={vdd/2} fall=2
.meas tran cbr33 when v(xdac.ckb33)={vdd/2} rise=2
.meas tran cbf33 when v(xdac.ckb33)={vdd/2} fall=2
.meas tran ckr34 when v(xdac.ck34)={vdd/2} rise=2
.meas tran ckf34 when v(xdac.ck34)={vdd/2} fall=2
.meas tran cbr34 when v(xdac.ckb34)={vdd/2} rise=2
.meas tran cbf34 when v(xdac.ckb34)={vdd/2} fall=2
.meas tran tper_r3 when v(xdac.ck0)={vdd/2} rise=3
* running least and greatest offset, and greatest ck/ckb difference
.meas tran omin0 param='min(ckr0-t_ckl_r, ckf0-t_ckl_f)'
.meas tran omax0 param='max(ckr0-t_ckl_r, ckf0-t_ckl_f)'
.meas tran sk0 param='max(abs(ckr0-cbf0), abs(ckf0-cbr0))'
.meas tran omin1 param='min(omin0, min(ckr1-t_ckl_r, ckf1-t_ckl_f))'
.meas tran omax1 param='max(omax0, max(ckr1-t_ckl_r, ckf1-t_ckl_f))'
.meas tran sk1 param='max(sk0, max(abs(ckr1-cbf1), abs(ckf1-cbr1)))'
.meas tran omin2 param='min(omin1, min(ckr2-t_ckl_r, ckf2-t_ckl_f))'
.meas tran omax2 param='max(omax1, max(ckr2-t_ckl_r, ckf2-t_ckl_f))'
.meas tran sk2 param='max(sk1, max(abs(ckr2-cbf2), abs(ckf2-cbr2)))'
.meas tran omin3 param='min(omin2, min(ckr3-t_ckl_r, ckf3-t_ckl_f))'
.meas tran omax3 param='max(omax2, max(ckr3-t_ckl_r, ckf3-t_ckl_f))'
.meas tran sk3 param='max(sk2, max(abs(ckr3-cbf3), abs(ckf3-cbr3)))'
.meas tran omin4 param='min(omin3, min(ckr4-t_ckl_r, ckf4-t_ckl_f))'
.meas tran omax4 param='max(omax3, max(ckr4-t_ckl_r, ckf4-t_ckl_f))'
.meas tran sk4 param='max(sk3, max(abs(ckr4-cbf4), abs(ckf4-cbr4)))'
.meas tran omin5 param='min(omin4, min(ckr5-t_ckl_r, ckf5-t_ckl_f))'
.meas tran omax5 param='max(omax4, max(ckr5-t_ckl_r, ckf5-t_ckl_f))'
.meas tran sk5 param='max(sk4, max(abs(ckr5-cbf5), abs(ckf5-cbr5)))'
.meas tran omin6 param='min(omin5, min(ckr6-t_ckl_r, ckf6-t_ckl_f))'
.meas tran omax6 param='max(omax5, max(ckr6-t_ckl_r, ckf6-t_ckl_f))'
.meas tran sk6 param='max(sk5, max(abs(ckr6-cbf6), abs(ckf6-cbr6)))'
.meas tran omin7 param='min(omin6, min(ckr7-t_ckl_r, ckf7-t_ckl_f))'
.meas tran omax7 param='max(omax6, max(ckr7-t_ckl_r, ckf7-t_ckl_f))'
.meas tran sk7 param='max(sk6, max(abs(ckr7-cbf7), abs(ckf7-cbr7)))'
.meas tran omin8 param='min(omin7, min(ckr8-t_ckl_r, ckf8-t_ckl_f))'
.meas tran omax8 param='max(omax7, max(ckr8-t_ckl_r, ckf8-t_ckl_f))'
.meas tran sk8 param='max(sk7, max(abs(ckr8-cbf8), abs(ckf8-cbr8)))'
.meas tran omin9 param='min(omin8, min(ckr9-t_ckl_r, ckf9-t_ckl_f))'
.meas tran omax9 param='max(omax8, max(ckr9-t_ckl_r, ckf9-t_ckl_f))'
.meas tran sk9 param='max(sk8, max(abs(ckr9-cbf9), abs(ckf9-cbr9)))'
.meas tran omin10 param='min(omin9, min(ckr10-t_ckl_r, ckf10-t_ckl_f))'
.meas tran omax10 param='max(omax9, max(ckr10-t_ckl_r, ckf10-t_ckl_f))'
.meas tran sk10 param='max(sk9, max(abs(ckr10-cbf10), abs(ckf10-cbr10)))'
.meas tran omin11 param='min(omin10, min(ckr11-t_ckl_r, ckf11-t_ckl_f))'
.meas tran omax11 param='max(omax10, max(ckr11-t_ckl_r, ckf11-t_ckl_f))'
.meas tran sk11 param='max(sk10, max(abs(ckr11-cbf11), abs(ckf11-cbr11)))'
.meas tran omin12 param='min(omin11, min(ckr12-t_ckl_r, ckf12-t_ckl_f))'
.meas tran omax12 param='max(omax11, max(ckr12-t_ckl_r, ckf12-t_ckl_f))'
.meas tran sk12 param='max(sk11, max(abs(ckr12-cbf12), abs(ckf12-cbr12)))'
.meas tran omin13 param='min(omin12, min(ckr13-t_ckl_r, ckf13-t_ckl_f))'
.meas tran omax13 param='max(omax12, max(ckr13-t_ckl_r, ckf13-t_ckl_f))'
.meas tran sk13 param='max(sk12, max(abs(ckr13-cbf13), abs(ckf13-cbr13)))'
.meas tran omin14 param='min(omin13, min(ckr14-t_ckl_r, ckf14-t_ckl_f))'
.meas tran omax14 param='max(omax13, max(ckr14-t_ckl_r, ckf14-t_ckl_f))'
.meas tran sk14 param='max(sk13, max(abs(ckr14-cbf14), abs(ckf14-cbr14)))'
.meas tran omin15 param='min(omin14, min(ckr15-t_ckl_r, ckf15-t_ckl_f))'
.meas tran omax15 param='max(omax14, max(ckr15-t_ckl_r, ckf15-t_ckl_f))'
.meas tran sk15 param='max(sk14, max(abs(ckr15-cbf15), abs(ckf15-cbr15)))'
.meas tran omin16 param='min(omin15, min(ckr16-t_ckl_r, ckf16-t_ckl_f))'
.meas tran omax16 param='max(omax15, max(ckr16-t_ckl_r, ckf16-t_ckl_f))'
.meas tran sk16 param='max(sk15, max(abs(ckr16-cbf16), abs(ckf16-cbr16)))'
.meas tran omin17 param='min(omin16, min(ckr17-t_ckl_r, ckf17-t_ckl_f))'
.meas tran omax17 param='max(omax16, max(ckr17-t_ckl_r, ckf17-t_ckl_f))'
.meas tran sk17 param='max(sk16, max(abs(ckr17-cbf17), abs(ckf17-cbr17)))'
.meas tran omin18 param='min(omin17, min(ckr18-t_ckl_r, ckf18-t_ckl_f))'
.meas tran omax18 param='max(omax17, max(ckr18-t_ckl_r, ckf18-t_ckl_f))'
.meas tran sk18 param='max(sk17, max(abs(ckr18-cbf18), abs(ckf18-cbr18)))'
.meas tran omin19 param='min(omin18, min(ckr19-t_ckl_r, ckf19-t_ckl_f))'
.meas tran omax19 param='max(omax18, max(ckr19-t_ckl_r, ckf19-t_ckl_f))'
.meas tran sk19 param='max(sk18, max(abs(ckr19-cbf19), abs(ckf19-cbr19)))'
.meas tran omin20 param='min(omin19, min(ckr20-t_ckl_r, ckf20-t_ckl_f))'
.meas tran omax20 param='max(omax19, max(ckr20-t_ckl_r, ckf20-t_ckl_f))'
.meas tran sk20 param='max(sk19, max(abs(ckr20-cbf20), abs(ckf20-cbr20)))'
.meas tran omin21 param='min(omin20, min(ckr21-t_ckl_r, ckf21-t_ckl_f))'
.meas tran omax21 param='max(omax20, max(ckr21-t_ckl_r, ckf21-t_ckl_f))'
.meas tran sk21 param='max(sk20, max(abs(ckr21-cbf21), abs(ckf21-cbr21)))'
.meas tran omin22 param='min(omin21, min(ckr22-t_ckl_r, ckf22-t_ckl_f))'
.meas tran omax22 param='max(omax21, max(ckr22-t_ckl_r, ckf22-t_ckl_f))'
.meas tran sk22 param='max(sk21, max(abs(ckr22-cbf22), abs(ckf22-cbr22)))'
.meas tran omin23 param='min(omin22, min(ckr23-t_ckl_r, ckf23-t_ckl_f))'
.meas tran omax23 param='max(omax22, max(ckr23-t_ckl_r, ckf23-t_ckl_f))'
.meas tran sk23 param='max(sk22, max(abs(ckr23-cbf23), abs(ckf23-cbr23)))'
.meas tran omin24 param='min(omin23, min(ckr24-t_ckl_r, ckf24-t_ckl_f))'
.meas tran omax24 param='max(omax23, max(ckr24-t_ckl_r, ckf24-t_ckl_f))'
.meas tran sk24 param='max(sk23, max(abs(ckr24-cbf24), abs(ckf24-cbr24)))'
.meas tran omin25 param='min(omin24, min(ckr25-t_ckl_r, ckf25-t_ckl_f))'
.meas tran omax25 param='max(omax24, max(ckr25-t_ckl_r, ckf25-t_ckl_f))'
.meas tran sk25 param='max(sk24, max(abs(ckr25-cbf25), abs(ckf25-cbr25)))'
.meas tran omin26 param='min(omin25, min(ckr26-t_ckl_r, ckf26-t_ckl_f))'
.meas tran omax26 param='max(omax25, max(ckr26-t_ckl_r, ckf26-t_ckl_f))'
.meas tran sk26 param='max(sk25, max(abs(ckr26-cbf26), abs(ckf26-cbr26)))'
.meas tran omin27 param='min(omin26, min(ckr27-t_ckl_r, ckf27-t_ckl_f))'
.meas tran omax27 param='max(omax26, max(ckr27-t_ckl_r, ckf27-t_ckl_f))'
.meas tran sk27 param='max(sk26, max(abs(ckr27-cbf27), abs(ckf27-cbr27)))'
.meas tran omin28 param='min(omin27, min(ckr28-t_ckl_r, ckf28-t_ckl_f))'
.meas tran omax28 param='max(omax27, max(ckr28-t_ckl_r, ckf28-t_ckl_f))'
.meas tran sk28 param='max(sk27, max(abs(ckr28-cbf28), abs(ckf28-cbr28)))'
.meas tran omin29 param='min(omin28, min(ckr29-t_ckl_r, ckf29-t_ckl_f))'
.meas tran omax29 param='max(omax28, max(ckr29-t_ckl_r, ckf29-t_ckl_f))'
.meas tran sk29 param='max(sk28, max(abs(ckr29-cbf29), abs(ckf29-cbr29)))'
.meas tran omin30 param='min(omin29, min(ckr30-t_ckl_r, ckf30-t_ckl_f))'
.meas tran omax30 param='max(omax29, max(ckr30-t_ckl_r, ckf30-t_ckl_f))'
.meas tran sk30 param='max(sk29, max(abs(ckr30-cbf30), abs(ckf30-cbr30)))'
.meas tran omin31 param='min(omin30, min(ckr31-t_ckl_r, ckf31-t_ckl_f))'
.meas tran omax31 param='max(omax30, max(ckr31-t_ckl_r, ckf31-t_ckl_f))'
.meas tran sk31 param='max(sk30, max(abs(ckr31-cbf31), abs(ckf31-cbr31)))'
.meas tran omin32 param='min(omin31, min(ckr32-t_ckl_r, ckf32-t_ckl_f))'
.meas tran omax32 param='max(omax31, max(ckr32-t_ckl_r, ckf32-t_ckl_f))'
.meas tran sk32 param='max(sk31, max(abs(ckr32-cbf32), abs(ckf32-cbr32)))'
.meas tran omin33 param='min(omin32, min(ckr33-t_ckl_r, ckf33-t_ckl_f))'
.meas tran omax33 param='max(omax32, max(ckr33-t_ckl_r, ckf33-t_ckl_f))'
.meas tran sk33 param='max(sk32, max(abs(ckr33-cbf33), abs(ckf33-cbr33)))'
.meas tran omin34 param='min(omin33, min(ckr34-t_ckl_r, ckf34-t_ckl_f))'
.meas tran omax34 param='max(omax33, max(ckr34-t_ckl_r, ckf34-t_ckl_f))'
.meas tran sk34 param='max(sk33, max(abs(ckr34-cbf34), abs(ckf34-cbr34)))'
* figures
.meas tran ckl_to_ck_min_ps param='omin34*1e12'
.meas tran ckl_to_ck_max_ps param='omax34*1e12'
.meas tran skew_ps param='sk34*1e12'
.meas tran duty_pct param='(ckf0-ckr0)/(tper_r3-ckr0)*100'
.meas tran clk_to_ckl_ps param='(t_ckl_r-t_clk_r)*1e12'

.control
set num_threads=1
run
shell python3 $ROOT/benches/cpu_time.py
quit
.endc

.end
