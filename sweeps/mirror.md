# Sweep of mirror: 50/50 points clean, seed 20240601

50 points: 7 edge points of the cell's sweep space, then 43 drawn by random.Random(20240601) among the sets the cell's check accepts. Each point is built and checked: the kit's KLayout deck (feol, beol, offgrid), Magic drc(full), LVS (netgen; for a cell without devices, which netgen does not compare, the pins and nets of Magic's extraction), the cell's geometry check and the matching report of its matched groups.

Made by `python -m avidcells sweep mirror --points 50 --seed 20240601`. Tools: magic 8.3.629, netgen 1.5.321, klayout 0.30.8, xschem 3.4.7, klayout.db (python) 0.30.12. Kit: sky130A (Magic tech 1.0.493, sky130_fd_pr afc63d29f811b65b9888b2133fd3348eefc92046).

| # | point | from | kind | w | l | nf | n | drc_klayout | drc_magic | lvs | geometry | matching | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | mirror_n_w0p42_l0p5_nf1_x1 | edge: kit minimum W and L | nfet | 0.42 | 0.5 | 1 | 1 | pass | pass | pass | pass | pass | 1 |
| 2 | mirror_p_w0p42_l0p5_nf4_x8 | edge: kit minimum W and L, most fingers and outputs | pfet | 0.42 | 0.5 | 4 | 8 | pass | pass | pass | pass | pass | 1 |
| 3 | mirror_n_w0p42_l20_nf4_x8 | edge: models' maximum L, the longest row | nfet | 0.42 | 20 | 4 | 8 | pass | pass | pass | pass | pass | 1 |
| 4 | mirror_p_w2_l20_nf1_x1 | edge: models' maximum L | pfet | 2 | 20 | 1 | 1 | pass | pass | pass | pass | pass | 1 |
| 5 | mirror_n_w100_l0p5_nf1_x1 | edge: widest finger the check accepts, short row | nfet | 100 | 0.5 | 1 | 1 | pass | pass | pass | pass | pass | 1 |
| 6 | mirror_p_w27p22_l20_nf4_x8 | edge: widest finger the check accepts in the longest row | pfet | 27.22 | 20 | 4 | 8 | pass | pass | pass | pass | pass | 1 |
| 7 | mirror_p_w100_l2p23_nf2_x2 | edge: longest L the check accepts with the kit's widest finger | pfet | 100 | 2.23 | 2 | 2 | pass | pass | pass | pass | pass | 1 |
| 8 | mirror_n_w2p99_l8p31_nf2_x7 | drawn | nfet | 2.99 | 8.31 | 2 | 7 | pass | pass | pass | pass | pass | 1 |
| 9 | mirror_p_w2p72_l1p19_nf4_x5 | drawn | pfet | 2.72 | 1.19 | 4 | 5 | pass | pass | pass | pass | pass | 1 |
| 10 | mirror_p_w4p42_l1p78_nf3_x2 | drawn | pfet | 4.42 | 1.78 | 3 | 2 | pass | pass | pass | pass | pass | 1 |
| 11 | mirror_p_w2p59_l7p28_nf4_x1 | drawn | pfet | 2.59 | 7.28 | 4 | 1 | pass | pass | pass | pass | pass | 2 |
| 12 | mirror_p_w1p6_l1p68_nf3_x7 | drawn | pfet | 1.6 | 1.68 | 3 | 7 | pass | pass | pass | pass | pass | 1 |
| 13 | mirror_n_w9p36_l1p92_nf3_x6 | drawn | nfet | 9.36 | 1.92 | 3 | 6 | pass | pass | pass | pass | pass | 2 |
| 14 | mirror_p_w0p6_l4p04_nf4_x4 | drawn | pfet | 0.6 | 4.04 | 4 | 4 | pass | pass | pass | pass | pass | 2 |
| 15 | mirror_p_w2p67_l3p65_nf2_x5 | drawn | pfet | 2.67 | 3.65 | 2 | 5 | pass | pass | pass | pass | pass | 1 |
| 16 | mirror_p_w6p1_l2p08_nf2_x2 | drawn | pfet | 6.1 | 2.08 | 2 | 2 | pass | pass | pass | pass | pass | 1 |
| 17 | mirror_p_w8p61_l2p29_nf3_x4 | drawn | pfet | 8.61 | 2.29 | 3 | 4 | pass | pass | pass | pass | pass | 2 |
| 18 | mirror_n_w1p79_l2p43_nf2_x8 | drawn | nfet | 1.79 | 2.43 | 2 | 8 | pass | pass | pass | pass | pass | 1 |
| 19 | mirror_p_w2p3_l7p74_nf2_x1 | drawn | pfet | 2.3 | 7.74 | 2 | 1 | pass | pass | pass | pass | pass | 1 |
| 20 | mirror_p_w2p76_l1p29_nf1_x1 | drawn | pfet | 2.76 | 1.29 | 1 | 1 | pass | pass | pass | pass | pass | 1 |
| 21 | mirror_p_w1p11_l9p54_nf1_x4 | drawn | pfet | 1.11 | 9.54 | 1 | 4 | pass | pass | pass | pass | pass | 1 |
| 22 | mirror_p_w3p4_l3p4_nf2_x7 | drawn | pfet | 3.4 | 3.4 | 2 | 7 | pass | pass | pass | pass | pass | 2 |
| 23 | mirror_n_w1p3_l2p25_nf1_x6 | drawn | nfet | 1.3 | 2.25 | 1 | 6 | pass | pass | pass | pass | pass | 1 |
| 24 | mirror_p_w38p75_l2p96_nf1_x2 | drawn | pfet | 38.75 | 2.96 | 1 | 2 | pass | pass | pass | pass | pass | 3 |
| 25 | mirror_n_w2p5_l6p51_nf3_x2 | drawn | nfet | 2.5 | 6.51 | 3 | 2 | pass | pass | pass | pass | pass | 2 |
| 26 | mirror_p_w5p77_l2p07_nf2_x8 | drawn | pfet | 5.77 | 2.07 | 2 | 8 | pass | pass | pass | pass | pass | 2 |
| 27 | mirror_n_w9p2_l3p64_nf1_x3 | drawn | nfet | 9.2 | 3.64 | 1 | 3 | pass | pass | pass | pass | pass | 1 |
| 28 | mirror_n_w3p64_l4p29_nf3_x4 | drawn | nfet | 3.64 | 4.29 | 3 | 4 | pass | pass | pass | pass | pass | 2 |
| 29 | mirror_p_w1p01_l18p52_nf2_x4 | drawn | pfet | 1.01 | 18.52 | 2 | 4 | pass | pass | pass | pass | pass | 3 |
| 30 | mirror_p_w7p78_l4p08_nf3_x7 | drawn | pfet | 7.78 | 4.08 | 3 | 7 | pass | pass | pass | pass | pass | 3 |
| 31 | mirror_n_w6p01_l1p88_nf4_x5 | drawn | nfet | 6.01 | 1.88 | 4 | 5 | pass | pass | pass | pass | pass | 2 |
| 32 | mirror_n_w4p4_l5p36_nf3_x6 | drawn | nfet | 4.4 | 5.36 | 3 | 6 | pass | pass | pass | pass | pass | 2 |
| 33 | mirror_n_w4p33_l7p83_nf2_x2 | drawn | nfet | 4.33 | 7.83 | 2 | 2 | pass | pass | pass | pass | pass | 2 |
| 34 | mirror_p_w4p93_l5p33_nf4_x7 | drawn | pfet | 4.93 | 5.33 | 4 | 7 | pass | pass | pass | pass | pass | 3 |
| 35 | mirror_n_w7p36_l1p05_nf1_x8 | drawn | nfet | 7.36 | 1.05 | 1 | 8 | pass | pass | pass | pass | pass | 1 |
| 36 | mirror_p_w17p9_l8p24_nf3_x2 | drawn | pfet | 17.9 | 8.24 | 3 | 2 | pass | pass | pass | pass | pass | 3 |
| 37 | mirror_p_w6p83_l11p67_nf2_x1 | drawn | pfet | 6.83 | 11.67 | 2 | 1 | pass | pass | pass | pass | pass | 2 |
| 38 | mirror_p_w31p9_l3p6_nf1_x3 | drawn | pfet | 31.9 | 3.6 | 1 | 3 | pass | pass | pass | pass | pass | 3 |
| 39 | mirror_n_w4p02_l3p64_nf1_x2 | drawn | nfet | 4.02 | 3.64 | 1 | 2 | pass | pass | pass | pass | pass | 1 |
| 40 | mirror_p_w6p22_l3p65_nf4_x8 | drawn | pfet | 6.22 | 3.65 | 4 | 8 | pass | pass | pass | pass | pass | 3 |
| 41 | mirror_n_w8p04_l1p09_nf2_x5 | drawn | nfet | 8.04 | 1.09 | 2 | 5 | pass | pass | pass | pass | pass | 1 |
| 42 | mirror_n_w1p67_l3p17_nf3_x4 | drawn | nfet | 1.67 | 3.17 | 3 | 4 | pass | pass | pass | pass | pass | 1 |
| 43 | mirror_p_w2p18_l1p28_nf3_x5 | drawn | pfet | 2.18 | 1.28 | 3 | 5 | pass | pass | pass | pass | pass | 1 |
| 44 | mirror_n_w6p88_l1p1_nf4_x5 | drawn | nfet | 6.88 | 1.1 | 4 | 5 | pass | pass | pass | pass | pass | 2 |
| 45 | mirror_p_w9p97_l5p99_nf3_x4 | drawn | pfet | 9.97 | 5.99 | 3 | 4 | pass | pass | pass | pass | pass | 3 |
| 46 | mirror_p_w7p69_l1p19_nf2_x6 | drawn | pfet | 7.69 | 1.19 | 2 | 6 | pass | pass | pass | pass | pass | 1 |
| 47 | mirror_p_w8p44_l5p8_nf3_x7 | drawn | pfet | 8.44 | 5.8 | 3 | 7 | pass | pass | pass | pass | pass | 3 |
| 48 | mirror_n_w1p29_l6p01_nf1_x7 | drawn | nfet | 1.29 | 6.01 | 1 | 7 | pass | pass | pass | pass | pass | 1 |
| 49 | mirror_n_w3p13_l9p25_nf1_x7 | drawn | nfet | 3.13 | 9.25 | 1 | 7 | pass | pass | pass | pass | pass | 1 |
| 50 | mirror_p_w6p88_l1p67_nf3_x3 | drawn | pfet | 6.88 | 1.67 | 3 | 3 | pass | pass | pass | pass | pass | 1 |

Wall time 1.1 min on 8 local worker process(es).
