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

Run E is `.ci/run` on a clean clone of commit 1312472 with an empty HOME (2026-12-23, 14:42 to 15:41
UTC): SIGNOFF PASS for lierz and for lierz_array, every row met, the three planted circuit and logic
faults and the layout fault caught. The datasheet, written from that run's tables by its generator beside it in `doc/`, gives every row with its limit, worst figure, corner, range, source and run, and the
plots. In brief, from run E: SFDR 60.81 dBc at worst (ss_cold_rlow, limit 48), the model within 0.18 dB
of the transistors at tt (limit 3 dB), settling 0.942 ns (ss_hot, limit 1.2), full scale 0.4949 to
0.4976 V, INL 0.216 and DNL 0.118 LSB over 30 samples, Z_o 183 kohm at ss_hot, power 22.9 mW at tt, the
function error 0.032 LSB at worst, the routed logic's slack +0.010 ns. The stretch row sfdr_model gives
58.9 dBc at worst; drrz_gain misses (-1.3 dB against 6 dB), because both SFDRs sit at the tone's own
61 dBc (design review D4).

The transistor benches simulate the array's extracted netlist (capacitance only) with the other blocks'
hand-written schematics, which carry junction areas and estimated wire loads; signoff's table calls every
row of this configuration "schematic". Corners: tt (1.8 V, 27 C); ss_hot (ss, 1.71 V, 85 C, resistors
and capacitors high); ss_cold (ss, 1.71 V, 0 C, high); ff_cold (ff, 1.89 V, 0 C, low); the project's
ss_cold_rlow (ss, 1.71 V, 0 C, low).

CI time in run E: 370 core-minutes of runs against the budget's 200, and 56 minutes of wall time for the
tests on 8 cores against 30 (sfdr 24 to 28 minutes a corner, the agreement bench's sfdr deck 22, each
function deck 7.3 to 8.2, settling 8.7 to 9.9, the power bench's logic deck 15.5, a model sample 0.9 to
1.2). The same decks took about half that in the last landed run (sfdr 12.4 minutes a corner, 145
core-minutes in all) on another machine; on this one the fullscale deck alone took 99 s of CPU time
against the 84 s in section Simulation time, and 2.4 minutes in run E. The budget stays open on the
pending list (deck_time).

## The drawn array

`layout/lierz_array.py` draws lierz_array with klayout.db (`make layout` writes
`build/gds/lierz_array.gds`; `make layout-png` draws the picture below). It is 250 um by 91.6 um
(22,910 um^2).

- 256 unit sources (pfet_01v8, W = 12.5 um, L = 1.13 um) in a 16 by 16 common-centroid grid inside a ring
  of 68 dummies on vdd. Each 8I cell is four point-symmetric pairs, the 4I cell one unit a quadrant, the
  2I cell a diagonal pair, the 1I cell and the spare at the centre; a swap search evens out each MSB
  cell's x^2, y^2 and xy moments.
- Each cell's drains run down metal 2 tracks to a channel of 35 buses, one a cell, and on to its cascode.
- The cascodes and switch pairs sit in one row against the o edge, one 5.4 um slot a cell in cell order.
  Each o pin is the end of its switch drain strip on the bottom edge.
- The sp and sn lines run on metal 4 over a metal 3 shield on vss to pins on the top edge, with a vss line
  on metal 4 between every two of them.
- The switch source nodes of cells 0, 15 and 30 are labelled (`xc0/s` and so on), so that the settling
  bench reads them on the extracted netlist (as `xc0_s`).
- The whole-circuit benches simulate Magic's netlist less the ring's shorted dummies (section
  Simulation time); signoff/lierz_array.toml checks and simulates it whole.

| pin | edge | layer | position |
|---|---|---|---|
| o1_j, o2_j | bottom | metal 1 | x = 32.57 + 5.4 j and 33.83 + 5.4 j um |
| sp_j, sn_j | top | metal 4 | x = 31.85 + 5.4 j and 34.55 + 5.4 j um |
| vdd | left and right | metal 2 | bars at y = 70.3 um |
| vbp, vbc, vss | left | metal 2, metal 2, metal 3 | y = 50.5, 34.7 and 64.1 um |

The extraction carries no resistance. By hand, the p+ source contacts and the vdd rails drop about 2% of
the unit current, which the bias generator's replica does not see: the drawn array should give about 2%
less full scale than the benches show, well inside the full-scale limit.

![drawn array](doc/lierz_array.png)

## The logic's flow

`flow/run.sh` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) on the
synthesised netlist `build/logic/lierz_logic.v`, with `flow/config.mk` and the SDC `flow/lierz_logic.sdc`,
into `build/flow/` (`make flow-png`, which also draws the picture below) or into the flow bench's run
folder (`make flow`). It times the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with 5% early
and late derates, repairs hold with a 50 ps margin, and runs on two threads. The die is 92.0 by 92.0 um at
40% core utilisation.

The SDC times the logic from ckl at its clk port, against two virtual clocks: the clk pin, 177 to 273 ps
ahead of ckl, and ck at the latches, 65 to 125 ps ahead of ckl (the clocks bench, run D). One file serves
both corners, so each offset is the range from ff_cold's figure to the slow corners', and each check takes
its worse end. d is launched on the clk pin's falling edge. b must settle the latch's setup plus the
4.7 ps ck/ckb skew before ck rises, and hold until 150 ps after ck falls; r is the mirror on the other
edges. The latch's setup and hold are the bounds that the latch bench's rows hold at every corner (setup
50 ps, hold 0 ps; the bench's worst are 46.6 and -53.8 ps), so the window's 150 ps binds the hold. mode and rst_n are asynchronous and keep a 2 ns bound.

The flow bench (`benches/flow.py`, a command bench with no corners) runs the flow script in its run folder
and reads the flow's own reports: the final timing report (the flow's worst setup slack and worst hold
path, and each corner's sections that `flow/final_corners.tcl` adds to it), the detailed router's
violation report and count, and the antenna check after the router's repairs. `violations` is the
router's violations plus the nets that break the antenna rule; `worst_slack_ns` is the worst setup or
hold slack at either corner. A section that is missing or unread fails the bench. `make flow-test`
checks the parser on typed-in report excerpts.

Run of the flow bench on the RTL of commit 6073db9 (`signoff sim signoff/lierz.toml flow`, 2026-12-23,
11:45 to 11:47 UTC, 164 s of CPU time on two threads, 2.2 minutes of wall time):

| figure | slow | fast |
|---|---|---|
| worst setup slack, ns | 0.010 | 1.117 |
| worst hold slack, ns | 0.629 | 0.195 |
| d's setup at the clk pin, ns (worst of both) | 1.239 | |
| d's hold at the clk pin, ns (worst of both) | 0.574 | |
| routing violations, antenna nets, antenna pins | 0, 0, 0 | |
| cells (fill and tap cells left out), design area | 444, 5016 um^2 (65%) | |

d must therefore be stable from 1.239 ns before to 0.574 ns after the clk pin's rising edge. The
benches launch d on the falling edge, 2 ns before the rising one, which leaves 0.76 ns of that side
unused at the slow corner. The decoder sits ahead of d_q, in the half period that d has from the
falling edge, so that the half-period path from d_q into B is a plain copy; the worst setup path is now
B's register into b[19] at the latch, met by 10 ps at the slow corner: the clock tree puts B's
falling-edge registers 0.87 ns after ckl there, and ck reaches the latches 65 to 125 ps ahead of ckl.
Before the synchronous reset the flow gave -0.481 ns (run on commit 7a57fbb), and with it but the
decoder behind d_q -0.025 ns (failure notes, section The logic's flow).

![routed logic](doc/lierz_logic_routed.png)

## The model

`rtl/lierz_model.sv` is the real-number model, written as its equations. Static part: the 35 cell
currents steered to outp or outn by the code in the data phase and by the LFSR groups in DRRZ's zero
phase, into the 25 ohm loads. Dynamic part: each latch takes its input at its clock edge and moves its
cell after a delay that depends on the edge, the direction and the value that the input had at the
latch's previous edge of the same kind (the charge held in its clocked stacks), shifted with the number
of MSB cells switching at that edge, plus the cell's own skew; the hand-over is a logistic edge of the
cell's own width, with the charge that each side gains or loses on it; and each output node is
C dV/dt = I - G (V - v_rest) - g_node V, with every cell's pin admittance at 60.55 MHz as it is steered.

The `model` command bench (`benches/model.py`) takes every parameter from block runs of the same corner
and mismatch sample, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: an operating point and AC runs of
bias and array with every o pin at mid-swing (the 35 currents and the pins' admittances), and a
transient of the top level without its logic, its outputs held at mid-swing, whose cells switch in a
fixed pattern of twelve half periods (`benches/switching.py`: one cell alone, all 31 together, then a
pattern in which each kind of event occurs at least ten times at each edge). A least-squares fit gives
the delays, skews and count shifts; its residual prints as `switching_fit_ps`. The model then plays all
256 codes (endpoint INL and DNL, the unit's sigma(I)/I) and the tone of the sfdr case in DRRZ and in NRZ
(tests/cases/sfdr.txt and sfdr_nrz.txt), each record averaged over 1/32 of a period as the sfdr post
does, and prints SFDR in both modes, `drrz_gain_db` (SFDR in DRRZ less SFDR in NRZ) and the largest spur
that it adds to the tone's ideal pattern in each mode. `make model-test` checks the parts against hand
calculations.

The tone's own codes allow about 61 dBc, so SFDR and drrz_gain read the pattern, not the circuit (design
review D4); what the circuit adds shows in the added spur, held by the project rows added_spur_model
and added_spur_model_nrz (no mismatch, tt) and, against the transistors, agreement_added_spur. The
`agreement` command bench runs the sfdr deck on transistors (extracted array) and the model from its
own block runs side by side at tt, and prints both SFDRs, both added spurs and their differences.

`make sweep` keeps the records too long for CI: the model's linearity over 60 samples and tones of 1 to
63 cycles in 128 samples in both modes, written to the model records (`doc/model_records.md`) with their
plots.

## Corners closed

`make crossings` runs each block's shortest bench once, outside CI, at the crossings that the ranges
allow, and writes its table into `build/crossings/results.md`. Run C: 2026-12-23, 03:47 to 04:09 UTC, on
commit c223cb0 (the design of run D but for the simulation-time changes of the benches), extracted array,
62 minutes of runs.

| figure (limit) | ff 1.71 V 85 C, R high | ff 1.71 V 85 C, R low | ss 1.89 V 0 C, R low | sf 1.8 V 27 C | fs 1.8 V 27 C |
|---|---|---|---|---|---|
| phase margin, deg (>= 60) | 75.8 | 78.9 | 76.7 | | |
| start-up, us (<= 2) | 0.63 | 0.57 | 0.53 | | |
| MSB cell output impedance, kohm (>= 100) | 165.6 | 153.2 | 189.3 | | |
| MSB cell output capacitance, fF (<= 15, held at tt, ss_hot, ff_cold) | 15.8 | 17.1 | 13.9 | | |
| full scale, V (0.45 to 0.55) | 0.4989 | 0.4988 | 0.4962 | | |
| settling, ns (<= 1.2) | 0.882 | 0.736 | 0.711 | 0.782 | 0.774 |
| switch source excursion, mV (<= 50) | 28.0 | 23.9 | 14.9 | 14.8 | 33.4 |
| vbp and vbc movement, mV (<= 0.2) | 0.133 | 0.155 | 0.110 | 0.125 | 0.128 |
| ck/ckb skew, ps (<= 10) | 5.34 | 5.34 | 2.56 | 2.50 | 5.66 |
| ck duty, % (48 to 52) | 49.97 | 49.97 | 50.10 | 50.15 | 49.95 |

Every row holds at every crossing. The output capacitance, which has no row in signoff/lierz.toml, exceeds
its 15 fF budget at the fast hot crossings (15.8 and 17.1 fF); Z_o stays above its limit there, and the
case stands in the pending list.

## Simulation time

Every simulation uses KLU (`[spice] options`). Step control: ngspice drops trtol to 1 wherever XSPICE
parts are, and `.option xtrtol` sets it back. It is taken in a deck only where every figure of that deck
holds within a stated tolerance (SFDR 0.2 dB, the added spur 1 dB, the fundamental and full scale 0.1%,
the function error 0.01 LSB and the window ends 10 ps, settling 10 ps, the excursion 2 mV, the bias step
10%, power 0.1%). CPU time of each run, one at a time through `signoff sim`:

| deck, corner | figures, xtrtol 1 | figures, xtrtol 2 | CPU s, 1 / 2 | taken |
|---|---|---|---|---|
| sfdr, tt | 61.003 dBc, added -75.02 dBc, fundamental 121.10 mV | 61.054, -74.53, 121.12 (xtrtol 3: 60.547) | 1031 / 862 (3: 796) | 2 |
| function, tt | 0.0179 LSB, window 175.9 to 1316.7 ps | 0.0178, 177.0 to 1322.5 | 712 / 602 | 2 |
| fullscale, tt | 0.49722 V | 0.49722 | 111 / 84 | 2 |
| power, tt | 22.700 mW | 22.698 | 936 / 755 | 2 |
| settling, tt | 0.7730 ns, 19.87 mV, bias step 0.1149 mV | 0.7709, 20.34, 0.1142 | 360 / 294 | no |
| settling, ff_cold | 0.6470 ns, 23.95 mV, 0.1356 mV | 0.6446, 25.50, 0.1178 | 383 / 303 | no |

All on the extracted array with its dummies; the xtrtol 1 settling figures and CPU times are run B's
(`.ci/run` of commit fea005d, under CI's load, so that they overstate the saving), the others from
single runs. The bias step also shows how far the default tolerances
resolve it: with reltol 1e-4 (xtrtol 1, 50% more CPU time) the settling deck gives 0.7779 ns, 19.04 mV
and 0.1295 mV at tt, 0.6511 ns, 22.94 mV and 0.1473 mV at ff_cold, and 0.8038 ns, 29.39 mV and
0.1944 mV at ss_cold_rlow (run B there: 0.7988 ns, 27.74 mV, 0.1868 mV). The default reltol reads the
bias step 4 to 11% low and xtrtol 2 doubles that, so the settling deck keeps xtrtol 1; at ss_cold_rlow
the bias-step row holds by 3% at the tighter tolerance, not the 7% that CI shows.

The array's extracted netlist is simulated without the dummy ring: its 68 devices have all four terminals
on vdd, carry nothing, and cost 12% of the CPU time of a whole-circuit run (fullscale at tt, 96 against
109 s, the same 0.497223 V). `make extracted` writes it from signoff's own extraction
(`layout/lean_netlist.py`), and signoff/lierz.toml takes it through its `extracted` key; the array's
own configuration keeps Magic's netlist whole.

The runs were shortened where the record carries no information, never the record or a case's coverage:
the settling case holds 0 for 6 cycles before its first step instead of 27 (the bias starts at rest from
the operating point; the output's level in that hold moved 0.015 LSB from its 7th to its 29th cycle at tt,
and the held level only sets the LSB there); the sfdr record starts 8 cycles after the tone's first data
phase instead of 11; full scale reads each level in the fourth cycle of its hold instead of the eighth
(0.49722 against 0.49723 V at tt); the function run ends with the first half period at 127 after its case
(the cycles after it repeat 127). The function bench runs its two window ends as two one-DAC decks side by
side instead of one deck with two DACs: 5.6 instead of 9.2 minutes of wall time at tt, at about the same
CPU time. The clocks deck now prints its own CPU time, on one thread (run B counted its wall time under
load, 1.3 to 1.5 minutes a corner).

Run D's CPU time, from each run's log (`benches/run_times.py`, which `make test` prints), in core-minutes,
with the decks over the architecture's CI-time budget (section Budgets):

lierz, CPU minutes (wall minutes) of each run; * marks wall time standing in for CPU time:

| bench | ff_cold | ss_cold | ss_cold_rlow | ss_hot | tt | tt_samples | all corners |
|---|---|---|---|---|---|---|---|
| clocks | 0.7 (1.0) | 0.7 (1.1) | 0.6 (0.7) | 0.6 (0.9) | 0.7 (1.0) |  | 3.1 |
| fullscale | 1.6 (1.6) | 1.4 (1.4) | 1.4 (1.4) | 1.4 (1.4) | 1.4 (1.4) |  | 7.3 |
| function | 8.1 (5.7) | 8.1 (6.1) | 7.8 (5.6) | 7.7 (6.1) | 8.6 (6.4) |  | 40.4 |
| logic |  |  |  |  | 0.0* (0.0) |  | 0.0 |
| model |  |  |  |  |  | 0.8 (0.0) | 0.8 |
| power |  |  |  |  | 11.6 (10.6) |  | 11.6 |
| settling | 5.1 (5.6) | 5.4 (5.5) | 4.9 (5.6) | 5.3 (5.3) | 5.3 (5.3) |  | 26.0 |
| sfdr | 14.6 (15.8) | 14.3 (15.3) | 14.2 (15.0) | 13.4 (14.0) | 14.1 (15.1) |  | 70.7 |
| stability | 0.0 (0.0) | 0.0 (0.0) | 0.0 (0.0) | 0.0 (0.1) | 0.0 (0.1) |  | 0.1 |
| startup | 0.2 (0.4) | 0.2 (0.4) | 0.2 (0.3) | 0.2 (0.4) | 0.2 (0.3) |  | 1.1 |
| zout |  |  |  | 0.1 (0.1) |  |  | 0.1 |

lierz_array, CPU minutes (wall minutes) of each run; * marks wall time standing in for CPU time:

| bench | ff_cold | ss_hot | tt | all corners |
|---|---|---|---|---|
| zout | 0.2 (0.2) | 0.1 (0.1) | 0.1 (0.1) | 0.3 |

- CPU time of the runs, added up: 162 core-minutes (budget 200)
- longest single run: 15.8 minutes of wall time
- decks over their CPU budget (sfdr 15 minutes a corner, a model sample 1, any other deck 5): lierz power/tt/logic.log 8.0; lierz settling/ff_cold/run.log 5.1; lierz settling/ss_cold/run.log 5.4; lierz settling/ss_hot/run.log 5.3; lierz settling/tt/run.log 5.3
- everything that `make test` ran (the shell's own count): 162.4 minutes user and 1.7 system; 22 minutes of wall time on 8 cores

## Using it

Tools the project needs, on PATH: ngspice 45 (with d_cosim and Icarus's libvvp), Icarus Verilog 13, Yosys
(read_slang built in), Magic and Netgen (signoff's LVS and extraction), OpenROAD with OpenROAD-flow-scripts
at `$FLOW_HOME` and KLayout (the logic's flow), Python 3 with NumPy, Matplotlib and the klayout module, GNU
make, the SKY130 kit under `$PDK_ROOT` (sky130A), and **`signoff`**, the project's
sign-off command. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off; `SIGNOFF OPEN`
means that every item that failed stands in `signoff/pending` with its reason, and `SIGNOFF FAIL` means
that something failed that is not on that list.

| command | what it does |
|---|---|
| `make` | synthesises the logic, builds the co-simulation programs, draws the array into `build/gds/` and writes the benches' netlist of it into `build/extracted/` (`make extracted`) |
| `make test` | the tests: the model, spectrum and flow parser tests, `signoff run` on every configuration in `signoff/`, the run times, `signoff/pending`; fails when sign-off fails |
| `make sfdr` | the main job: the tone at tt through the whole circuit and its logic; prints SFDR and the added spur and draws `doc/spectrum_tt.png` (11 minutes of wall time from a fresh clone, the build included, measured on an idle machine on 2026-12-23) |
| `make layout`, `make layout-png` | the array's GDS, and its picture in `doc/` |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI (about 20 minutes on 8 cores) |
| `make flow`, `make flow-png` | the logic's stock OpenROAD flow bench alone (about 2 minutes); the flow into `build/flow/` and the routed picture in `doc/` |
| `make logic-bench`, `make model-test`, `make spectrum-test`, `make flow-test` | the logic's Icarus bench, the model bench's tests, the spectrum script's tests, the flow report parser's tests |

CI (`.ci/run`) installs what it uses, builds from source and runs `make test`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the blocks, one a file: `lierz_bias`, `lierz_cell` (the 8I, 4I, 2I and 1I cells), `lierz_array`, `lierz_latch`, `lierz_clkbuf`, `lierz_load`, and the top level `lierz_dac` with the wire loads outside the array |
| `rtl/` | `lierz_logic.sv`, the logic; `lierz_model.sv`, the real-number model |
| `flow/` | `run.sh`, the logic's stock OpenROAD flow; its `config.mk`, the SDC `lierz_logic.sdc`, and `final_corners.tcl`, each corner's slack in the final report |
| `layout/` | `lierz_array.py`, the array's drawing; `picture.py`, the pictures of the drawn array and the routed logic; `lean_netlist.py`, the benches' netlist of it without the shorted dummies |
| `benches/` | the ngspice decks and their scripts, the co-simulation include `logic.inc` with its case player, the logic's reference model `lierz_ref.py` and Icarus bench, the model bench, the flow bench, the crossings |
| `signoff/` | `lierz.toml` (blocks, benches, project rows and corner, planted faults), `lierz_array.toml` (the drawn array), the locked limits, and `pending` |
| `tests/` | `cases/` (the tone and the benches' cases, with their generators), `faults/` (planted faults), the model, spectrum and flow parser tests |
| `doc/` | `failures.md` (design failures, causes, fixes), `design_review.rst` (every review finding and what covers it), the spectrum and the pictures of the array and the routed logic |

## Status

What stands open is in `signoff/pending`, which `make test` prints; none of it fails a row: the output
capacitance at the fast hot crossings; the CI-time budget (run E: 370 core-minutes and 56 minutes of wall
time on this machine); start-up at ss_hot (1.06 us against the plan's 1 us; the row's limit is 2 us) and
the static switch source node at ss_cold (0.97 V against 0.9 V), two of the plan's budgets; the model's
agreement with the transistors in NRZ (13 dB apart at the folded third harmonic), which no row holds yet;
and the stretch row drrz_gain. The bias-step row holds with little margin: 0.188 mV at ss_cold_rlow in run
E against 0.2 mV, and the window's late end by 3.8 ps there.

Planted faults (`tests/faults/`, each a patch that signoff applies to a copy): the bias generator's start
branch tied to vss, caught by the start-up row; the thermometer decoder off by one, caught by the logic
bench; the latch's x multiplexer with its clocked devices at the rails, caught by the model's NRZ added
spur (-55.1 dBc against -61, model bench at tt on a patched copy); one unit's drain on its neighbour's
track in the drawing, caught by LVS.
