# Lierz datasheet

<!-- doc/datasheet.py writes doc/datasheet.md from this template and one sign-off run; edit these two. -->

Every figure here comes from {run}, through signoff's `spec/table.md` and `spec/values.csv` and the figures
that the clocks and flow benches printed in the same run; `doc/datasheet.py` wrote the tables.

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
low, whose cross-coupled NOR driver lowers the crossing point so that one switch is always on. The clock
buffer drives the 35 latches in two stages over matched ck and ckb spines and gives the logic its own clock,
ckl. The array and the drivers row (the clock buffer and the latches, one slot a cell on the array's pitch)
are drawn, and the benches simulate their extracted netlists.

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
| d setup to the rising clk pin edge (flow, slow corner) | {flow:d_setup_ns} ns |
| d hold after the rising clk pin edge (flow, fast corner) | {flow:d_hold_ns} ns |
| clk pin to ckl (clocks bench) | {clk_to_ckl} |
| ckl to ck at the latches (clocks bench) | {ckl_to_ck} |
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
{lierz_rows}

The rows sfdr, sfdr_model, drrz_gain and agreement read the tone's pattern; agreement_added_spur,
added_spur_model and added_spur_model_nrz read what the circuit adds to it. On run E's circuit, commit
1312472, before the clock buffer and latches were resized and the drivers row was drawn, the model agreed
with the transistors in DRRZ within 0.2 dB in both SFDR and added spur; the rows agreement and
agreement_added_spur above give this run's figures. The model does not agree in NRZ yet: the sfdr deck
with the tone in NRZ at tt (`make plot-nrz`, outside CI) adds -69.3 dBc at the folded third harmonic,
where the model adds -82.7 dBc at worst, so the model's NRZ figures read optimistic (failure notes,
section Model and mismatch; pending).

The drawn array alone (its own configuration, DRC and LVS clean):

| row | kind | limit | worst | where | range | source | run | status |
|---|---|---|---|---|---|---|---|---|
{array_rows}

The drawn drivers row alone (its own configuration, DRC and LVS clean):

| row | kind | limit | worst | where | range | source | run | status |
|---|---|---|---|---|---|---|---|---|
{drivers_rows}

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
| ![drawn drivers row](lierz_drivers.png) | the drawn drivers row: 35 latch slots on the array's pitch, the clock buffer above its centre |
| ![routed logic](lierz_logic_routed.png) | the logic after the stock OpenROAD flow |
