# Lierz datasheet

<!-- doc/datasheet.py wrote this file from doc/datasheet.in.md and run E's sign-off folders. The rows of run F
and the power row's status were then written in from signoff/pending, because run F's folders were not kept.
The next run on the landed design replaces the whole file: edit the template and the generator, not this file. -->

Every figure here but those of the rows whose run reads F comes from run E, `.ci/run` on a clean clone of
commit 1312472 with an empty HOME (2026-12-23, 14:42 to 15:41 UTC; SIGNOFF PASS for lierz and lierz_array),
through signoff's `spec/table.md` and `spec/values.csv` and the figures that the clocks and flow benches
printed in the same run; `doc/datasheet.py` wrote the tables. Run E's circuit predates the landed design, in
which the clock buffer is four times wider, the latches are resized for cell-to-cell skew under mismatch and
the drivers row is drawn. Run F, `.ci/run` on a clean clone of commit ab0478d with an empty HOME (2026-12-24,
02:19 to 03:14 UTC; SIGNOFF FAIL for lierz, SIGNOFF PASS for lierz_array and lierz_drivers), is the first on
the landed design. It missed the rows latch_setup_b, latch_setup_r, agreement_added_spur and the new row
model_skew, which read below as missed with run F's figures as the pending list gives them. Its power bench
gave no value, so the power row reads as not measured on this design. Every other row held its limit in run
F, and its figure here is still run E's.

## Design

Lierz is an 8-bit current-steering DAC for 250 MS/s on SKY130 (sky130A), built for the excitation source of a
wearable high-frequency ultrasound patch. It runs from one 1.8 V supply (1.71 to 1.89 V) from 0 to 85 C and
drives two on-chip 25 ohm loads with 0.5 Vpp differential full scale (10 mA).

Each clock period holds a data phase (clk high) and a zero phase (clk low). In the data phase the output shows
the code: V(outp) − V(outn) = (D − 127) · 2 · I · R_L, one LSB being 1.95 mV. In the zero phase the 32 cell
groups take random states from a 16-bit LFSR and its complement, so that half the current goes to each side and
the output is exactly zero, while every cell still switches at a rate that does not follow the input (digital
random return-to-zero, DRRZ, after Tseng, Wu and Chu, "A CMOS 8-Bit 1.6-GS/s DAC With Digital Random
Return-to-Zero", IEEE Transactions on Circuits and Systems II, 2011). With mode low the DAC runs as a plain NRZ
converter and holds each code for the whole period.

The current path is 31 thermometer-coded MSB cells of 8I, binary LSB cells of 1I, 2I and 4I, and a spare 1I
that is always on the positive side in the data phase. I = 39 µA is set by one opamp loop from vref across a
resistor made of the load resistors' own poly segment, so full scale tracks the load. Each cell is a PMOS
source, a PMOS cascode and a PMOS switch pair; the 256 unit sources are drawn in a common-centroid grid with a
dummy ring. Each switch pair is driven by a MUX latch, transparent to b while ck is high and to r while ck is
low, whose output inverters lower the crossing point so that one switch is always on. The clock buffer drives
the 35 latches in two stages and gives the logic its own clock, ckl.

The logic (input register, 5-to-31 decoder, LFSR and the B and R registers) is synthesisable SystemVerilog on
sky130_fd_sc_hd, routed by the kit's stock OpenROAD flow. A real-number model (`rtl/lierz_model.sv`) takes its
cell currents, output admittances, switching errors and skew from block simulations at the same corner and
mismatch sample; the records too long for a transistor run come from it.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply (1.71 to 1.89 V) and ground, for the analog blocks and the logic |
| vref | input | 1.0 V reference; sets I = vref / (2 R_set); draws no DC current |
| clk | input | sample clock, 250 MHz; high is the data phase |
| d[7:0] | input | sample code, offset binary (127 and 128 straddle zero) |
| mode | input | 1: DRRZ, 0: NRZ; synchronised, takes effect at a sample boundary |
| rst_n | input | reset, low active: asserts asynchronously, releases on the second rising clk edge |
| outp, outn | output | differential output across the on-chip 25 ohm loads to vss, 2 pF each off chip |

## Timing

| parameter | value |
|---|---|
| sample rate | 250 MS/s (T = 4 ns); clk's duty cycle sets the data phase, ck at the latches 48 to 52% high |
| latency | one cycle, from the rising edge that registers d to the data phase that shows it |
| d launched | on the falling edge of clk, as every bench does |
| d setup to the rising clk pin edge (flow, slow corner) | 1.24 ns |
| d hold after the rising clk pin edge (flow, fast corner) | 0.574 ns |
| clk pin to ckl (clocks bench) | 216 (tt), 270 (ss_hot), 273 (ss_cold), 273 (ss_cold_rlow), 177 (ff_cold) ps |
| ckl to ck at the latches (clocks bench) | -90.8 to -83.0 (tt), -120 to -111 (ss_hot), -125 to -109 (ss_cold), -125 to -109 (ss_cold_rlow), -71.6 to -65.1 (ff_cold) ps |
| after reset | b at code 127, r a zero-sum pattern, the LFSR at its seed; the output is zero |

## Performance

Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.71 V, 0 C,
high), ff_cold (ff, 1.89 V, 0 C, low) and the project's ss_cold_rlow (ss, 1.71 V, 0 C, low). Mismatch rows run
30 fixed-seed samples at tt. "Worst" is the worst corner or sample and "range" the spread over them. Rows of
kind "locked" are the specification's, "project" rows hold the design's own budgets, and "stretch" rows are
printed and gate nothing. The transistor benches simulate the array's extracted netlist (capacitance only) with
the other blocks as hand-written schematics carrying junction areas and estimated wire loads; signoff's own
status column calls this "schematic", because not every block is drawn.

The tone's own 8-bit codes allow about 61 dBc, so the SFDR rows read the pattern, not the circuit. What the
circuit or the model adds to the ideal pattern is the added spur (the agreement and model benches print it),
and that is where the gain of DRRZ over NRZ shows.

| row | kind | limit | worst | where | range | source | run | status |
|---|---|---|---|---|---|---|---|---|
| sfdr: SFDR, 60.55 MHz tone | locked | at least 48 dBc | 60.81 | ss_cold_rlow | 60.81 to 61.17 | transistors: extracted array, schematic blocks | E | met |
| zout: MSB cell output impedance at 60.55 MHz, switch on, output at mid-swing, extracted array | locked | at least 100 kohm | 183.2 | ss_hot |  | transistors: extracted array, schematic blocks | E | met |
| inl: INL | locked | at most 0.5 LSB | 0.2155 | tt sample 28 | 0.07164 to 0.2155 | model, from block runs on the extracted array | E | met |
| dnl: DNL, untrimmed, model with the cell currents of each mismatch sample | locked | at most 0.3 LSB | 0.1184 | tt sample 6 | 0.04538 to 0.1184 | model, from block runs on the extracted array | E | met |
| fullscale: differential full scale, code 255 less code 0, settled data phase, transistors | locked | at least 0.45, at most 0.55 V | 0.4949 | ss_cold_rlow | 0.4949 to 0.4976 | transistors: extracted array, schematic blocks | E | met |
| settling: full MSB step | locked | at most 1.2 ns | 0.9419 | ss_hot | 0.6467 to 0.9419 | transistors: extracted array, schematic blocks | E | met |
| power: supply power at 250 MS/s, DRRZ on, 60.55 MHz tone, analog blocks and logic on transistors | locked | at most 55 mW |  | tt |  | transistors: extracted array and drivers row, schematic blocks | F | not measured on this design; 22.91 mW in run E, the circuit of commit 1312472, before the clock buffer and latches were resized |
| agreement: model SFDR against transistor SFDR at 60.55 MHz, DRRZ on, absolute difference | locked | at most 3 dB | 0.1794 | tt |  | model and transistors, extracted array | E | met |
| sfdr_model: model SFDR at 60.55 MHz, DRRZ on, with the cell currents of each mismatch sample | stretch | at least 54 dBc | 58.88 | tt sample 8 | 58.88 to 61.72 | model, from block runs on the extracted array | E | met (stretch) |
| drrz_gain: model SFDR with DRRZ on less SFDR in NRZ mode, 60.55 MHz | stretch | at least 6 dB | -1.317 | tt sample 8 | -1.317 to 1.183 | model, from block runs on the extracted array | E | missed (stretch) |
| function_tt: whole circuit with its logic | locked | at most 0.5 LSB | 0.01730 | tt |  | transistors: extracted array, schematic blocks | E | met |
| function: the same as function_tt, at every corner | locked | at most 0.5 LSB | 0.03200 | ss_cold_rlow | 0.01470 to 0.03200 | transistors: extracted array, schematic blocks | E | met |
| stability: phase margin of the bias generator's reference loop | locked | at least 60 deg | 75.12 | ss_cold | 75.12 to 78.49 | transistors: extracted array, schematic blocks | E | met |
| startup: unit current within 1% of its final value, from the supply reaching its final value, worst of a 1 us and a 100 us ramp from 0 V | locked | at most 2 us | 1.064 | ss_hot | 0.2790 to 1.064 | transistors: extracted array, schematic blocks | E | met |
| logic: self-checking logic bench | locked | at most 0  | 0 | tt |  | RTL and synthesised netlist, Icarus | E | met |
| logic_reset: output bits that are unknown after reset | locked | at most 0  | 0 | tt |  | RTL and synthesised netlist, Icarus | E | met |
| flow_violations: routing and antenna violations of the logic after the stock OpenROAD flow | locked | at most 0  | 0 | tt |  | routed logic, OpenROAD | E | met |
| flow_slack: worst setup or hold slack of the routed logic at the slow and fast corners, 5% derate | locked | at least 0 ns | 0.01000 | tt |  | routed logic, OpenROAD | E | met |
| switch_source_excursion: largest excursion of an MSB cell's switch source node through a full MSB step | project | at most 50 mV | 27.74 | ss_cold_rlow | 17.78 to 27.74 | transistors: extracted array, schematic blocks | E | met |
| cell_charge: charge that an MSB cell fails to deliver through a full MSB step's hand-over | project | at most 4.7 fC | 0.2300 | ss_cold_rlow | 0.09700 to 0.2300 | transistors: extracted array, schematic blocks | E | met |
| bias_step: largest movement of vbp or vbc through a full MSB step and its hold | project | at most 0.2 mV | 0.1882 | ss_cold_rlow | 0.09940 to 0.1882 | transistors: extracted array, schematic blocks | E | met |
| clock_skew: largest ck/ckb crossing difference at any latch, both edges | project | at most 10 ps | 4.696 | ss_hot | 2.105 to 4.696 | transistors: extracted array, schematic blocks | E | met |
| clock_duty: duty cycle of ck at a latch | project | at least 48, at most 52 % | 50.13 | ss_cold | 49.99 to 50.13 | transistors: extracted array, schematic blocks | E | met |
| latch_setup_b: MUX latch setup of b before ck rises, its output crossing moved by at most 15 ps | project | at most 50 ps | 55.3 | ss_hot |  | transistors: extracted array and drivers row, schematic blocks | F | missed |
| latch_setup_r: MUX latch setup of r before ck falls, as latch_setup_b | project | at most 50 ps | 74.8 | ss_hot | 46.1 to 74.8 | transistors: extracted array and drivers row, schematic blocks | F | missed |
| latch_hold_b: MUX latch hold of b after ck falls, its output crossing moved by at most 15 ps and no gate glitch over 50 mV | project | at most 0 ps | -53.76 | ff_cold | -74.51 to -53.76 | transistors: extracted array, schematic blocks | E | met |
| latch_hold_r: MUX latch hold of r after ck rises, as latch_hold_b | project | at most 0 ps | -53.89 | ff_cold | -79.35 to -53.89 | transistors: extracted array, schematic blocks | E | met |
| window_late_end: the function bench's late run puts the latest change of b and r at the latch inputs at or past the interface window's late end, T/2 less the latch's setup less the clock skew | project | at least 0 ps | 3.800 | ss_cold_rlow | 3.800 to 11.10 | transistors: extracted array, schematic blocks | E | met |
| unit_sigma: sigma(I)/I of one unit source | project | at most 1 % | 0.9545 | tt, mean of 30 samples |  | model, from block runs on the extracted array | E | met |
| model_skew: cell-to-cell switching skew of the 31 MSB cells in the model's switching fit, latest less earliest over both clock edges and both ways, in every mismatch sample | project | at most 5 ps | 6.34 | tt, 30 samples | 3.46 to 6.34 | model, from block runs on the extracted array and drivers row | F | missed |
| agreement_added_spur: largest spur that the model adds to its ideal pattern against the transistors' | project | at most 3 dB | 4.85 | tt |  | model and transistors, extracted array and drivers row | F | missed |
| added_spur_model: largest spur that the model adds to the tone's ideal pattern in DRRZ, no mismatch | project | at most -61 dBc | -74.64 | tt |  | model, from block runs on the extracted array | E | met |
| added_spur_model_nrz: largest spur that the model adds to the tone's ideal pattern in NRZ, no mismatch, below the pattern's own largest spur | project | at most -61 dBc | -82.67 | tt |  | model, from block runs on the extracted array | E | met |

The power bench's transistor-level logic deck still instantiates the clock buffer as a block of its own,
which the drawn drivers row now holds, so in run F it stopped and gave no value. On the landed design the
power row has no figure until that bench runs on the drawn row.

In run E the rows that run F missed read 36.50 ps (latch_setup_b), 46.64 ps (latch_setup_r) and
0.1840 dB (agreement_added_spur); model_skew was not a row yet. The drawn b/r and sp/sn wiring is the
suspected cause of the latch's longer setup on the extracted drivers row, where the schematic row met, but
no run has yet separated its share. The cause of the added spur's error is not analysed yet (failure
notes, section The drivers row; pending).

The rows sfdr, sfdr_model, drrz_gain and agreement read the tone's pattern; agreement_added_spur,
added_spur_model and added_spur_model_nrz read what the circuit adds to it. On run E's circuit, commit
1312472, the model agreed with the transistors in DRRZ within 0.2 dB in both SFDR and added spur. On the
landed design run F puts the two added spurs 4.85 dB apart, while the two SFDRs stay within the agreement
row's 3 dB. The model does not agree in NRZ yet: the sfdr deck with the tone in NRZ at tt (`make plot-nrz`,
outside CI) adds -69.3 dBc at the folded third harmonic, where the model adds -82.7 dBc at worst, so the
model's NRZ figures read optimistic (failure notes, section Model and mismatch; pending).

The drawn array alone (its own configuration, DRC and LVS clean):

| row | kind | limit | worst | where | range | source | run | status |
|---|---|---|---|---|---|---|---|---|
| zout: MSB cell output impedance at 60.55 MHz, switch on, output at mid-swing, extracted array | locked | at least 100 kohm | 183.2 | ss_hot |  | extracted array alone | E | met |
| output_capacitance: MSB cell output capacitance at 60.55 MHz with its drawn o wiring, extracted array | project | at most 15 fF | 14.31 | ss_hot | 14.14 to 14.31 | extracted array alone | E | met |
| gate_load: load on an MSB cell's sp latch with its switch on | project | at most 60 fF | 28.88 | ss_hot | 28.84 to 28.87 | extracted array alone | E | met |

## Plots

The plots are drawn outside CI on commit 0ef3855's circuit, by `make plots` (transistors: the spectra at
tt, the settling step at tt, the output impedance at ss_hot) and `make sweep` (the model, whose records
name their run), with the array's and the routed logic's pictures from `make layout-png` and
`make flow-png`.

| plot | what it shows |
|---|---|
| ![spectrum, DRRZ, transistors](spectrum_tt.png) | the 60.55 MHz tone in DRRZ at tt, transistors with the extracted array |
| ![spectrum, NRZ, transistors](spectrum_nrz_tt.png) | the same tone in NRZ at tt, transistors |
| ![spectrum, DRRZ, model](model_spectrum_drrz.png) | the tone in DRRZ at tt on the model, no mismatch |
| ![spectrum, NRZ, model](model_spectrum_nrz.png) | the tone in NRZ at tt on the model, no mismatch |
| ![settling](settling_tt.png) | the full MSB step (codes 0 to 248, NRZ) at tt with its 0.5 LSB band |
| ![INL and DNL](inl_dnl.png) | INL and DNL against code, worst mismatch sample, model |
| ![SFDR against frequency](sfdr_sweep.png) | SFDR and added spur against tone frequency, DRRZ and NRZ, model |
| ![output impedance](zout_ss_hot.png) | an MSB cell's output impedance against frequency at ss_hot, extracted array |
| ![drawn array](lierz_array.png) | the drawn current-cell array |
| ![routed logic](lierz_logic_routed.png) | the logic after the stock OpenROAD flow |
