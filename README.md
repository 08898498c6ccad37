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

RESULTS_TABLE

## Using it

Tools the project needs, on PATH: ngspice 45 (with d_cosim and Icarus's libvvp), Icarus Verilog 13, Yosys
(read_slang built in), Python 3 with NumPy and Matplotlib, GNU make, the SKY130 kit under `$PDK_ROOT`
(sky130A), and **`signoff`**, the project's sign-off command. Only `SIGNOFF PASS` on the last line of
`signoff run` is signed off; `SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`
with its reason, and `SIGNOFF FAIL` means that something failed that is not on that list.

Two commands do everything on a fresh clone:

    make sfdr     # the main job: the 60.55 MHz tone at typical through the whole circuit and its logic;
                  # prints SFDR and draws the spectrum into docs/spectrum_tt.png (about 12 minutes)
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

CI_TIMES

## Status

STATUS
