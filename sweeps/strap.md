# Sweep of strap: 50/50 points clean, seed 20240601

50 points: 4 edge points of the cell's sweep space, then 46 drawn by random.Random(20240601) among the sets the cell's check accepts. Each point is built and checked: the kit's KLayout deck (feol, beol, offgrid), Magic drc(full), LVS (netgen; for a cell without devices, which netgen does not compare, the pins and nets of Magic's extraction), the cell's geometry check and the matching report of its matched groups.

Made by `python -m avidcells sweep strap --points 50 --seed 20240601`. Tools: magic 8.3.629, netgen 1.5.321, klayout 0.30.8, xschem 3.4.7, klayout.db (python) 0.30.12. Kit: sky130A (Magic tech 1.0.493, sky130_fd_pr afc63d29f811b65b9888b2133fd3348eefc92046).

| # | point | from | layer | length | current | end_layer | drc_klayout | drc_magic | lvs | geometry | matching | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | strap_li1_l1_i1u | edge: thinnest li1, shortest | li1 | 1 | 1e-06 | same | pass | pass | pass | pass | pass | 0 |
| 2 | strap_li1_l60_i16000u_to_met2 | edge: most current on li1, up to met2 (stacked cuts) | li1 | 60 | 0.016 | met2 | pass | pass | pass | pass | pass | 0 |
| 3 | strap_met1_l60_i56000u_to_li1 | edge: most current on met1, down to li1 | met1 | 60 | 0.056 | li1 | pass | pass | pass | pass | pass | 0 |
| 4 | strap_met2_l200_i56000u_to_met1 | edge: most current on met2, down to met1, longest | met2 | 200 | 0.056 | met1 | pass | pass | pass | pass | pass | 0 |
| 5 | strap_li1_l25p03_i2006u_to_met2 | drawn | li1 | 25.03 | 0.002006 | met2 | pass | pass | pass | pass | pass | 0 |
| 6 | strap_met2_l42p29_i613u_to_met1 | drawn | met2 | 42.29 | 0.000613 | met1 | pass | pass | pass | pass | pass | 0 |
| 7 | strap_met2_l31p92_i13u | drawn | met2 | 31.92 | 1.3e-05 | same | pass | pass | pass | pass | pass | 0 |
| 8 | strap_met2_l13p12_i67u_to_li1 | drawn | met2 | 13.12 | 6.7e-05 | li1 | pass | pass | pass | pass | pass | 0 |
| 9 | strap_li1_l15p53_i124u_to_met1 | drawn | li1 | 15.53 | 0.000124 | met1 | pass | pass | pass | pass | pass | 6 |
| 10 | strap_li1_l5p1_i19u_to_met2 | drawn | li1 | 5.1 | 1.9e-05 | met2 | pass | pass | pass | pass | pass | 6 |
| 11 | strap_met1_l1p41_i432u_to_met2 | drawn | met1 | 1.41 | 0.000432 | met2 | pass | pass | pass | pass | pass | 6 |
| 12 | strap_met2_l32p96_i68u_to_li1 | drawn | met2 | 32.96 | 6.8e-05 | li1 | pass | pass | pass | pass | pass | 6 |
| 13 | strap_met1_l82p37_i15u_to_met2 | drawn | met1 | 82.37 | 1.5e-05 | met2 | pass | pass | pass | pass | pass | 6 |
| 14 | strap_li1_l4p21_i180u | drawn | li1 | 4.21 | 0.00018 | same | pass | pass | pass | pass | pass | 6 |
| 15 | strap_li1_l4p9_i18u | drawn | li1 | 4.9 | 1.8e-05 | same | pass | pass | pass | pass | pass | 6 |
| 16 | strap_li1_l21p08_i187u_to_met2 | drawn | li1 | 21.08 | 0.000187 | met2 | pass | pass | pass | pass | pass | 6 |
| 17 | strap_met1_l35p15_i294u | drawn | met1 | 35.15 | 0.000294 | same | pass | pass | pass | pass | pass | 6 |
| 18 | strap_met1_l18p9_i4699u | drawn | met1 | 18.9 | 0.004699 | same | pass | pass | pass | pass | pass | 6 |
| 19 | strap_met2_l13p73_i102u_to_met1 | drawn | met2 | 13.73 | 0.000102 | met1 | pass | pass | pass | pass | pass | 6 |
| 20 | strap_met2_l27p49_i91u_to_met1 | drawn | met2 | 27.49 | 9.1e-05 | met1 | pass | pass | pass | pass | pass | 6 |
| 21 | strap_li1_l4p07_i673u | drawn | li1 | 4.07 | 0.000673 | same | pass | pass | pass | pass | pass | 6 |
| 22 | strap_li1_l13p13_i2674u_to_met2 | drawn | li1 | 13.13 | 0.002674 | met2 | pass | pass | pass | pass | pass | 6 |
| 23 | strap_met1_l17p08_i465u_to_li1 | drawn | met1 | 17.08 | 0.000465 | li1 | pass | pass | pass | pass | pass | 6 |
| 24 | strap_li1_l62p27_i232u_to_met1 | drawn | li1 | 62.27 | 0.000232 | met1 | pass | pass | pass | pass | pass | 6 |
| 25 | strap_met1_l15p87_i1131u_to_li1 | drawn | met1 | 15.87 | 0.001131 | li1 | pass | pass | pass | pass | pass | 6 |
| 26 | strap_met1_l30p8_i3430u_to_li1 | drawn | met1 | 30.8 | 0.00343 | li1 | pass | pass | pass | pass | pass | 6 |
| 27 | strap_met1_l15p99_i11u_to_li1 | drawn | met1 | 15.99 | 1.1e-05 | li1 | pass | pass | pass | pass | pass | 6 |
| 28 | strap_li1_l5p39_i8u_to_met2 | drawn | li1 | 5.39 | 8e-06 | met2 | pass | pass | pass | pass | pass | 6 |
| 29 | strap_met2_l38p66_i263u_to_met1 | drawn | met2 | 38.66 | 0.000263 | met1 | pass | pass | pass | pass | pass | 6 |
| 30 | strap_met2_l5p14_i4451u_to_li1 | drawn | met2 | 5.14 | 0.004451 | li1 | pass | pass | pass | pass | pass | 6 |
| 31 | strap_met1_l3p03_i82u | drawn | met1 | 3.03 | 8.2e-05 | same | pass | pass | pass | pass | pass | 6 |
| 32 | strap_met2_l2p89_i315u_to_met1 | drawn | met2 | 2.89 | 0.000315 | met1 | pass | pass | pass | pass | pass | 6 |
| 33 | strap_met1_l5p48_i2u_to_met2 | drawn | met1 | 5.48 | 2e-06 | met2 | pass | pass | pass | pass | pass | 7 |
| 34 | strap_li1_l18p37_i1024u_to_met2 | drawn | li1 | 18.37 | 0.001024 | met2 | pass | pass | pass | pass | pass | 6 |
| 35 | strap_met2_l21p16_i150u_to_met1 | drawn | met2 | 21.16 | 0.00015 | met1 | pass | pass | pass | pass | pass | 6 |
| 36 | strap_li1_l102p2_i141u_to_met1 | drawn | li1 | 102.2 | 0.000141 | met1 | pass | pass | pass | pass | pass | 6 |
| 37 | strap_met1_l3p47_i1660u_to_met2 | drawn | met1 | 3.47 | 0.00166 | met2 | pass | pass | pass | pass | pass | 6 |
| 38 | strap_met1_l2p54_i297u_to_li1 | drawn | met1 | 2.54 | 0.000297 | li1 | pass | pass | pass | pass | pass | 6 |
| 39 | strap_met1_l69p08_i1838u_to_li1 | drawn | met1 | 69.08 | 0.001838 | li1 | pass | pass | pass | pass | pass | 6 |
| 40 | strap_met1_l6p61_i4007u_to_met2 | drawn | met1 | 6.61 | 0.004007 | met2 | pass | pass | pass | pass | pass | 7 |
| 41 | strap_li1_l137p14_i4u | drawn | li1 | 137.14 | 4e-06 | same | pass | pass | pass | pass | pass | 6 |
| 42 | strap_met1_l14p74_i3318u_to_met2 | drawn | met1 | 14.74 | 0.003318 | met2 | pass | pass | pass | pass | pass | 7 |
| 43 | strap_met2_l89p07_i50u_to_li1 | drawn | met2 | 89.07 | 5e-05 | li1 | pass | pass | pass | pass | pass | 7 |
| 44 | strap_met2_l5p11_i1524u | drawn | met2 | 5.11 | 0.001524 | same | pass | pass | pass | pass | pass | 6 |
| 45 | strap_li1_l13p09_i1983u_to_met2 | drawn | li1 | 13.09 | 0.001983 | met2 | pass | pass | pass | pass | pass | 7 |
| 46 | strap_li1_l10p99_i22u | drawn | li1 | 10.99 | 2.2e-05 | same | pass | pass | pass | pass | pass | 7 |
| 47 | strap_met1_l2p37_i13u_to_li1 | drawn | met1 | 2.37 | 1.3e-05 | li1 | pass | pass | pass | pass | pass | 7 |
| 48 | strap_li1_l4p12_i1152u_to_met1 | drawn | li1 | 4.12 | 0.001152 | met1 | pass | pass | pass | pass | pass | 6 |
| 49 | strap_met1_l8p06_i228u_to_met2 | drawn | met1 | 8.06 | 0.000228 | met2 | pass | pass | pass | pass | pass | 6 |
| 50 | strap_met1_l2p37_i3u | drawn | met1 | 2.37 | 3e-06 | same | pass | pass | pass | pass | pass | 6 |

Wall time 1.1 min on 8 local worker process(es).
