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

Run F is `.ci/run` on a clean clone of commit ab0478d with an empty HOME (2026-12-24, 02:19 to 03:14 UTC),
the first with the drivers row drawn: SIGNOFF PASS for lierz_array and lierz_drivers, SIGNOFF FAIL for
lierz: the power bench's logic deck still instantiates the old clock buffer and gave no value, the latch's
setup reads 55.3 and 74.8 ps at ss_hot on the extracted row (limit 50), the model's added spur is 4.85 dB
from the transistors' at tt (limit 3), and the model's skew row misses under mismatch; all four stand in
`signoff/pending` with their figures. Every other row held, the three planted faults of lierz were caught,
and the runs took 300 core-minutes and 53 minutes of wall time on 8 cores. The figures below are still run
E's, before the row was drawn, and so are the datasheet's but for the rows that run F missed, which it
gives as missed with run F's figures, and the power row, which reads as not measured on this design.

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

The extraction carries no resistance. An RC extraction of the drawn array gave 36.5 uA a unit against
39.0 uA with capacitance only (-6.4%, design review E3), not the 2% once estimated by hand; the bias
generator's replica does not see that drop, so full scale on silicon would sit about 6% under the
benches' figures (about 0.463 V at the worst corner against the 0.45 V limit). Drawing the replica on the
array's source rail is the third stage's (pending rc_source_drop).

![drawn array](doc/lierz_array.png)

## The drawn drivers row

`layout/lierz_drivers.py` draws lierz_drivers, the clock buffer and the 35 MUX latches as one leaf
(`make layout` writes `build/gds/lierz_drivers.gds`, `make layout-png` the picture below). It is 250 um
by 113.65 um and abuts the array's top edge: slot j, x = 30.5 + 5.4 j to 35.9 + 5.4 j um, holds latch j,
and its sp and sn pins (metal 4, bottom edge) sit straight above the array's, so that every gate net is
the same short stub.

- Each latch is 14 rows of fingers drawn with the schematic's finger counts (at most 4.5 um a finger),
  series stacks with their inner nodes joined across rows; a metal 2 vss line at every slot edge keeps
  each slot's x line off its neighbour's y line (without it slot 0 crossed 8.8 ps early).
- The clock buffer sits above the slots at the row's centre. ck and ckb leave it by two matched metal 4
  drops (x = 124.3 and 125.7 um) onto two metal 3 spines, 0.6 um wide, 1.6 um apart between vss lines,
  running x = 30.2 to 219.8 um; each latch taps both through metal 2. The nets are labelled `ck`, `ckb`
  and `ckl`, which the clocks, latch and function benches read (`xdac.xdrv.ck`).
- vdd and vss run on metal 3 rails along every terminal channel, joined by metal 4 straps in every slot,
  with metal 3 planes over the buffer; the pins are the buffer band's rails at the row's centre.
- The LSB slots carry gate padding (lvt PMOS, L = 0.35 um, on vdd) so that their gate nets cross with the
  MSB cells': 1.7 ps from them at tt (schematic drivers).
- b and r pins (metal 2) on the top edge above their slots; clk at x = 122.30 um and ckl at 127.70 um.

| pin | edge | layer | position |
|---|---|---|---|
| sp_j, sn_j | bottom | metal 4 | x = 31.85 + 5.4 j and 34.55 + 5.4 j um |
| b_j, r_j | top | metal 2 | x = 31.85 + 5.4 j and 34.55 + 5.4 j um |
| clk, ckl | top | metal 2 | x = 122.30 and 127.70 um |
| vdd, vss | centre | metal 3 | the buffer band's rails |

The latch's timing devices and the clock buffer were sized for cell-to-cell skew under mismatch (design
review E4): the landed latch gave 7.1 to 12.3 ps of MSB skew over 60 samples; the clocked and data PMOS
are now 18 um, the stack NMOS 4 um, the turn-on NMOS 8 um at L = 0.2 um, the NOR PMOS 32 um, the clock
buffer four times wider and its logic-clock chain four times. The model bench's row model_skew holds the
skew to 5 ps in each of its 30 samples. signoff/lierz_drivers.toml checks the drawn row alone: DRC, LVS
and the row msb_skew, the 31 MSB cells' crossing spread at one clock edge with every cell switching, on
the extracted row with the extracted array as its load, at tt, ss_hot and ff_cold (0.32 to 0.48 ps;
capacitance only). Its planted fault swaps ck and ckb at slot 20 in the drawing; LVS catches it.

The whole-circuit benches simulate the row's extracted netlist with its 3,439 drawn fingers merged back
into the schematic's 1,008 devices (`layout/lean_netlist.py --fingers`, signoff/lierz.toml's `extracted`
key), as the array's 466 fingers become its 140 devices.

Wire resistance, which the capacitance-only extraction leaves out, from an RC extraction of the row alone
(`make drivers-rc`, the skew deck at tt, 27 minutes of CPU time; run on the row before its turn-on NMOS went
from 8 to 10.8 um): ck reaches the latch gates 28.4 ps after the buffer's output at slot 17, 29.6 and
31.5 ps at slots 0 and 34, so the spine adds about 3 ps from the centre out; the MSB crossings spread
4.9 ps on the falling edge and 21.75 ps on the rising one, where one slot crosses about 17 ps late
because the tool lumps a 124 fF piece of the clock net's wiring on one finger's gate (pending
rc_capacitance_pieces); without it the spread is about 4.5 ps. Both stand in the pending list
(drivers_rc_skew).

![drawn drivers row](doc/lierz_drivers.png)

## The logic's flow

`flow/run.sh` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) on the
synthesised netlist `build/logic/lierz_logic.v`, with `flow/config.mk` and the SDC `flow/lierz_logic.sdc`,
into `build/flow/` (`make flow-png`, which also draws the picture below) or into the flow bench's run
folder (`make flow`). It times the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with 5% early
and late derates, repairs hold with a 50 ps margin, and runs on two threads.

The SDC times the logic from ckl at its clk port, against two virtual clocks: the clk pin, 161 to 249 ps
ahead of ckl, and ck at the latches, 21 to 69 ps ahead of ckl (the clocks bench on the extracted drivers
row and array, 2026-12-24). One file serves
both corners, so each offset is the range from ff_cold's figure to the slow corners', and each check takes
its worse end. d is launched on the clk pin's falling edge. b must settle the latch's setup plus the
5.66 ps ck/ckb skew before ck rises, and hold until 150 ps after ck falls; r is the mirror on the other
edges. The latch's setup and hold are the bounds that the latch bench's rows hold at every corner (setup
50 ps, hold 0 ps; the bench's worst are 46.6 and -53.8 ps), so the window's 150 ps binds the hold. mode and rst_n are asynchronous and keep a 2 ns bound.

The flow bench (`benches/flow.py`, a command bench with no corners) runs the flow script in its run folder
and reads the flow's own reports: the final timing report (the flow's worst setup slack and worst hold
path, and each corner's sections that `flow/final_corners.tcl` adds to it), the detailed router's
violation report and count, and the antenna check after the router's repairs. `violations` is the
router's violations plus the nets that break the antenna rule; `worst_slack_ns` is the worst setup or
hold slack at either corner. A section that is missing or unread fails the bench. `make flow-test`
checks the parser on typed-in report excerpts.

The die is as wide as the drivers row, 250 by 38.08 um (core 2.76 to 247.24 by 2.72 to 35.36 um, 12
rows), with b[j] and r[j] on metal 2 at its bottom edge straight above slot j's pins, 2 um from the
row's top edge (`flow/pins.tcl` moves each pin from the track grid back onto its slot), and clk above the
row's ckl pin. The SDC's per-port load, 53.9 fF, is that floor plan's: the 2 um gap wire (0.17 fF, the
top level's 1.8 ohm and 0.2 fF), the row's b/r wiring (19.5 fF at most, extracted) and one latch's input
gates (34.2 fF at ff_cold). The clock tree has a buf_16 root and buf_8 leaves: with a buf_8 root the
slow corner missed by 36 ps under that load.

Flow bench on the current RTL and SDC (`signoff sim signoff/lierz.toml flow`, 2026-12-24, 2 minutes of
wall time, 170 s of CPU time on two threads): worst setup slack +0.091 ns at the slow corner (b[14]:
clock tree 0.75 ns, clock to Q 0.74 ns, output buffer 0.29 ns) and +1.184 ns at the fast one; hold
+0.647 and +0.203 ns; no routing violation or antenna; 442 cells, 5057 um^2 (63%). d must be stable from
1.809 ns before to 0.415 ns after the clk pin's rising edge.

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
| `make` | synthesises the logic, builds the co-simulation programs, draws the array and the drivers row into `build/gds/` and writes the benches' netlists of them into `build/extracted/` (`make extracted`) |
| `make test` | the tests: the model, spectrum and flow parser tests, `signoff run` on every configuration in `signoff/`, the run times, `signoff/pending`; fails when sign-off fails |
| `make sfdr` | the main job: the tone at tt through the whole circuit and its logic; prints SFDR and the added spur and draws `doc/spectrum_tt.png` (11 minutes of wall time from a fresh clone, the build included, measured on an idle machine on 2026-12-23) |
| `make layout`, `make layout-png` | the array's and the drivers row's GDS, and their pictures in `doc/` |
| `make drivers-rc` | the drivers row's skew deck on an RC extraction of the row alone, at tt, outside CI (about 27 minutes of CPU time) |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI (about 20 minutes on 8 cores) |
| `make flow`, `make flow-png` | the logic's stock OpenROAD flow bench alone (about 2 minutes); the flow into `build/flow/` and the routed picture in `doc/` |
| `make logic-bench`, `make model-test`, `make spectrum-test`, `make flow-test` | the logic's Icarus bench, the model bench's tests, the spectrum script's tests, the flow report parser's tests |

CI (`.ci/run`) installs what it uses, builds from source and runs `make test`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the blocks, one a file: `lierz_bias`, `lierz_cell` (the 8I, 4I, 2I and 1I cells), `lierz_array`, `lierz_latch`, `lierz_clkbuf`, `lierz_drivers` (the clock buffer and the 35 latches, drawn as one leaf), `lierz_load`, and the top level `lierz_dac` with the wire loads outside the drawn blocks and the output buses as chains of per-slot segments |
| `rtl/` | `lierz_logic.sv`, the logic; `lierz_model.sv`, the real-number model |
| `flow/` | `run.sh`, the logic's stock OpenROAD flow; its `config.mk`, the SDC `lierz_logic.sdc`, and `final_corners.tcl`, each corner's slack in the final report |
| `layout/` | `lierz_array.py` and `lierz_drivers.py`, the drawings; `picture.py`, the pictures of the drawn blocks and the routed logic; `lean_netlist.py`, the benches' netlists of them, without the array's shorted dummies and with the drawn fingers merged |
| `benches/` | the ngspice decks and their scripts, the co-simulation include `logic.inc` with its case player, the logic's reference model `lierz_ref.py` and Icarus bench, the model bench, the flow bench, the crossings |
| `signoff/` | `lierz.toml` (blocks, benches, project rows and corner, planted faults), `lierz_array.toml` (the drawn array), `lierz_drivers.toml` (the drawn drivers row), the locked limits, and `pending` |
| `tests/` | `cases/` (the tone and the benches' cases, with their generators), `faults/` (planted faults), the model, spectrum and flow parser tests |
| `doc/` | `failures.md` (design failures, causes, fixes), `design_review.rst` (every review finding and what covers it), the spectrum and the pictures of the array and the routed logic |

## Status

The drivers row is drawn and put back into every bench (issue: the drivers row drawn). What stands open
is in `signoff/pending`, which `make test` prints. New with the drawn row: the model's MSB skew under
mismatch misses its 5 ps row on the extracted row (3.46 to 6.34 ps over 30 samples, met on the schematic
row); the row's skew with wire resistance (drivers-rc) and the tool's lumping of RC capacitance; the
array's RC source drop (design review E3), which the replica does not see; the crossings not rerun. Still
open from before: the output capacitance at the fast hot crossings; the CI-time budget; start-up at
ss_hot and the static switch source node at ss_cold, two of the plan's budgets; the model's agreement
with the transistors in NRZ; and the stretch row drrz_gain.

Planted faults (`tests/faults/`, each a patch that signoff applies to a copy): the bias generator's start
branch tied to vss, caught by the start-up row; the thermometer decoder off by one, caught by the logic
bench; the latch's x multiplexer with its clocked devices at the rails, one slip made in both the
drivers row's drawing and the latch's schematic, built by `make layout extracted`, caught by the model's NRZ
added spur (-58.1 dBc against -61 and -66.9 without it, model bench at tt on a patched copy, 8 um turn-on
NMOS); one unit's drain on its neighbour's
track in the drawing, caught by LVS; ck and ckb swapped at one slot of the drivers row, caught by LVS.
