* lierz_load: the two on-chip 25 ohm loads of Lierz, outp to vss and outn to vss.
* Each load is 32 unit segments of sky130_fd_pr__res_generic_po in parallel; lierz_bias makes R_set
* of 16 of the same segments in series, so full scale = 510 * vref * R_L / (2 * R_set)
* = 510 * vref / (2 * 16 * 32) = 0.498 V tracks the resistor (the architecture, section Budgets).
*
* Unit segment: w = 3.2 um, l = 52.2 um: 48.2 ohm/sq * 52.2 / (3.2 - 0.056) = 800 ohm at typical
*   (the kit's res_generic_po takes 0.056 um off the drawn width); 32 in parallel: 25.0 ohm.
* Width: the kit's poly resistors take currents up to 500 uA per um of width, preferred use
*   <= 100 uA/um (SkyWater PDK documentation, device details, poly precision resistors,
*   operating ranges). Full scale puts 256 I = 10 mA into one load: 32 x 3.2 um = 102 um of
*   width carries it at 98 uA/um, inside the preferred figure.
* Capacitance: the kit's model has none. Estimate until drawn: field poly over substrate,
*   106.13 aF/um^2 of area and 55.27 aF/um of perimeter (the kit's Magic technology file,
*   parasitic capacitance section, values from the foundry's PEX capacitance models).
*   One segment: 167 um^2 and 111 um of edge: 17.7 + 6.1 = 23.9 fF. The poly runs from the
*   output potential to vss along its length, so it holds the charge of half its capacitance
*   at the output: 32 x 23.9 fF / 2 = 382 fF lumped at each output (cpo_p, cpo_n).
* Ports: outp outn vss
.subckt lierz_load outp outn vss
* positive load: 32 segments outp to vss
xrp0 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp1 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp2 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp3 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp4 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp5 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp6 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp7 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp8 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp9 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp10 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp11 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp12 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp13 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp14 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp15 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp16 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp17 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp18 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp19 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp20 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp21 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp22 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp23 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp24 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp25 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp26 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp27 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp28 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp29 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp30 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrp31 outp vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
* estimate: poly-to-substrate capacitance of the positive load (see above)
cpo_p outp vss 382f
* negative load: 32 segments outn to vss
xrn0 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn1 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn2 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn3 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn4 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn5 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn6 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn7 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn8 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn9 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn10 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn11 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn12 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn13 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn14 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn15 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn16 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn17 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn18 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn19 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn20 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn21 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn22 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn23 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn24 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn25 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn26 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn27 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn28 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn29 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn30 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
xrn31 outn vss sky130_fd_pr__res_generic_po w=3.2 l=52.2
* estimate: poly-to-substrate capacitance of the negative load (see above)
cpo_n outn vss 382f
.ends lierz_load
