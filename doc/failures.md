# Lierz: design failures and their fixes

Each design failure met on the way: what failed, its cause, its fix. Figures come from the schematic
(the blocks' own decks or the benches named), at the corner given.

## Current path: cell, array, load, bias

- **Switch with its n-well at vdd missed the source-node budget.** An lvt switch of W = 24 um (8I) had
  V_S = 0.92 V at ss, 1.71 V, 0 C (budget 0.9 V); a wider switch raised C_o past 13 fF. Cause: body
  effect at V_SB of about 0.8 V. Fix: each cell's switch pair sits in its own n-well tied to the common
  source S (no body effect, drain junction bootstrapped by S), W = 18 um: V_S = 0.887 V, C_o = 11.6 fF.
  (Reversed at integration, see "Settling missed 1.2 ns at ss_hot" below: the wells are back on vdd.)
- **Output impedance is set by the switch's own C_gs, not by its drain junction.** With the well at S,
  zeroing the drain junction areas did not move C_o; halving the switch width did. Cause: Z_o is about
  g_m r_o / (w C_S) of the on switch, and C_S is mostly its C_gs. Fix: the least switch width that
  meets V_S (W = 2.25 um per unit), longer switches rejected (L = 0.5 um: V_S 0.98 V).
- **A 5-transistor OTA could not drive vbp.** The std pfet_01v8 unit source (chosen for its matching,
  A_VT 5.9 against 10.9 mV*um for lvt) has |V_GS| = 1.3 to 1.45 V, so vbp sits at 0.3 to 0.5 V, below
  the output range of an NMOS-input 5T OTA at a 1.0 V input common mode. Fix: current-mirror OTA whose
  output stage (lvt PMOS source, NMOS sink) swings to 0.3 V; its output is vbp, the dominant pole.
- **First loop had 50 deg of phase margin at 14 MHz.** Cause: input pair W = 20, L = 1 um (high g_m)
  and an output sink mirror of W = 16, L = 8 um whose 1 pF gate node made a 30 MHz pole. Fix: input
  pair L = 2 um, sink mirror W = 8, L = 4 um: 71 to 75 deg, 7 to 12 MHz, at every corner.
- **Longer OTA mirrors for gain broke the loop at the low-voltage corner.** W = 4, L = 8 um sinks could
  not carry the current at vbp = 0.33 V (fb fell to 0.87 V). Fix: sinks sized for V_DSsat, not L alone.
- **vbc generator first put the cascodes in triode.** A W = 1, L = 2 um diode gave vbc = 0.15 V and
  V_a = 0.99 V (cascode V_DS 0.19 V). Fix: W = 2.2, L = 1 um: source and cascode >= 79 mV and 116 mV
  out of triode at all five corners.

## Switching path: latch and clock buffer

- **Switch source node moves 0.2 to 0.27 V at an MSB edge (budget 50 mV).**
  - What failed: with the MUX latch driving the real lierz_cell8 (lvt switch 18 um x 0.35 um, well on the
  switch source node S), S moves -0.21 to -0.27 V and +0.12 to +0.15 V at every edge, all four corners
  (private switching deck; the least cascode current is 89.8 to 90.8% of its static value).
  - Cause: the switch gate couples into S through its channel and, with the well on S, through its
  gate-to-well capacitance (about C_ox W L = 50 fF in all), over a full vss-to-vdd swing. The turn-on
  edge pulls S down while the old switch holds it; the turn-off edge pushes it up while the new one
  holds it. Driver speed is not the lever: ideal linear gate ramps into the same cell give -253/+131 mV
  at 50 ps, -116/+111 mV at 200 ps and -69/+71 mV at 400 ps (crossing about 0.1 to 0.2 V), and
  0.4 ns ramps do not fit the 0.55 ns clock-pin-to-switch budget.
  - Fix: not in the driver. Options for the cell and the plan: the switch well on vdd (no gate-to-well
  coupling into S, but the body effect raises V_S by about 60 mV against the 0.9 V headroom), a
  shorter or smaller switch, or a reduced gate swing (its low level near V_S - |V_th| - 0.1 V, which
  the present plan's "gate swing vss to vdd" rules out). Taken at integration: the switch wells went
  back to vdd, and the excursion fell to 73 to 81 mV (settling bench, tt and ss_hot); still over the
  50 mV budget, and open in the pending list. (Closed by the crossing level, see "The switch gates
  crossed too high" below.)
- **A very low crossing point made the source-node dip worse.**
  - What failed: the first cut's cross-coupled NOR driver crossed at 0.09 V with a 60 ps turn-on edge;
  S dipped 0.34 V.
  - Cause: the turn-on edge's whole coupling landed before the turn-off edge began, and the fast edge
  made it larger. The design review's criterion (both gates at or below V_S - |V_th,sw| - 50 mV) is
  necessary, not sufficient: at a crossing level V_c each switch carries half the current only with
  V_S about V_c + |V_th| + 0.7 V_ov, so a crossing near that criterion also pushes S up.
  - Fix: weaker turn-on NMOS (1.5 um), cross NMOS 1 um against an 8 um PMOS pair: the gates cross at
  0.16 to 0.25 V (0.12 V or more under the criterion) with 100 to 175 ps edges; the dip fell to
  0.21 to 0.27 V (see the open note above).
- **ck/ckb skew up to 15 ps over the corners.**
  - What failed: the split's first sizing (transmission gate 5/5 um, pin inverter and split P/N 2) gave
  -9.6 ps at ss_hot and +6.4 ps at ff_cold; a cross-coupled pair on ck/ckb made it 15 ps.
  - Cause: the inverter and the transmission gate delay rising and falling edges differently, and the
  P/N balance moves with the corner; the output pair only shifted the 50% points of edges of unequal
  slope.
  - Fix: the pair between p and q only; transmission gate PMOS 3x its NMOS (18/6 um), pin inverter P/N 3,
  split P/N 2.6 with 24 um NMOS: skew 2.1 to 4.7 ps, duty 49.99 to 50.13% over the corners.
- **ngspice stopped with "Timestep too small" at a source breakpoint.**
  - What failed: transients stopped at 6.5 ns and 17.2 ns (timestep 2.5e-24) on a pulse or PWL corner
  that fell on a round time, with no circuit event there.
  - Cause: a breakpoint of the source landing on a multiple of the print step (ngspice's breakpoint
  arithmetic), not the circuit.
  - Fix: the clock pulse starts at 0.5037 ns and PWL corners sit off the step grid in every deck.

## Logic and its co-simulation

- **A 70-bit d_cosim output port hung ngspice.** Cause: ngspice's Icarus shim moves each port as one
  32-bit word (its value masks are 32-bit), so a wider port never completes its first output. Fix: the
  co-simulated tops keep one input vector and split their one output vector into ports of at most 32 bits
  (y0[0:31], y1[0:31], y2[0:5]); Icarus keeps the written port order, so node k is bit k.
- **Every ckl edge counted twice in Verilog.** Cause: an adc_bridge with in_low < in_high passes through
  "unknown" on each edge, and 0->x and x->1 are both posedges. Fix: in_low = in_high = vdd/2.
- **Two d_cosim (ivlng) instances in one deck crash ngspice** (segmentation fault; with different programs,
  an assertion in libvvp's VPI; with a renamed copy of libvvp.so, an assertion in its code space). Cause:
  libvvp holds one simulation a process. Fix: one co-simulated logic a deck. The function bench first ran
  one logic whose outputs passed two delays into two DACs; it now runs the early and the late end of the
  window as two one-DAC decks side by side, which takes less CPU time.
- **One output driver of the late DAC floated (node lr1 singular).** Cause: the kit defines a global
  .param rl1; a subcircuit port named rl1, passed on to an instance inside the subcircuit, became its value.
  Fix: the two-DAC ports are eb/er/lb/lr; every node name of the include and of the transistor netlist was
  checked against the kit's 1794 global .param names.
- **Yosys left every output undriven, then a falling-edge flip-flop with a set unmapped.** Cause: without
  read_liberty -lib the kit cells' pin directions are unknown; the kit has no falling-edge flip-flop with a
  set. Fix: read_liberty -lib first; dfflegalize to the kit's four flip-flop kinds (the B register's set bits
  become rising-edge flip-flops on an inverted clock).
- **Eighteen clock inverters, one a flip-flop.** Cause: opt_merge skips cells that are not Yosys' own.
  Fix: opt_merge -share_all after mapping: one inverter.
- **ckl to b/r could not come below about 390 ps.** Cause: the logic's clock was sensed after a kit
  clkbuf_8 into 200 fF (about 250 ps). Fix: ckl is sensed at the logic's pin; the clock root stays as ckl's
  load, and tdl stands for the insertion delay. The fixed part is now about 150 ps at tt.

## Integration and benches

- **A 92 ns whole-circuit transient took 6.6 minutes.** Cause: a `.tran` step of 5 ps is also ngspice's
  largest step, so the run took a point every 5 ps whether anything moved or not (2,448 points in 12 ns).
  Fix: a 50 ps step, leaving the steps to the truncation-error control: 1.1 s per simulated ns at tt, the
  same full scale to 0.1 mV.
- **The late DAC of the function bench erred by 8 LSB.** Cause: the bench named its late DAC's zero-phase
  controls rl0..rl34, and the kit defines a global parameter rl1: passed into a subcircuit, the node
  became a number and one cell's r input floated. Fix: the function bench uses the include's names
  eb/er/lb/lr; see the logic's note above.
- **Settling missed 1.2 ns at ss_hot (1.24 ns), with a 17 LSB overshoot.** The whole-circuit settling
  bench at ss_hot: the output reached its new level at 0.6 ns, overshot by 17 LSB and decayed with a
  115 ps time constant, slower than the output's own 80 ps. Cause: every MSB edge pushed the switch
  source node 0.2 V (the switching path's open note above), and its recovery through the cells
  carried that charge into the output after the edge. Fix: the switch wells on vdd instead of on the
  switch source node, which takes the gate-to-well capacitance off that node: 0.93 ns at ss_hot and
  0.77 ns at tt (settling bench), the node's excursion 73 to 81 mV, the least cell current 95%. The
  price is body effect: the static switch source node rises 60 mV, to 0.97 V at ss_cold against the
  plan's 0.9 V budget; the cascode bias diode was widened from 2.2 to 2.3 um so that source and
  cascode each keep 50 mV or more out of triode at every corner, the project's low-resistor corner
  included (58 and 55 mV there; the cells' operating-point deck).
- **The power bench ran past its 25-minute time-out.** One deck held the DAC and the logic as the kit's
  cells: ngspice spent 463 s on subcircuit expansion alone, against 37 s for the DAC and 190 s for the
  logic apart (it grows with the square of the device count), and each part's edges held the other to
  fine time steps; the deck took 33 minutes at tt alone (22.12 mW). Fix: two runs side by side, each with
  one part on transistors and its own counted rail (benches/power.py): 17 minutes at tt alone, 22.15 mW,
  the DAC's part equal to 0.001 mW and the logic's within 0.03 mW of the single deck.

- **The settling deck read the bias step 4 to 11% low.** With reltol 1e-4 the deck gives 0.1295, 0.1473
  and 0.1944 mV at tt, ff_cold and ss_cold_rlow, where the default 1e-3 gives 0.1149, 0.1356 and 0.1868 mV,
  and xtrtol 2 0.1142 and 0.1178 mV (tt, ff_cold). Cause: a 0.1 mV movement on a 1 V line lies inside the
  default tolerances. Fix: none in CI, where the tighter run costs 50% more CPU time; the deck keeps trtol 1,
  and the README states the tighter figures and the row's 3% margin at ss_cold_rlow.

## Model and mismatch

- **The unit source misses its 1% matching budget (1.10%).** The model bench at tt, 30 fixed-seed samples:
  sigma(I)/I of one unit, from the 31 MSB cells of each sample, averages 1.10% (0.79 to 1.51% a sample);
  INL and DNL still pass (worst 0.34 and 0.13 LSB). Cause: W*L = 11 um^2 sits on the budget's edge. The
  kit's pfet_01v8 gives 5.856 mV*um / sqrt(11 um^2) = 1.77 mV of V_th spread a unit, and the source runs
  at g_m/I = 5.9 /V (1.85 mS at 314 uA in an 8I cell, tt), so 1.04% is expected before any sampling.
  Fix: 14.1 um^2 a unit at the same W/L (W = 12.5 um, L = 1.13 um), which keeps V_ov and headroom; the
  bias replica follows. On the extracted array the model bench gives 0.93% (mean of the 30 samples), INL
  0.22 LSB and DNL 0.12 LSB at worst, and the bias loop 76 deg of phase margin at tt with the 28% more gate
  capacitance on vbp.

- **The model bench stopped on every run once the logic's reference left registers unknown.** The
  reference gives b and r as unknown until their first edge in reset, and the model's stimulus wrote
  each cycle's words as hexadecimal. Cause: the stimulus took the reference's cycles as they came.
  Fix: before their first edge the reset words stand for the unknown ones, as the model's own first
  line already had them.

- **The model misses the transistors' third harmonic in NRZ by 13 dB.** At tt the sfdr deck with the tone
  in NRZ (make plot-nrz, extracted array) adds -69.3 dBc at bin 35, the third harmonic folded, where the
  model from its own block runs adds -82.7 dBc at worst (bin 62) and about 19 dB less than the
  transistors at bin 35; in DRRZ the two agree within 0.2 dB (agreement bench). Cause: not found. The model
  takes each pin's admittance at 60.55 MHz alone, so a cell's output conductance at the harmonics and a
  settling of its inner nodes over the many cycles that NRZ holds a code are the first suspects. Fix:
  none yet; the model's NRZ figures (the sweep's NRZ column, added_spur_model_nrz) read optimistic until
  then.

## Crossing corners

Figures from the first `make crossings` (each block's shortest bench at the crossings, schematic), at the
corner given.

- **The switch source node moves 100 mV at fs.** The settling bench gives 100.3 mV at fs and 44.3 mV at sf
  (1.8 V, 27 C), 85 to 86 mV at ff, 1.71 V, 85 C, and 62.8 mV at ss, 1.89 V, 0 C with the resistors low,
  against the 50 mV budget; the worst locked corner gave 83 mV. Cause, as far as the runs show: the
  crossing-point driver pulls a switch gate down through one NMOS and up through a series PMOS pair, so
  fast NMOS with slow PMOS gives a fast turn-on edge and a late turn-off, which the driver's earlier note
  shows deepens the dip. Fix: the crossing level, not the edge speed, was the cause, and a wider turn-on
  NMOS lowered it (the attempts below); the crossings were run again on the final design (README).
- **vbc moves 0.59 to 1.53 mV through a full MSB step at every crossing.** The bias-step budget is 0.2 mV;
  vbp stays within 0.07 to 0.16 mV, and vbc also moves 0.96 mV at tt. Cause not yet found: 1.5 mV on
  vbc's 9.8 pF is about 15 fC, ten times the 1.5 fC through 31 cascodes' C_gd that its decoupling was
  sized for. Fix: a 32 pF MOS capacitor on vbc (below).

## Switch source excursion and bias step: attempts

Three attempts at the switch source node's excursion (budget 50 mV, the design review's R2), then the bias
step. A private step deck served for exploration: the whole DAC on the schematic with b and r from PWL
sources through 300 ohm, the clock through 50 ohm, 2 pF per output, codes 0, 248, 0 in NRZ, and trtol 1 as
in the co-simulated benches. With the starting blocks it reads 76 mV at tt and 83 mV at ff_cold, where the
settling bench reads 73 and 83 mV.

- **A raised low level of the switch gates lifted the switch source node instead.**
  - What failed: with the crossing-point driver's NMOS pull-downs returned to a 0.1 V rail instead of vss
  (an ideal source, to bound what a generated rail could give), the step deck at tt read 65 mV, but the
  static node rose from 0.900 to 0.983 V. At ss_cold_rlow (DC run of one cell) it rose from 1.012 to
  1.095 V, which takes 68 mV off the cascode's 55 mV out of triode. Switches widened to 30 um brought the
  node back to 1.008 V there, and then it moved 79 mV at tt, with Z_o = 170 kohm and C_o = 15.5 fF at ss_hot
  (zout deck with the wider cell), under the 175 kohm budget before any drawn wiring. A narrower switch
  (12 um, gates to vss) fails the same way: 59 mV at tt with the static node at 0.989 V.
  - Cause: the gate swing that the on switch sees while its channel exists is its overdrive, whatever the
  low level. The rail lifts the node one for one, and a wider switch that undoes this carries more channel
  charge and C_o.
- **Capacitance on the switch source node cost Z_o before it reached 50 mV.**
  - What failed: a capacitor from the node to vdd in every MSB cell (step deck) gave 62 mV at tt with 20 fF
  (Z_o 205 kohm at ss_hot), 55 mV at ff_cold with 45 fF (178 kohm, C_o 14.7 fF) and 46 mV at tt with 60 fF
  (165 kohm).
  - Cause: the node carries about 146 fF (from the change of Z_o), and the excursion lasts about 100 ps
  while both switches share the current. Averaging it out would need a time constant several times that, and
  Z_o falls as 1/C_S: the 175 kohm budget leaves room for 45 fF, which still leaves ff_cold over 50 mV.
- **The switch gates crossed too high (fixed).**
  - What failed: the +73 to +83 mV of the settling bench is not a coupled spike. A DC run of one MSB cell
  with both gates held at one level shows that the node stays where it rests only for a crossing of 0.12 to
  0.16 V (every corner), and rises 0.83 mV for each mV above. The driver crossed at 0.15 to 0.24 V, so the
  node rose while the two switches shared the current. The dip in the notes above came with the well on the
  node and a 60 ps edge; with the wells on vdd the crossing level is what is left.
  - Fix: a wider turn-on NMOS (xnsp1, xnsn1) in lierz_latch lowers the crossing. At 1.5, 2, 2.5, 2.75, 3 and
  4 um the step deck at tt gave 76, 46, 30, 25, 21 and 33 mV, the last two mostly a dip; at 3 um the gates
  crossed at 0.09 V at ss_cold_rlow and the node fell 46 mV there. At 2.5 um the skewed corner fs (1.8 V,
  27 C) read 47 mV, so 2.75 um was taken: 39 mV at fs, 25 mV at sf. The settling bench with 2.75 um gives
  23.5, 27.9, 25.3, 30.2 and 37.7 mV at tt, ss_hot, ss_cold, ff_cold and ss_cold_rlow, and settling in
  0.759, 0.930, 0.895, 0.635 and 0.779 ns. With 20 fF more on every gate net, for the drawn gate wiring, the
  step deck reads 41, 31 and 27 mV at fs, ff_cold and ss_cold_rlow. The clock pin to gate crossing delay
  falls from 0.44 to 0.40 ns at ss_hot, and Z_o (233 kohm) and C_o (11.2 fF) do not change.
- **vbc moved 0.96 mV through an MSB step (budget 0.2 mV).**
  - What failed: the settling bench at tt showed a spike of under 1 ns right after the step. With the
  crossing fixed it was still 0.27 mV at tt and 0.35 mV at ff_cold (settling bench, 2.5 um driver), and
  about 0.7 mV at ss_cold_rlow (step deck).
  - Cause: the 31 switch source nodes move together, and the cascodes' gate-drain capacitance couples about
  13 uV of vbc per mV of the node at tt and 18 to 22 uV at ss_cold_rlow, against 9.8 pF of MIM (8.6 pF at
  the low capacitor corner).
  - Fix: a pfet_01v8 gate from vbc to vdd in lierz_bias, 480 um by 10 um (4800 um^2, 32 pF at tt, 28 pF at
  ss), which holds 3.3 times the MIM's capacitance per area; as MIM the same would take about 15,000 um^2.
  On the extracted array the same capacitor left 0.22 mV at ss_cold_rlow (settling bench), so it grew to
  600 um by 10 um (6000 um^2, 40 pF at tt): 0.12 mV at tt and 0.19 mV at ss_cold_rlow. Start-up then takes
  1.06 us at ss_hot, over the plan's 1 us budget and inside the 2 us limit, since the vbc branch's 32 uA
  sink discharges the capacitor from vdd.
  The settling bench gives 0.055, 0.071, 0.065, 0.067 and 0.161 mV at tt, ss_hot, ss_cold, ff_cold and
  ss_cold_rlow (vbp 0.109 mV there). Phase margin stays 71.3 to 75.4 deg; start-up takes 0.20 to 0.88 us
  (0.32 us at most before, worst at ss_hot), inside the 1 us budget, since the sink of the vbc branch now
  discharges 42 pF.

## Drawn array

Figures from signoff/lierz_array.toml and from private runs of the extracted array, at tt unless given.

- **Metal 1 strips ended at the vdd tracks' vias.** KLayout's via.4a and via.5a and Magic's via.5a rules
  flagged 496 vias at the ends of the grid's source and drain strips. Cause: the strips' metal 1 followed
  the mcon row, which sits 160 nm inside the licon row, so it ended 10 nm past the vias of the vdd tracks at
  both ends of a column. Fix: the metal 1 of every contacted strip spans the licon row plus 80 nm.
- **The first drawing fed the unit sources' 10 mA from one side.**
  - What failed: an RC extraction of the array (private, Magic, DC run of bias and array with every cell
  to o1) gave 26.4 uA a unit against 39.0 uA with capacitance only, MSB cells spread from -0.11 to +1.01%
  and LSB cells 0.8 to 1.8% low.
  - Cause: the sources reached the only vdd pin, on the left edge, through eleven 0.26 um metal 1 rails of
  215 um, about 47 mV from end to end by hand; the extraction that signoff simulates carries no resistance,
  so no bench showed it.
  - Fix: every source row and tap row is a 0.68 um rail across the grid, fed from metal 2 bars and vdd pins
  at both sides: 36.5 uA, MSB cells -0.04 to +0.27%. What is left is mostly the p+ contacts (585 ohm each
  in Magic's deck, which also places each device's source at one point of its diffusion). By hand the 31
  contacts of a shared source strip drop 1.5 mV and the rails 1.7 mV on average, about 2% of the unit
  current, which the bias generator's replica does not see.
- **The common centroid left quadratic gradients in the MSB cells.**
  - What failed: in the RC run above the MSB cells still spread 0.31% under the vdd bow at the centre.
  - Cause: the assignment ranked each cell's units outward in two bands of columns and inward in the other
  two, which balances distance ranks, not moments: over the half extents, the cells' mean x^2 ran from
  0.36 to 0.68 and their mean xy from -0.15 to 0.44.
  - Fix: a swap search between cells that evens out x^2, y^2 and xy in um (x^2 0.378 to 0.404, xy -0.023
  to 0.036); the RC run gives -0.05 to +0.02%.

## Drawn array in the whole circuit

- **The switch source node dipped 89 mV at tt on the extracted array.** The settling bench with the first
  drawing gave 89 mV at tt and vbc moved 0.51 mV, where the schematic with the same driver gave 23.5 mV and
  0.055 mV. Cause: the drawn sp and sn lines of a cell ran side by side on metal 4 for 77 um, 5.0 fF from
  each other (and 1.7 fF to the next cell's line), of 16.6 fF of wiring on each. As sp fell, it dragged sn
  0.13 V below vss and held the old switch on, so the gates crossed near 0 V and both switches carried the
  current together. Retuning the crossing-point driver did not reach the budget: with the pull-up pair at 12
  or 16 um and the turn-on NMOS at 2 to 2.75 um the settling bench at tt gave 63 to 102 mV. Fix: each gate
  line jogs out to a quarter of the slot and a vss line on metal 4, tied to the metal 3 shield, runs
  between every two gate lines: 20 mV at tt and vbc 0.14 mV, with the driver unchanged (settling bench,
  extracted array).

## The logic's flow

Figures from the flow bench (`benches/flow.py`) or the same flow on scratch netlists, at the flow's slow
(ss_100C_1v60) and fast (ff_n40C_1v95) corners with 5% derates.

- **The routed logic misses setup by 0.48 ns at the slow corner.** b[1] reaches its latch 0.48 ns after
  the latch's setup point, and the half period from d_q into B misses by 0.40 ns (flow bench on 7a57fbb).
  Cause: the registers that reset to 1 are set flip-flops, 1.24 ns from clock to output there (design
  review D2). Three attempts, each a flow bench run at the flow's slow corner:
  1. Synchronous reset on every register but the synchroniser (section Logic reset and the latch
     window): the set flip-flops are gone, and the miss fell to a few tens of ps, still on the half
     period from d_q through the decoder into B.
  2. B's reset taken through d_q, which holds code 127 from the first rising edge in reset, so that no
     reset multiplexer sits in front of B: -0.025 ns. The path left was d_q[4] (0.70 ns of clock tree)
     through an or3_4 of 0.79 ns and an a21o into B's falling-edge register, and b[8] met by 0.02 ns.
  3. The decoder moved ahead of d_q, into the half period that d has from the clk pin's falling edge,
     so that B copies d_q: +0.010 ns (run on 6073db9's RTL), the worst path now B's register into b[19]
     at the latch. d's setup at the clk pin grew from 0.118 to 1.239 ns, inside the 2 ns that the
     falling-edge launch gives; the logic holds 121 flip-flops instead of 97.
  The 10 ps left at the slow corner comes from the clock tree: B's registers see their clock 0.87 ns
  after ckl, and ck reaches the latches up to 125 ps before ckl.
- **The flow stopped at its synthesis step when `make flow` ran it.** Cause: the project Makefile exports
  SYNTH_SCRIPT for its own Yosys run, and the flow's Makefile reads a variable of that name, so it ran the
  project's script text as a file name. Fix: `flow/run.sh` unsets it, with the parent make's flags, before
  it calls the flow.
- **The flow's results landed under a second `build/flow` inside its work folder.** Cause: `flow/run.sh`
  passed a relative work folder to the flow after changing into it. Fix: the script takes the folder's
  absolute path once it is there.
- **The flow's final report gave no slack per corner.** Cause: its worst setup slack and worst hold path
  are taken over both corners, and the report has no corner's own figures. Fix: `flow/final_corners.tcl`
  (the flow's hook after its final report) adds each corner's setup and hold paths and d's paths; the
  bench checks that their worst agrees with the flow's own.

## Logic reset and the latch window

- **The output registers reset asynchronously.** What failed: 49 dfstp_1 in the first netlist (1.15 ns
  from clock to output in ss_100C_1v60) left the half-period path from d_q to B without slack at the
  flow's slow corner (design review D2), and a reset that arrived during a zero phase moved r while the
  latches looked at it: 9 and 12 LSB in the function bench's late run (D6, tt). Cause: every register
  reset asynchronously on the synchroniser's output, and the bits that reset to 1 became set flip-flops.
  Fix: the synchroniser alone keeps its asynchronous clear, and every other register resets
  synchronously on its output: 95 dfxtp_1 and 2 dfrtp_1 instead of 49 dfstp_1, 30 dfrtp_1, 16 dfrtn_1
  and 2 dfxtp_1 (make logic). The reset test asserts rst_n in mid data phase and in mid zero phase and
  fails if b or r moves before its own edge; the asynchronous RTL fails it 4 times.
- **The RTL bench saw r unknown in the first zero phase.** With the synchronous reset, the RTL's r was
  unknown in zero phase 0 of every case (35 bits each), the netlist's was not. Cause: the case player
  set rst_n low at time 0 in an initial block, before the RTL's `always_ff @(posedge clk or negedge
  rst_n)` waited on it, so the synchroniser missed the fall and stayed unknown until the first rising
  edge, where r sampled it. Fix: the player applies vector 0 at 1 ps.
- **Unknown registers reached the latches as ones and zeros.** Before their first edges in reset the
  registers are unknown. d_cosim passed an unknown r to its bridge, which drove the output driver's
  input at vdd/2 and its output high, and reported b as 0, so every r input sat at 1 from 0.3 to 2.4 ns
  and every b at 0 until 4.4 ns (a deck of the co-simulated logic alone, tt): two full-scale swings
  before reset took hold, where the asynchronous reset had shown the reset words from 0.4 ns. Fix: the
  co-simulation's top shows an unknown bit at its reset level, so the transistors start as they did;
  the logic bench still counts every unknown bit.
- **The latch's hold search was not monotonic at a 5 ps criterion.** The first criterion let the
  output crossing move by 5 ps, the array's cell-to-cell skew budget. An input that moves within about
  60 ps of the closing edge, the way that the output goes at that edge, delays the crossing by up to
  6.3 ps (tt), while a move 43 ps before that edge shifted it by under 1 ps for r falling; the
  bisection landed in that region and gave -11.6 ps for the hold of r, where -43 ps passed. Fix: a 15 ps
  criterion, the shift that moves 4.7 fC of an MSB cell's current, as much as the cell_charge row
  allows a hand-over: hold -63.3 ps for b and for r at tt.
- **A 50 ps step moved the latch's figures by up to 6 ps.** With `tran 50p` (also ngspice's largest
  step) the setup of r read 38.2 ps against 32.3 ps with 2 ps steps, and 20 ps steps were still 2 ps
  off; 10 ps steps agree within 0.1 ps (tt), at 56 s of CPU time against 193 s.

## The drivers row

Figures from the blocks' own decks or the benches named; "schematic drivers" means the drivers row's
schematic with the extracted array, "extracted" the drawn row (capacitance only unless "RC" is said).

- **The landed latch broke the skew budget under mismatch.** The model bench gave 7.1 to 12.3 ps of MSB
  skew over 60 samples against 5 ps. Cause: per event, a cell's switching time moved 1.67 ps (one
  sigma) with its devices' Vth, most through the 3 um clocked PMOS (1.09 ps; their shift is sigma(Vth)
  over the slope of the x or y rise) and the 2.75 um turn-on NMOS (1.08 ps); the array's switches add
  0.37 ps each, a floor of about 2.4 ps on the 31 cells' range. Fix: the clocked and data PMOS 18 um,
  the stack NMOS 4 um, the turn-on NMOS 10.8 um at L = 0.2, the NOR PMOS 32 um, the clock buffer four
  times wider: 0.73 ps an event (sizing deck of one latch into one MSB cell, schematic, tt).
- **A wider latch on the landed clock buffer gained little.** The 1.2 pF ck load slowed ck's edges to
  232 ps, and the clocked PMOS still moved 0.8 ps. Fix: the buffer scaled with its load.
- **Scaling only the PMOS stacks and the NOR moved the crossing to 43/38 mV** (tt), and the 1.5 um clocked
  NMOS became the largest term (0.6 to 0.9 ps): the turn-off edge then sets the hand-over. Fix: the
  NMOS stacks scaled too, the NOR PMOS kept at three times the turn-on NMOS.
- **ck/ckb skew at 11.6 ps with the pass gate's PMOS at four times** (limit 10): the larger pin load slowed
  q's rise through the gate. Fix: xtp 108 um (3.7 ps). With 44 um of clocked gate a latch the falling
  edge then lagged, 6.2 ps at tt and 8.6 at ss_hot with a 24 um pass NMOS. Fix: 30 um, 1.8 and 1.1 ps
  (clocks bench, schematic drivers).
- **Latch setup 75 and 86 ps (tt) against 50 ps.** b and r drove 16 um of x-side gate, and the 1.5/0.75 um
  local inverters drove the y side's 16 um. Fix: inverters 6/3 um (setup_r 53 ps at ss_hot with 4/2 um,
  38 ps at 6/3 um).
- **Bias step 0.235 mV (tt) and 0.250 mV (ss_cold_rlow) against 0.2 mV with the skew-sized latch** (turn-on
  NMOS 10.8 um; settling bench, schematic drivers), the switch source node dipping 41 mV at tt: the gates
  crossed lower (median 136 mV against the landed 157 mV at tt, sizing deck), so both switches pinched the
  node at the hand-over, and vbc followed through the cascode. Fix: the turn-on NMOS 8 um at L = 0.2, a
  slower falling gate: 0.180 mV at tt, 0.171 at ss_cold_rlow, 0.184 at ss_hot, for 0.15 ps more skew at
  worst over 30 samples. At ff_cold it still read 0.209 mV (0.265 with 10.8 um; 0.213 with the stack NMOS
  at 6 um instead). Both changes together gave 0.162 mV at ff_cold but setup_r 49.3 ps at ss_hot against
  50 and 3 fF more on every b/r port: not taken.
- **The LSB cells crossed 22.1 ps before the MSB cells** (skew deck, tt, schematic drivers): their switch
  gates are 2.25 to 9 um against 18 um. Padding each LSB gate net with the rest of an MSB gate as an lvt
  PMOS with drain, source and well on vdd overshot: 31.2 ps late, because that device is inverted over
  most of the swing while the real switch, its source near 0.9 V, is on only below about 0.6 V. Fix:
  0.42 of the missing width (6.6, 5.66, 3.78 and 6.6 um), 1.7 ps.
- **LVS: four extra PMOS a slot.** The driver's two-finger series stack was mirrored, leaving two inner
  nodes. Fix: both inner regions contacted and joined on metal 1; later every stack's inner node is
  joined across its rows, so that LVS merges the fingers.
- **Skew 7.35 to 10.57 ps on the first drawn row** (skew row, extracted): slot 0 crossed 8.8 ps early on
  the falling edge. Each slot's x line ran beside its neighbour's y line, which moves the other way at
  every edge, and slot 0 has no neighbour there. Fix: a metal 2 vss line at every slot edge, both ends
  included: 0.10 to 0.16 ps.
- **Magic's latch-up rule failed at the 18 um multiplexer PMOS** (P diffusion over 15 um from an n-tap).
  Fix: an n-tap island above the P multiplexers in each slot.
- **With wire resistance the row's vdd fell to 1.633 V and the MSB crossings spread 7 to 11 ps, rising from
  slot 0 to slot 34** (RC extraction of the row alone, skew deck, tt). Cause: the extraction puts a port
  at its first label, and vdd was labelled on the end straps only, so the whole row was fed from its left
  end; single long gate fingers, contacted at one end, put about 1 kohm of poly before each clock gate.
  Fix: metal 3 rails along every terminal channel with metal 4 straps in every slot, the pins on the
  buffer band's rails at the row's centre (latch vdd at 1.775 V or more), and every device drawn in the
  schematic's fingers.
- **One slot crossed up to 245 ps late in the RC runs** (slot 19, later 24, then 8). Cause: signoff's RC
  extraction spreads each net's wiring capacitance over four of its nodes, chosen by name; one 124 fF
  piece of the clock net landed on one finger's gate node behind its poly. Not a drawing fault; left as a
  tool item in the pending list.
- **The clock buffer's supply droops in the RC run** (its vdd at 1.604 V at tt; 264 ps 10-90 edges at its
  output): its PMOS sources reach the rail through 2.6 um li columns and the rail lies beyond five tracks.
- **ckl 215 to 230 ps after ck at the slow corners on the drawn row** (clocks bench, extracted; 112 to 120 ps
  with the schematic), against 65 to 125 ps that the logic's timing was closed with. Cause: the logic clock's
  four small inverters (0.5/1 um first) met their own drawn wiring (5 to 6 fF a stage, 20 fF on ckl) and
  the clock pin's slower edge under the four-times buffer (about 0.47 pF on the pin). Fix: the chain four
  times wider: ckl 21 to 69 ps after ck over the corners, clk to ckl 162 to 249 ps.
- **The drivers' b/r ports now carry 54 fF** (16 to 19.5 fF of drawn wiring and 34 fF of latch gate, against
  the 12.7 fF that the floor plan's SDC first took): the skew-sized latch's x-side data PMOS is 18 um, so
  that its stack shares equal fingers, and its local inverters 6/3 um for setup.
- **Pins of the floor-planned logic up to 0.22 um off their slots.** place_pin snaps to the metal 2 track
  grid (0.46 um pitch), which the 5.4 um slot pitch does not follow. Fix: flow/pins.tcl moves each pin's
  shape back onto its slot and fixes it; the router reaches it with a short jog.
- **Setup missed by 1 ps at the slow corner on the 250 um die** (b[13], stock clock tree of clkbuf_16): the
  registers saw their clock 0.87 ns after the clk pin. A setup repair margin alone gave 4 ps; no port
  buffering made it worse (-108 ps). Fix: a buf_8 clock tree and a 0.05 ns setup margin: +63 ps at the
  old per-port load.
- **The logic missed setup by 36 ps at the slow corner with the drivers' real 54 fF a port** (r[12]): the
  clock tree's buf_8 root took 0.50 ns to drive 16 leaf buffers and about 0.15 pF of wire across the
  250 um die, and setup repair does not touch the clock tree. A clkbuf_16 root gave -21 ps; more repair
  margin or other clustering changed nothing. Fix: a buf_16 root: +0.091 ns with the drawn row's clock
  offsets (flow bench).
- **On the extracted row the switch source node rose 64 to 70 mV at a full MSB step** (settling bench, tt
  and ff_cold), where the schematic drivers had held it to 31 to 37 mV, and the model's MSB skew over 30
  samples reached 7.0 ps: the drawn sp/sn wiring (12 fF a net and 1.8 fF between them) slows the turn-off
  edge more than the turn-on edge, so the gates cross higher.
- **Latch setup 55.3 ps (b) and 74.8 ps (r) at ss_hot on the extracted row** (run F, `.ci/run` of
  ab0478d), against 50 ps, where the schematic drivers gave 31.0 and 39.8 ps. Cause, suspected and not
  yet separated by a run: the drawn b/r wiring (16 to 19.5 fF a port) and the sp/sn wiring slow the
  skew-sized latch's data path. Fix: none yet; listed as pending.
- **The power bench gave no value in run F.** Its transistor-level logic deck still instantiates
  lierz_clkbuf as a block of its own, which the drivers row now holds, and stopped with an unknown
  subcircuit. Fix: none yet; the bench has to take lierz_drivers as the other benches do. Until then the
  datasheet's power row reads as not measured on this design.
- **The model's added spur 4.85 dB from the transistors' at tt in run F**, against 3 dB (0.18 dB in run E,
  before the row was drawn and the latch resized). Cause: not analysed yet. Fix: none yet.
