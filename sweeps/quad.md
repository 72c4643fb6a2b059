# Sweep of quad: 50/50 points clean, seed 20240601

50 points: 7 edge points of the cell's sweep space, then 43 drawn by random.Random(20240601) among the sets the cell's check accepts. Each point is built and checked: the kit's KLayout deck (feol, beol, offgrid), Magic drc(full), LVS (netgen; for a cell without devices, which netgen does not compare, the pins and nets of Magic's extraction), the cell's geometry check and the matching report of its matched groups.

Made by `python -m avidcells sweep quad --points 50 --seed 20240601`. Tools: magic 8.3.629, netgen 1.5.321, klayout 0.30.8, xschem 3.4.7, klayout.db (python) 0.30.12. Kit: sky130A (Magic tech 1.0.493, sky130_fd_pr afc63d29f811b65b9888b2133fd3348eefc92046).

| # | point | from | kind | w | l | nf | units | arrangement | ga | gb | gc | gd | da | db | dc | dd | sab | scd | drc_klayout | drc_magic | lvs | geometry | matching | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | quad_cc_n_w0p42_l0p5_nf1_u2 | edge: kit minimum W and L | nfet | 0.42 | 0.5 | 1 | 2 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 0 |
| 2 | quad_row_p_w0p42_l0p5_nf1_u2_splitsrc | edge: kit minimum W and L, one row, split sources | pfet | 0.42 | 0.5 | 1 | 2 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 0 |
| 3 | quad_cc_p_w0p42_l20_nf4_u6 | edge: models' maximum L, most fingers and units, two rows | pfet | 0.42 | 20 | 4 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 0 |
| 4 | quad_row_n_w2_l20_nf1_u2 | edge: models' maximum L, one row | nfet | 2 | 20 | 1 | 2 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 0 |
| 5 | quad_row_n_w100_l0p5_nf1_u2 | edge: widest finger the check accepts, one short row | nfet | 100 | 0.5 | 1 | 2 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 0 |
| 6 | quad_cc_p_w100_l0p5_nf1_u2 | edge: widest finger the check accepts, two rows | pfet | 100 | 0.5 | 1 | 2 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 0 |
| 7 | quad_cc_p_w13p84_l4_nf4_u6_splitsrc | edge: widest finger the check accepts in the longest two rows | pfet | 13.84 | 4 | 4 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 0 |
| 8 | quad_row_n_w6p1_l7p13_nf4_u4 | drawn | nfet | 6.1 | 7.13 | 4 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 0 |
| 9 | quad_row_p_w2p94_l1p96_nf3_u2 | drawn | pfet | 2.94 | 1.96 | 3 | 2 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 2 |
| 10 | quad_cc_p_w7p04_l4p88_nf1_u6_splitsrc | drawn | pfet | 7.04 | 4.88 | 1 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 3 |
| 11 | quad_cc_p_w3p81_l2p75_nf4_u4_splitsrc | drawn | pfet | 3.81 | 2.75 | 4 | 4 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 3 |
| 12 | quad_cc_n_w1p68_l1p76_nf1_u4_splitsrc | drawn | nfet | 1.68 | 1.76 | 1 | 4 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 1 |
| 13 | quad_row_n_w2p06_l0p64_nf2_u4_splitsrc | drawn | nfet | 2.06 | 0.64 | 2 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 1 |
| 14 | quad_cc_p_w0p7_l6p48_nf2_u4_splitsrc | drawn | pfet | 0.7 | 6.48 | 2 | 4 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 3 |
| 15 | quad_cc_p_w3p32_l1p69_nf2_u6_splitsrc | drawn | pfet | 3.32 | 1.69 | 2 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 2 |
| 16 | quad_row_p_w2p53_l15p74_nf1_u4_splitsrc | drawn | pfet | 2.53 | 15.74 | 1 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 4 |
| 17 | quad_row_p_w4p32_l0p53_nf1_u4_splitsrc | drawn | pfet | 4.32 | 0.53 | 1 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 1 |
| 18 | quad_cc_n_w3p2_l3p6_nf1_u2_splitsrc | drawn | nfet | 3.2 | 3.6 | 1 | 2 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 1 |
| 19 | quad_row_p_w1p36_l2p44_nf1_u6_splitsrc | drawn | pfet | 1.36 | 2.44 | 1 | 6 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 2 |
| 20 | quad_row_n_w3p51_l2p06_nf2_u4 | drawn | nfet | 3.51 | 2.06 | 2 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 2 |
| 21 | quad_cc_n_w2p5_l6p51_nf3_u6 | drawn | nfet | 2.5 | 6.51 | 3 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 5 |
| 22 | quad_row_p_w6p52_l2p27_nf1_u2 | drawn | pfet | 6.52 | 2.27 | 1 | 2 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 1 |
| 23 | quad_cc_n_w0p78_l1p93_nf3_u2_splitsrc | drawn | nfet | 0.78 | 1.93 | 3 | 2 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 2 |
| 24 | quad_cc_p_w1p07_l0p93_nf4_u2_splitsrc | drawn | pfet | 1.07 | 0.93 | 4 | 2 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 2 |
| 25 | quad_row_n_w8p46_l4p79_nf3_u4_splitsrc | drawn | nfet | 8.46 | 4.79 | 3 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 5 |
| 26 | quad_row_p_w10p63_l3p15_nf3_u4_splitsrc | drawn | pfet | 10.63 | 3.15 | 3 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 5 |
| 27 | quad_cc_p_w4p33_l7p83_nf2_u6 | drawn | pfet | 4.33 | 7.83 | 2 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 5 |
| 28 | quad_cc_p_w2p73_l7p07_nf4_u2_splitsrc | drawn | pfet | 2.73 | 7.07 | 4 | 2 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 3 |
| 29 | quad_row_n_w1p13_l8p78_nf3_u2_splitsrc | drawn | nfet | 1.13 | 8.78 | 3 | 2 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 3 |
| 30 | quad_row_n_w6p83_l11p67_nf2_u2_splitsrc | drawn | nfet | 6.83 | 11.67 | 2 | 2 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 4 |
| 31 | quad_row_p_w8p91_l1p35_nf1_u4_splitsrc | drawn | pfet | 8.91 | 1.35 | 1 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 2 |
| 32 | quad_cc_p_w3p81_l6p22_nf4_u4 | drawn | pfet | 3.81 | 6.22 | 4 | 4 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 6 |
| 33 | quad_cc_p_w3p09_l4p42_nf2_u6_splitsrc | drawn | pfet | 3.09 | 4.42 | 2 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 4 |
| 34 | quad_row_n_w1p54_l2p41_nf2_u6_splitsrc | drawn | nfet | 1.54 | 2.41 | 2 | 6 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 3 |
| 35 | quad_row_p_w6p25_l1p92_nf3_u6 | drawn | pfet | 6.25 | 1.92 | 3 | 6 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 4 |
| 36 | quad_cc_p_w1p54_l8p98_nf2_u6_splitsrc | drawn | pfet | 1.54 | 8.98 | 2 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 5 |
| 37 | quad_cc_n_w3p51_l8p92_nf4_u6_splitsrc | drawn | nfet | 3.51 | 8.92 | 4 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 9 |
| 38 | quad_cc_p_w1p29_l6p01_nf1_u6_splitsrc | drawn | pfet | 1.29 | 6.01 | 1 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 2 |
| 39 | quad_cc_n_w2p08_l1p1_nf4_u4 | drawn | nfet | 2.08 | 1.1 | 4 | 4 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 2 |
| 40 | quad_cc_p_w1p96_l6p44_nf1_u4 | drawn | pfet | 1.96 | 6.44 | 1 | 4 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 2 |
| 41 | quad_cc_p_w1p94_l3p09_nf4_u6 | drawn | pfet | 1.94 | 3.09 | 4 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 4 |
| 42 | quad_cc_n_w1p42_l2p09_nf3_u6_splitsrc | drawn | nfet | 1.42 | 2.09 | 3 | 6 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 3 |
| 43 | quad_row_p_w4p02_l8p8_nf2_u2_splitsrc | drawn | pfet | 4.02 | 8.8 | 2 | 2 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 3 |
| 44 | quad_row_n_w2p07_l2p69_nf2_u2 | drawn | nfet | 2.07 | 2.69 | 2 | 2 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 2 |
| 45 | quad_cc_n_w0p7_l7p27_nf1_u2_splitsrc | drawn | nfet | 0.7 | 7.27 | 1 | 2 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 2 |
| 46 | quad_row_n_w1p24_l1p24_nf3_u4 | drawn | nfet | 1.24 | 1.24 | 3 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 2 |
| 47 | quad_cc_p_w2p81_l9p55_nf1_u4_splitsrc | drawn | pfet | 2.81 | 9.55 | 1 | 4 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 3 |
| 48 | quad_row_n_w1p25_l13p48_nf4_u4_splitsrc | drawn | nfet | 1.25 | 13.48 | 4 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 15 |
| 49 | quad_cc_p_w1p32_l1p15_nf1_u2 | drawn | pfet | 1.32 | 1.15 | 1 | 2 | cc | GA | GB | GC | GD | DA | DB | DC | DD | S | S | pass | pass | pass | pass | pass | 1 |
| 50 | quad_row_n_w1p08_l4p57_nf4_u4_splitsrc | drawn | nfet | 1.08 | 4.57 | 4 | 4 | row | GA | GB | GC | GD | DA | DB | DC | DD | S | SCD | pass | pass | pass | pass | pass | 5 |

Wall time 1.1 min on 8 local worker process(es).
