# Lierz: review table

One line for each finding of the design review of the plan (R1 to R8), naming the bench, figure or run
that shows it closed, and its state now. Figures are schematic figures from the run named; "CI run"
is the whole `signoff run signoff/lierz.toml` of this landing (its figures stand in the README's
results), run on a clean clone.

| finding | what shows it | state now |
|---|---|---|
| R1. The b/r hand-off races the latch at both clock edges | function bench: the logic drives two DACs side by side, its outputs reaching the latch inputs at the early and at the late end of the interface window; the bench prints where they arrived (win_early_min_ps .. win_late_max_ps) and judges both runs (max_error_lsb). clocks bench: ckl_to_ck_min_ps and ckl_to_ck_max_ps per corner | Closed on the benches at every corner: both runs within 0.04 LSB. The late end sits at 1.27 to 1.38 ns; the early end at 152 to 162 ps at ff_cold, but 176 ps at tt and 230 to 262 ps at the slow corners, because the logic's fixed clock-to-output path (about 150 ps from ckl at tt) and ckl's lag behind ck (65 to 125 ps) leave no earlier arrival to test. The offsets entering the flow's SDC wait for the flow (pending: flow) |
| R2. "Crossing below vdd/2" lets both PMOS switches go off | lierz_latch: cross-coupled NOR crossing-point driver, the gates cross at 0.16 to 0.25 V, 0.12 V or more under V_S - \|V_th,sw\| at every corner (the latch's switching deck). settling bench: vs_excursion_mv and cell_current_min_pct, project rows switch_source_excursion and cell_current_min | Partly open. Both switches conduct through every hand-over, the least cell current is 95% or more and settling holds. The switch source node still moves 36 to 83 mV at an MSB edge against the 50 mV budget (missed at tt, ss_hot and ff_cold; pending), now by gate feedthrough through the switch channel, not by a gap in conduction; and with the switch wells on vdd the static node sits at 0.97 V at ss_cold against 0.9 V (source and cascode keep 87 and 152 mV out of triode). vbp and vbc movement through a full MSB step (budget 0.2 mV) is not measured yet |
| R3. The function bench judged NRZ's second half against mid-scale | function bench: expected levels come sample by sample from the logic's reference model (benches/lierz_ref.py) on the bench's own case, the mode change included; NRZ's zero phase is judged at the sample's code; the case toggles mode 1 ns after a rising edge (mid half period) | Closed: max_error_lsb 0.014 to 0.036 LSB at every corner, DRRZ and NRZ, every half period after reset |
| R4. The settling search had no end; a short hold hid slow bias tails | settling bench: codes 0, 248, 0 held 25 cycles each, the held level from the last data half of each hold, the search from the clock pin's rising edge to the next falling edge (2.0 if never settled) | Closed: t_settle_ns 0.64 to 0.93 ns over the corners (README results) |
| R5. Equation (1) of the reference read as a power ratio | the zout budget of 200 kohm at ss_hot (limit 100) and the zout bench | Budget met on the schematic (zout bench, ss_hot). HD3 from R_o and C_o belongs to the model (pending: model) |
| R6. The settling budget closed only at typical | lierz_load carries its estimated poly capacitance (382 fF per output); four stages from the clock pin to the switch (pin stage, ck/ckb split, latch, crossing-point driver); settling bench at ss_hot | Closed at ss_hot on the schematic (settling bench); the clock pin to switch gate delay is 0.39 to 0.50 ns at ss_hot (the latch's switching deck) |
| R7. Nothing budgeted CI time | each bench's run time at each corner, read from the CI run's logs, in the README | Recorded: 32 minutes for the whole run, sfdr 18 to 19 minutes a corner, function 14, power 17 (README, section Bench run times) |
| R8. The start-up figure asked for full accuracy below the minimum supply | startup bench: time from the supply reaching its final value, ramps of 1 us and 100 us; and (second review, case 3) the final unit current must lie within 5% of vref / (2 R_set) measured on a replica string, else 99 us | Closed at every corner; the planted fault that keeps the bias from starting fails the row |
