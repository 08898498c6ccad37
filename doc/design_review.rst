Lierz: second review of the plan
================================

Five cases from a second reading of the plan and the specification, made before they were simulated.
Each entry says what the case was, what was run to show it, and what the design does about it now.
Figures name their run; all are schematic figures from the run stated.

1. Point samples weigh a switching error by where its edge falls
----------------------------------------------------------------

*Case.* The SFDR figure took one point sample every 125 ps (32 a period). At typical the output time
constant is about 25 ohm x 2.3 pF = 58 ps, so a code-dependent edge shift is a pulse whose in-band
effect is its area; a point sample weighs that area by 0.28 to 2.45, fixed for the whole record by the
clock-to-output delay, and can report a circuit several dB better than it is.

*Held.* Yes, for the plan as written.

*Now.* The spectrum script of the sfdr bench averages the waveform over each 1/32-period interval (the
exact integral of ngspice's piecewise-linear waveform, at its own time steps) before the coherent FFT.
Its check on an ideal return-to-zero tone with a 60 ps first-order edge gives 61.0 dBc against 61.1 dBc
for the ideal record (the test pattern's own limit), so the averaging adds no error of its own. The
model is not built yet: the same averaging is written into its pending entry.

2. Headroom only at the high-resistor slow corner
-------------------------------------------------

*Case.* The unit current is vref / R_set, so it is largest with low poly resistance; the locked slow
corners take high resistance only. A slow part at 1.71 V, 0 C with low poly (about 1.35 times the
current of ss_cold) lies within the stated range and has the least headroom.

*Held.* Yes.

*Now.* The project's configuration adds the corner ss_cold_rlow (ss, 1.71 V, 0 C, resistors and
capacitors low). Every locked row that holds at every corner (function, fullscale, settling, sfdr,
stability, start-up) runs there too, at its locked limit. The cells' headroom at that corner, from the
cells' operating-point deck (an MSB cell with its output at 0 and at 0.25 V, the switch wells on vdd):
switch source node 1.00 to 1.02 V, source 58 to 61 mV and cascode 55 to 74 mV out of triode (budget
50 mV each). At that corner run A gives full scale 0.4954 V, SFDR 60.69 dBc, function 0.036 LSB and
settling 0.78 ns, all within their locked limits.

3. The start-up figure passes a bias that never starts
------------------------------------------------------

*Case.* A bias stuck in its zero-current state holds a steady unit current near zero, which is "its
final value", and the bench printed about 0 us.

*Held.* Yes, for the bench as first defined.

*Now.* The start-up bench requires the final unit current to lie within 5% of vref / (2 R_set) at that
corner, with R_set measured on a replica string of the same 16 segments carrying a known bench current,
not read from the circuit's own state; otherwise it prints 99 us. The planted fault that ties the bias
generator's start branch to vss (a bias that never starts) is caught by this row.

4. The model leaves out the switching errors it must predict
------------------------------------------------------------

*Case.* A model with equal currents, Z_o and skew only stays near the test pattern's 61.3 dBc whatever
the switches do, so the agreement row (3 dB) would fail once the transistors show switching spurs, and
the DRRZ gain could not reach 6 dB.

*Held.* Yes, for the plan as written.

*Now.* Not built yet. The model stands in the pending list with the rule: each modelled cell carries a
switching-error term (edge shape and charge per transition direction, and its dependence on how many
cells switch), extracted from block transients at the same corner.

5. The input d has no timing at the clk pin
-------------------------------------------

*Case.* The plan registers d "on the rising edge" but samples it after the clock buffer and the logic's
own clock tree; a user launching d from the clk pin's edge could be caught mid-change.

*Held.* Yes.

*Now.* The clocks bench prints clk_to_ckl_ps, the clock pin to ckl delay, at every corner (216 ps at
tt, 177 to 273 ps over the locked corners, clocks bench). The setup and hold of d at the clk pin are
stated in the datasheet section of the README from that delay; constraining d in the logic's SDC against
the pin clock with that delay included belongs to the logic's flow, which is not built yet and carries
the rule in its pending entry.
