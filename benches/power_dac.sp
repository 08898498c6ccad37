Lierz power, the DAC's part: every analog block on transistors, the tone in DRRZ at 250 MS/s
* One of the power bench's two runs (benches/power.py sums them; see its header for why two). The whole
* DAC (clock buffer, 35 latches, bias, array, loads) on its rail vdd; the logic co-simulated, with its kit
* clock root and output buffers on the bench's rail vdrv, whose power the logic's own run counts instead.
* Case tests/cases/sfdr.txt; cycle n's clock pin edge rises at 2.0037 + 4n ns; the tone's first data phase is
* cycle 5; power is averaged over cycles 6 to 37 (32 cycles), from the 50% rising crossing of cycle 6
* (26.0537 ns) to that of cycle 38 (154.0537 ns).
.include $ROOT/spice/lierz_dac.spice
.include logic.inc

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vgnd vss 0 0

* Reference: 1.0 V from the bench through 1 kohm, decoupled at the pin by 10 pF.
vref vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 10p

* Clock: 250 MHz square wave from a 50 ohm source, 100 ps edges (0 to 100%), first rise at 2.0037 ns (off
* the step grid: a source corner on a round time can stop ngspice with "Timestep too small").
vclk clk_s 0 pulse(0 {vdd} 2.0037n 100p 100p 1.9n 4n)
rclk clk_s clk 50

xdac vdd vss vref clk
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34
+ ckl outp outn lierz_dac
coutp outp 0 2p
coutn outn 0 2p

xlogic vdrv vss ckl
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 r33 r34
+ lierz_logic_sfdr tdl=0.45n

.save v(vdd) i(vsup)
* xtrtol 2, as in the sfdr deck (the README gives the comparison)
.option xtrtol=2
.tran 50p 154.2n
.control
set num_threads=1
run
let pdac = -v(vdd) * i(vsup)
meas tran pdac_w avg pdac from=26.0537n to=154.0537n
let p_dac_mw = 1000 * pdac_w
echo "p_dac_mw = $&p_dac_mw"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
