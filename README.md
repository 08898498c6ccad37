# Lierz: an 8-bit, 250 MS/s current-steering DAC with digital random return-to-zero, on SKY130

Lierz is the excitation source of a wearable high-frequency ultrasound patch: an 8-bit current-steering
DAC at 250 MS/s on SKY130 (sky130A, one 1.8 V supply, 1.71 to 1.89 V, 0 to 85 C) that drives two on-chip
25 ohm loads with 0.5 Vpp differential full scale (10 mA). Its data phase is followed in every cycle by a
zero phase in which the 32 cell groups take random states that sum exactly to zero (digital random
return-to-zero, DRRZ, after Tseng, Wu and Chu, "A CMOS 8-Bit 1.6-GS/s DAC With Digital Random
Return-to-Zero", IEEE Transactions on Circuits and Systems II, 2011), so that the cells' switching
transients no longer follow the input. A mode pin selects plain NRZ.

The analog blocks are hand-written SPICE subcircuits of the kit's devices; the logic (input register,
5-to-31 thermometer decoder, 16-bit LFSR with complement groups, B and R registers) is synthesisable
SystemVerilog, synthesised onto sky130_fd_sc_hd and co-simulated with the transistors in ngspice.

```
 d[7:0] mode rst_n                 clk (bench: 250 MHz, 50 ohm, 100 ps edges)
   |     |    |                      |
 +-v-----v----v------------+  ckl  +-v------------+
 | lierz_logic (SV, hd)    |<------| lierz_clkbuf |--ck, ckb--+
 | input reg, 5->31 therm, |       +--------------+           |
 | LFSR16, B and R regs    |                                  |
 +----+--------------+-----+                                  |
      | b[34:0]      | r[34:0]                                |
 +----v--------------v-----+  sp[j], sn[j]  +-----------------v--------------+
 | 35 x lierz_latch         |-------------->| lierz_array: 31 x 8I, 1I 2I 4I, |
 | MUX latch (ck: b, /ck: r)|               | spare 1I; PMOS source, cascode, |
 | + crossing-point driver  |               | switch pair; o1[j], o2[j]       |
 +--------------------------+               +---^---------^-----+-------+-----+
                        vref --> lierz_bias ----+ vbp     + vbc |       |
                                                     outp <- o1 bus   o2 bus -> outn
                                                     lierz_load: 25 ohm + 25 ohm to vss
```

## Results

Every figure below is from the schematic (hand-written SPICE with junction areas and estimated wire
loads; nothing is drawn or extracted yet), simulated by ngspice through `signoff`. Run A is this landing's
CI, `.ci/run` on a clean clone with an empty HOME (`make test`, that is `signoff run signoff/lierz.toml`;
2026-12-22; verdict SIGNOFF OPEN, every miss on the pending list). Corners: tt (1.8 V, 27 C); ss_hot (ss,
1.71 V, 85 C, resistors and capacitors high); ss_cold (ss, 1.71 V, 0 C, high); ff_cold (ff, 1.89 V, 0 C,
low); and the project's ss_cold_rlow (ss, 1.71 V, 0 C, low). "Worst" is the worst corner's figure; the
range spans every corner the row runs at.

| row | limit | worst | corner | range over corners | source | run | state |
|---|---|---|---|---|---|---|---|
| SFDR, 60.55 MHz, DRRZ, whole circuit and logic | >= 48 dBc | 60.57 dBc | ss_hot | 60.57 to 60.85 | schematic | A | met |
| MSB cell output impedance at 60.55 MHz, mid-swing | >= 100 kohm | 233 kohm | ss_hot | (ss_hot only) | schematic | A | met (the row asks for the extracted array: pending) |
| INL, untrimmed, mismatch samples | <= 0.5 LSB | | | | model | | not built (pending: model) |
| DNL, untrimmed, mismatch samples | <= 0.3 LSB | | | | model | | not built (pending: model) |
| differential full scale | 0.45 to 0.55 V | 0.4954 V | ss_cold_rlow | 0.4954 to 0.4982 | schematic | A | met |
| full MSB step settles to 0.5 LSB, from the clock pin | <= 1.2 ns | 0.929 ns | ss_hot | 0.641 to 0.929 | schematic | A | met |
| power at 250 MS/s, DRRZ, the tone, logic on transistors | <= 55 mW | 22.15 mW (DAC 20.85, logic 1.30) | tt | (tt only) | schematic | A | met |
| model SFDR against the transistors | <= 3 dB | | tt | | model | | not built (pending: model) |
| model SFDR (stretch) | >= 54 dBc | | | | model | | not built (pending: model) |
| DRRZ over NRZ, model (stretch) | >= 6 dB | | | | model | | not built (pending: model) |
| function at tt: every half period within the ideal line, DRRZ and NRZ, both window ends | <= 0.5 LSB | 0.017 LSB | tt | | schematic | A | met |
| function at every corner | <= 0.5 LSB | 0.036 LSB | ss_cold_rlow | 0.014 to 0.036 | schematic | A | met |
| phase margin of the bias loop | >= 60 deg | 71.3 deg | ss_cold | 71.3 to 75.3 | schematic | A | met |
| start-up, 1 us and 100 us ramps from 0 V | <= 2 us | 0.32 us | ss_hot | 0 to 0.32 | schematic | A | met |
| logic bench: mismatches against the reference model | 0 | 0 | | | RTL and synthesised netlist, Icarus | A | met |
| logic: unknown output bits after reset | 0 | 0 | | | RTL and synthesised netlist, Icarus | A | met |
| flow: routing and antenna violations | 0 | | | | | | not built (pending: flow) |
| flow: worst slack, slow and fast, 5% derate | >= 0 ns | | | | | | not built (pending: flow) |
| project: switch source node excursion, MSB step (R2) | <= 50 mV | 82.8 mV | ff_cold | 36.0 to 82.8 | schematic | A | missed at tt, ss_hot, ff_cold (pending) |
| project: least cell current through an MSB step (R2) | >= 90 % | 95.6 % | ss_hot | 95.6 to 97.3 | schematic | A | met |
| project: ck/ckb skew at the latches | <= 10 ps | 4.74 ps | ss_hot | 2.13 to 4.74 | schematic | A | met |
| project: ck duty cycle at a latch | 48 to 52 % | 50.13 % | ss_cold | 49.99 to 50.13 | schematic | A | met |

More figures of run A (schematic), for the datasheet:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_rlow |
|---|---|---|---|---|---|
| clock pin to ckl, ps (clocks) | 216 | 270 | 273 | 177 | 273 |
| ck at the latches less ckl, least and greatest, ps (clocks) | -91 to -83 | -120 to -111 | -125 to -109 | -72 to -65 | -125 to -109 |
| logic outputs at the latch inputs after ck, early run, ps (function) | 176 to 197 | 230 to 250 | 233 to 262 | 152 to 162 | 232 to 262 |
| logic outputs at the latch inputs after ck, late run, ps (function) | 1295 to 1318 | 1349 to 1370 | 1354 to 1384 | 1271 to 1281 | 1353 to 1384 |
| loop unity-gain frequency, MHz (stability) | 10.0 | 7.3 | 9.7 | 12.4 | 9.1 |
| final unit current over vref / (2 R_set) (startup) | 0.9987 | 1.0005 | 0.9978 | 0.9982 | 0.9952 |
| MSB cell output capacitance, fF (zout) | | 11.2 | | | |

Input timing (a second review of the plan, case 5): the logic registers d at ckl's rising edge, which
follows the clk pin's rising edge by 177 to 273 ps (clocks bench) plus the logic's own clock insertion
delay, which only the flow will know. Until the flow constrains d against the clk pin, launch d on
the falling edge of clk, as every bench here does: d is then stable from about 1.7 ns before to 1.7 ns
after the clk pin's rising edge. The latency is one sample: the data phase after the second rising edge
shows the d present at the first; after reset the first two samples are not registered.

![spectrum at tt](doc/spectrum_tt.png)

The spectrum above is run A's tt record (schematic), drawn by `benches/spectrum.py` as `make sfdr` does.
The test pattern itself, the ideal codes returned to zero, allows 61.1 dBc; the circuit gives 60.6 to
60.9 dBc at every corner, so the transistors add little to the pattern's own spurs at this point.

## Using it

Tools the project needs, on PATH: ngspice 45 (with d_cosim and Icarus's libvvp), Icarus Verilog 13, Yosys
(read_slang built in), Python 3 with NumPy and Matplotlib, GNU make, the SKY130 kit under `$PDK_ROOT`
(sky130A), and **`signoff`**, the project's sign-off command. Only `SIGNOFF PASS` on the last line of
`signoff run` is signed off; `SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`
with its reason, and `SIGNOFF FAIL` means that something failed that is not on that list.

Two commands do everything on a fresh clone:

    make sfdr     # the main job: the 60.55 MHz tone at typical through the whole circuit and its logic;
                  # prints SFDR and draws the spectrum into doc/spectrum_tt.png (about 12 minutes)
    make test     # the tests: builds the logic, runs `signoff run` on every configuration in signoff/,
                  # then prints signoff/pending; fails when sign-off fails

`make` alone builds the logic: Yosys synthesis into `build/logic/`, the co-simulation programs for the
benches, and the logic as the kit's transistor-level cells for the power bench. `make logic-bench` runs
the logic's self-checking Icarus bench. CI (`.ci/run`) installs what it uses, builds from source and runs
`make test`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the blocks, one a file: `lierz_bias`, `lierz_cell` (the 8I, 4I, 2I and 1I cells), `lierz_array`, `lierz_latch`, `lierz_clkbuf`, `lierz_load`, and the top level `lierz_dac` with its estimated wire loads |
| `rtl/` | `lierz_logic.sv`, the logic |
| `benches/` | the ngspice decks, their post scripts, the co-simulation include `logic.inc` with its case player, the logic's reference model `lierz_ref.py` and its Icarus bench |
| `signoff/` | `lierz.toml` (blocks, benches, project rows and corner, planted faults), the locked `lierz.limits.toml`, and `pending` |
| `tests/` | `cases/` (codes of the tone and the benches' cases, with their generators), `faults/` (planted faults) |
| `docs/` | `failures.md` (design failures, causes, fixes), `review.md` (the design review's findings and what shows each closed), the spectrum plot |
| `doc/` | `design_review.rst`: the cases of the second review of the plan |

## Bench run times

Wall time of each bench at each corner in run A, in minutes, from its logs (`benches/run_times.py`,
which `make test` prints after every run); all runs shared the machine's 8 cores, one ngspice thread each
(the power bench two).

| bench | tt | ss_hot | ss_cold | ff_cold | ss_cold_rlow | budget |
|---|---|---|---|---|---|---|
| sfdr | 18.3 | 17.6 | 17.7 | 18.5 | 18.5 | 15 |
| function | 14.0 | 14.0 | 14.4 | 14.0 | 14.1 | 5 |
| settling | 6.7 | 6.9 | 7.1 | 7.5 | 7.3 | 5 |
| power (tt only) | 17.3 | | | | | 5 |
| fullscale | 2.7 | 2.5 | 2.6 | 2.8 | 2.6 | 5 |
| clocks | 0.4 | 0.3 | 0.4 | 0.4 | 0.4 | 5 |
| stability, startup, zout | 0.1 or less | | | | | 5 |
| logic (no corners) | 0.0 | | | | | 5 |

The whole `signoff run` took 32 minutes in run A (the build before it a few seconds). Against the
architecture's CI-time budget (30 minutes on 8 cores, sfdr 15 minutes a corner, other decks 5) this misses:
the whole run by 2 minutes, sfdr by 3 to 4 minutes a corner, function by 9 (it runs two whole DACs, the
early and the late window, side by side), settling by 2 to 3 and power by 12. The project's fifth corner
(ss_cold_rlow) adds a quarter to every row that runs at every corner. Where the time goes: ngspice needs
about 37 s to expand the kit's device subcircuits of the whole DAC, and then about 1.1 s of one core for
each simulated ns at tt; the logic's 3,000 kit-cell devices in the power bench cost over 3 minutes of
expansion and most of its 17 minutes.

## Status

This is the first whole circuit, at first-cut transistor sizes, judged at every corner. What stands
open is in `signoff/pending`, which `make test` prints; in short:

- not built yet: the real-number model and its model and agreement benches (rows inl, dnl, agreement and
  the two stretch rows), the logic's OpenROAD flow (rows flow_violations and flow_slack), the fixed-seed
  mismatch run, the drawn and extracted array with its own configuration, the second circuit fault (one
  that moves a model figure) and the layout fault;
- missed: the switch source node's excursion through an MSB step, 36 to 83 mV against the design
  review's 50 mV budget (R2), met at ss_cold and ss_cold_rlow only; and, against the plan's budgets but no row, the static switch source node at
  0.97 V at ss_cold (budget 0.9 V) since the switch wells moved to vdd, and the CI time above.

Planted faults (`tests/faults/`, each a patch that signoff applies to a copy): the bias generator's start
branch tied to vss, caught by the start-up row; the thermometer decoder off by one, caught by the logic
bench. Design failures met on the way, with causes and fixes, are in `docs/failures.md`; the design
review's findings R1 to R8 and what shows each closed are in `docs/review.md`; the cases of a second
review of the plan are in `doc/design_review.rst`.
