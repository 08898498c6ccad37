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
  50 mV budget, and open in the pending list.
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
  libvvp holds one simulation a process. Fix: one co-simulated logic a deck; the early and the late logic
  of the function bench are one logic whose outputs pass two digital delays (lierz_logic2_CASE).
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
