Lierz fullscale: differential full scale, code 255 less code 0, settled data phase, DRRZ
* The architecture, section Benches. Case tests/cases/fullscale.txt (reset, 127 x 3, 255 x 4, 0 x 4,
* 127 x 2): data phases 6 to 9 show 255 and 10 to 13 show 0 (benches/lierz_ref.py). The settled level
* of each is the mean over the last 0.3 ns of its last data phase: cycle 9 and cycle 13, whose clock
* pin falls through 50% at 4.0537 + 4n ns (first rise at 2.0037 ns, 100 ps edges).
.include ../spice/lierz_dac.spice
.include logic.inc

* Supply: the bench's rail (corner value), ideal: the on-chip rail is not modelled yet.
vsup vdd 0 {vdd}
vgnd vss 0 0

* Reference: 1.0 V from the bench through 1 kohm, decoupled at the pin by 10 pF.
vref vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 10p

* Clock: 250 MHz square wave from a 50 ohm source, 100 ps edges (0 to 100%), first rise at 2.0037 ns (off the step grid:
* a source corner on a round time can stop ngspice with "Timestep too small").
vclk clk_s 0 pulse(0 {vdd} 2.0037n 100p 100p 1.9n 4n)
rclk clk_s clk 50

xdac vdd vss vref clk
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34
+ ckl outp outn lierz_dac
* 2 pF per output (the architecture, section Benches).
coutp outp 0 2p
coutn outn 0 2p

* The logic, its outputs in the middle of the interface window at tt.
xlogic vdd vss ckl
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34
+ lierz_logic_fullscale tdl=0.45n

.save v(outp) v(outn)
* xtrtol 2, as in the sfdr deck (the README gives the comparison)
.option xtrtol=2
.tran 50p 57n
.control
set num_threads=1
run
let vd = v(outp) - v(outn)
meas tran v255 avg vd from=39.7537n to=40.0537n
meas tran v0 avg vd from=55.7537n to=56.0537n
let vfs = v255 - v0
echo "vfs_vpp = $&vfs"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
