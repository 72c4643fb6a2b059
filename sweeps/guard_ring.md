# Sweep of guard_ring: 50/50 points clean, seed 20240601

50 points: 5 edge points of the cell's sweep space, then 45 drawn by random.Random(20240601) among the sets the cell's check accepts. Each point is built and checked: the kit's KLayout deck (feol, beol, offgrid), Magic drc(full), LVS (netgen; for a cell without devices, which netgen does not compare, the pins and nets of Magic's extraction), the cell's geometry check and the matching report of its matched groups.

Made by `python -m avidcells sweep guard_ring --points 50 --seed 20240601`. Tools: magic 8.3.629, netgen 1.5.321, klayout 0.30.8, xschem 3.4.7, klayout.db (python) 0.30.12. Kit: sky130A (Magic tech 1.0.493, sky130_fd_pr afc63d29f811b65b9888b2133fd3348eefc92046).

| # | point | from | kind | width | height | drc_klayout | drc_magic | lvs | geometry | matching | s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | guard_ring_p_0p68x0p68 | edge: smallest opening, p-tap | ptap | 0.68 | 0.68 | pass | pass | pass | pass | pass | 0 |
| 2 | guard_ring_n_0p68x0p68 | edge: smallest opening, n-tap | ntap | 0.68 | 0.68 | pass | pass | pass | pass | pass | 0 |
| 3 | guard_ring_p_100x29p7 | edge: widest opening, tallest the check accepts, p-tap | ptap | 100 | 29.7 | pass | pass | pass | pass | pass | 0 |
| 4 | guard_ring_n_29p7x100 | edge: tallest opening, widest the check accepts, n-tap | ntap | 29.7 | 100 | pass | pass | pass | pass | pass | 0 |
| 5 | guard_ring_n_20x12 | edge: around the OTA-sized quad, n-tap | ntap | 20 | 12 | pass | pass | pass | pass | pass | 0 |
| 6 | guard_ring_p_7p25x24p15 | drawn | ptap | 7.25 | 24.15 | pass | pass | pass | pass | pass | 0 |
| 7 | guard_ring_p_3p46x5p57 | drawn | ptap | 3.46 | 5.57 | pass | pass | pass | pass | pass | 0 |
| 8 | guard_ring_p_6p16x20p23 | drawn | ptap | 6.16 | 20.23 | pass | pass | pass | pass | pass | 0 |
| 9 | guard_ring_n_11p47x3p94 | drawn | ntap | 11.47 | 3.94 | pass | pass | pass | pass | pass | 1 |
| 10 | guard_ring_n_8p97x17p75 | drawn | ntap | 8.97 | 17.75 | pass | pass | pass | pass | pass | 1 |
| 11 | guard_ring_n_6p13x20p65 | drawn | ntap | 6.13 | 20.65 | pass | pass | pass | pass | pass | 1 |
| 12 | guard_ring_n_18p86x3p48 | drawn | ntap | 18.86 | 3.48 | pass | pass | pass | pass | pass | 1 |
| 13 | guard_ring_n_11p22x6 | drawn | ntap | 11.22 | 6 | pass | pass | pass | pass | pass | 1 |
| 14 | guard_ring_p_27p74x4p3 | drawn | ptap | 27.74 | 4.3 | pass | pass | pass | pass | pass | 1 |
| 15 | guard_ring_n_16p16x3p7 | drawn | ntap | 16.16 | 3.7 | pass | pass | pass | pass | pass | 1 |
| 16 | guard_ring_n_8p54x1p08 | drawn | ntap | 8.54 | 1.08 | pass | pass | pass | pass | pass | 1 |
| 17 | guard_ring_n_2p12x16p79 | drawn | ntap | 2.12 | 16.79 | pass | pass | pass | pass | pass | 1 |
| 18 | guard_ring_n_7p81x4p68 | drawn | ntap | 7.81 | 4.68 | pass | pass | pass | pass | pass | 1 |
| 19 | guard_ring_p_13p31x44p64 | drawn | ptap | 13.31 | 44.64 | pass | pass | pass | pass | pass | 1 |
| 20 | guard_ring_n_14p55x1p71 | drawn | ntap | 14.55 | 1.71 | pass | pass | pass | pass | pass | 1 |
| 21 | guard_ring_n_3p71x2p94 | drawn | ntap | 3.71 | 2.94 | pass | pass | pass | pass | pass | 1 |
| 22 | guard_ring_n_7p54x9p07 | drawn | ntap | 7.54 | 9.07 | pass | pass | pass | pass | pass | 1 |
| 23 | guard_ring_p_5p88x4p52 | drawn | ptap | 5.88 | 4.52 | pass | pass | pass | pass | pass | 1 |
| 24 | guard_ring_p_0p73x7p54 | drawn | ptap | 0.73 | 7.54 | pass | pass | pass | pass | pass | 1 |
| 25 | guard_ring_p_7p86x9p03 | drawn | ptap | 7.86 | 9.03 | pass | pass | pass | pass | pass | 1 |
| 26 | guard_ring_p_12p35x8p42 | drawn | ptap | 12.35 | 8.42 | pass | pass | pass | pass | pass | 1 |
| 27 | guard_ring_n_2p88x5p71 | drawn | ntap | 2.88 | 5.71 | pass | pass | pass | pass | pass | 1 |
| 28 | guard_ring_p_2p72x5p19 | drawn | ptap | 2.72 | 5.19 | pass | pass | pass | pass | pass | 1 |
| 29 | guard_ring_p_22p3x9p11 | drawn | ptap | 22.3 | 9.11 | pass | pass | pass | pass | pass | 1 |
| 30 | guard_ring_n_1p03x3p01 | drawn | ntap | 1.03 | 3.01 | pass | pass | pass | pass | pass | 1 |
| 31 | guard_ring_n_10p12x5p51 | drawn | ntap | 10.12 | 5.51 | pass | pass | pass | pass | pass | 1 |
| 32 | guard_ring_n_18p13x5p24 | drawn | ntap | 18.13 | 5.24 | pass | pass | pass | pass | pass | 1 |
| 33 | guard_ring_p_9p13x20p94 | drawn | ptap | 9.13 | 20.94 | pass | pass | pass | pass | pass | 1 |
| 34 | guard_ring_p_9p13x11p07 | drawn | ptap | 9.13 | 11.07 | pass | pass | pass | pass | pass | 1 |
| 35 | guard_ring_n_4p3x4p81 | drawn | ntap | 4.3 | 4.81 | pass | pass | pass | pass | pass | 1 |
| 36 | guard_ring_p_31p18x10p73 | drawn | ptap | 31.18 | 10.73 | pass | pass | pass | pass | pass | 1 |
| 37 | guard_ring_n_22p33x10p44 | drawn | ntap | 22.33 | 10.44 | pass | pass | pass | pass | pass | 1 |
| 38 | guard_ring_n_12p61x16p49 | drawn | ntap | 12.61 | 16.49 | pass | pass | pass | pass | pass | 1 |
| 39 | guard_ring_n_7p88x12p95 | drawn | ntap | 7.88 | 12.95 | pass | pass | pass | pass | pass | 1 |
| 40 | guard_ring_p_11p43x16p84 | drawn | ptap | 11.43 | 16.84 | pass | pass | pass | pass | pass | 1 |
| 41 | guard_ring_n_24p4x3p03 | drawn | ntap | 24.4 | 3.03 | pass | pass | pass | pass | pass | 1 |
| 42 | guard_ring_p_22p49x8p66 | drawn | ptap | 22.49 | 8.66 | pass | pass | pass | pass | pass | 1 |
| 43 | guard_ring_p_3p41x2p19 | drawn | ptap | 3.41 | 2.19 | pass | pass | pass | pass | pass | 1 |
| 44 | guard_ring_p_25p49x57p35 | drawn | ptap | 25.49 | 57.35 | pass | pass | pass | pass | pass | 1 |
| 45 | guard_ring_p_9p25x2p12 | drawn | ptap | 9.25 | 2.12 | pass | pass | pass | pass | pass | 1 |
| 46 | guard_ring_p_4p04x20p14 | drawn | ptap | 4.04 | 20.14 | pass | pass | pass | pass | pass | 1 |
| 47 | guard_ring_p_27p2x1p05 | drawn | ptap | 27.2 | 1.05 | pass | pass | pass | pass | pass | 1 |
| 48 | guard_ring_n_8p65x48p27 | drawn | ntap | 8.65 | 48.27 | pass | pass | pass | pass | pass | 1 |
| 49 | guard_ring_p_4p42x31p47 | drawn | ptap | 4.42 | 31.47 | pass | pass | pass | pass | pass | 1 |
| 50 | guard_ring_n_26p19x2p84 | drawn | ntap | 26.19 | 2.84 | pass | pass | pass | pass | pass | 1 |

Wall time 1.1 min on 8 local worker process(es).
