* lierz_array: the 35 current cells of Lierz, drawn by layout/lierz_array.py. Cell j's outputs
* are its own pins; the top level joins them into the o1 and o2 buses, so that one cell's
* impedance can be measured in place. Cells 0..30 are 8I, 31..33 are 1I, 2I, 4I, 34 is the
* spare 1I. In the drawing vss carries only the substrate ties and the gate-net shield.
.subckt lierz_array vdd vss vbp vbc
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27 sp28 sp29 sp30 sp31 sp32 sp33 sp34
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 sn31 sn32 sn33 sn34
+ o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o1_8 o1_9 o1_10 o1_11 o1_12 o1_13 o1_14 o1_15 o1_16 o1_17 o1_18 o1_19 o1_20 o1_21 o1_22 o1_23 o1_24 o1_25 o1_26 o1_27 o1_28 o1_29 o1_30 o1_31 o1_32 o1_33 o1_34
+ o2_0 o2_1 o2_2 o2_3 o2_4 o2_5 o2_6 o2_7 o2_8 o2_9 o2_10 o2_11 o2_12 o2_13 o2_14 o2_15 o2_16 o2_17 o2_18 o2_19 o2_20 o2_21 o2_22 o2_23 o2_24 o2_25 o2_26 o2_27 o2_28 o2_29 o2_30 o2_31 o2_32 o2_33 o2_34
* MSB cells, 8I each
xc0 vdd vbp vbc sp0 sn0 o1_0 o2_0 lierz_cell8
xc1 vdd vbp vbc sp1 sn1 o1_1 o2_1 lierz_cell8
xc2 vdd vbp vbc sp2 sn2 o1_2 o2_2 lierz_cell8
xc3 vdd vbp vbc sp3 sn3 o1_3 o2_3 lierz_cell8
xc4 vdd vbp vbc sp4 sn4 o1_4 o2_4 lierz_cell8
xc5 vdd vbp vbc sp5 sn5 o1_5 o2_5 lierz_cell8
xc6 vdd vbp vbc sp6 sn6 o1_6 o2_6 lierz_cell8
xc7 vdd vbp vbc sp7 sn7 o1_7 o2_7 lierz_cell8
xc8 vdd vbp vbc sp8 sn8 o1_8 o2_8 lierz_cell8
xc9 vdd vbp vbc sp9 sn9 o1_9 o2_9 lierz_cell8
xc10 vdd vbp vbc sp10 sn10 o1_10 o2_10 lierz_cell8
xc11 vdd vbp vbc sp11 sn11 o1_11 o2_11 lierz_cell8
xc12 vdd vbp vbc sp12 sn12 o1_12 o2_12 lierz_cell8
xc13 vdd vbp vbc sp13 sn13 o1_13 o2_13 lierz_cell8
xc14 vdd vbp vbc sp14 sn14 o1_14 o2_14 lierz_cell8
xc15 vdd vbp vbc sp15 sn15 o1_15 o2_15 lierz_cell8
xc16 vdd vbp vbc sp16 sn16 o1_16 o2_16 lierz_cell8
xc17 vdd vbp vbc sp17 sn17 o1_17 o2_17 lierz_cell8
xc18 vdd vbp vbc sp18 sn18 o1_18 o2_18 lierz_cell8
xc19 vdd vbp vbc sp19 sn19 o1_19 o2_19 lierz_cell8
xc20 vdd vbp vbc sp20 sn20 o1_20 o2_20 lierz_cell8
xc21 vdd vbp vbc sp21 sn21 o1_21 o2_21 lierz_cell8
xc22 vdd vbp vbc sp22 sn22 o1_22 o2_22 lierz_cell8
xc23 vdd vbp vbc sp23 sn23 o1_23 o2_23 lierz_cell8
xc24 vdd vbp vbc sp24 sn24 o1_24 o2_24 lierz_cell8
xc25 vdd vbp vbc sp25 sn25 o1_25 o2_25 lierz_cell8
xc26 vdd vbp vbc sp26 sn26 o1_26 o2_26 lierz_cell8
xc27 vdd vbp vbc sp27 sn27 o1_27 o2_27 lierz_cell8
xc28 vdd vbp vbc sp28 sn28 o1_28 o2_28 lierz_cell8
xc29 vdd vbp vbc sp29 sn29 o1_29 o2_29 lierz_cell8
xc30 vdd vbp vbc sp30 sn30 o1_30 o2_30 lierz_cell8
* LSB cells: 1I, 2I, 4I and the spare 1I
xc31 vdd vbp vbc sp31 sn31 o1_31 o2_31 lierz_cell_lsb1
xc32 vdd vbp vbc sp32 sn32 o1_32 o2_32 lierz_cell_lsb2
xc33 vdd vbp vbc sp33 sn33 o1_33 o2_33 lierz_cell_lsb4
xc34 vdd vbp vbc sp34 sn34 o1_34 o2_34 lierz_cell_lsb1
.ends lierz_array
