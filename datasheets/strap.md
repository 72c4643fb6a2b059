# strap

Written by avidcells from a run's results; the specification is spec/strap.yaml (the library's primitive; the requirements give no figures for primitives).

- Made: 2026-12-17T13:52:21Z
- Commit: 0aeff20
- Command: `python -m avidcells run --mode full --out build/full --jobs 8 --datasheets datasheets --figures figures`
- Tools: magic 8.3.629, netgen 1.5.321, ngspice 45, klayout 0.30.8, xschem 3.4.7, klayout.db (python) 0.30.12
- Kit: sky130A at /opt/pdk/sky130A (Magic tech 1.0.493, sky130_fd_pr afc63d29f811b65b9888b2133fd3348eefc92046)

## strap_met1_bus

strap_met1_bus: met1 strap 20 um long for 0.001 mA.

Parameters: layer = met1, length = 20.0, current = 1e-06, end_layer = same (lengths in um); asked for in spec/strap.yaml.
- a signal bus of the OTA-sized quad: 1 uA needs no more than metal 1's minimum width
- Width 0.14 um: the larger of met1's minimum 0.14 um and 0.001 mA over its DC limit 2.8 mA/um (kit.py, Tj 90 C). Both ends are pins of its one net A: LVS checks they are one net.

![strap_met1_bus layout](strap_met1_bus.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of strap_met1_bus: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of strap_met1_bus: clean |
| LVS (netgen, kit setup) | PASS | LVS strap_met1_bus (layout) vs strap_met1_bus (schematic): clean, 0 devices, 1 nets (no devices: pins and nets compared from Magic's extraction, which netgen cannot do) |
| geometry (ring, dummies, unit count) | PASS | geometry strap_met1_bus: met1 strap, 0.14 um needed for 1e-06 A -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | no matched group |
| R+C extraction (Magic) | n/a | not applicable: no bench of this cell runs on an extracted netlist |

### Figures

None: no bench measures this cell; it is judged by its sign-off alone.

## strap_met2_rail

strap_met2_rail: met2 strap 40 um long for 2 mA, ends on met1.

Parameters: layer = met2, length = 40.0, current = 0.002, end_layer = met1 (lengths in um); asked for in spec/strap.yaml.
- a rail carrying 2 mA: 0.72 um of metal 2; 7 vias needed at each end where it drops to metal 1, drawn as 2 across by 4 along
- Width 0.72 um: the larger of met2's minimum 0.14 um and 2 mA over its DC limit 2.8 mA/um (kit.py, Tj 90 C). Both ends are pins of its one net A: LVS checks they are one net.

![strap_met2_rail layout](strap_met2_rail.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of strap_met2_rail: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of strap_met2_rail: clean |
| LVS (netgen, kit setup) | PASS | LVS strap_met2_rail (layout) vs strap_met2_rail (schematic): clean, 0 devices, 1 nets (no devices: pins and nets compared from Magic's extraction, which netgen cannot do) |
| geometry (ring, dummies, unit count) | PASS | geometry strap_met2_rail: met2 strap, 0.72 um needed for 0.002 A, cuts per end [{'via': 8}, {'via': 8}] -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | no matched group |
| R+C extraction (Magic) | n/a | not applicable: no bench of this cell runs on an extracted netlist |

### Figures

None: no bench measures this cell; it is judged by its sign-off alone.

## strap_li1_to_met2

strap_li1_to_met2: li1 strap 10 um long for 0.5 mA, ends on met2.

Parameters: layer = li1, length = 10.0, current = 0.0005, end_layer = met2 (lengths in um); asked for in spec/strap.yaml.
- li1 at 0.5 mA (0.63 um) rising to metal 2 through stacked mcon and via arrays
- Width 0.63 um: the larger of li1's minimum 0.17 um and 0.5 mA over its DC limit 0.8 mA/um (kit.py, Tj 90 C). Both ends are pins of its one net A: LVS checks they are one net.

![strap_li1_to_met2 layout](strap_li1_to_met2.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of strap_li1_to_met2: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of strap_li1_to_met2: clean |
| LVS (netgen, kit setup) | PASS | LVS strap_li1_to_met2 (layout) vs strap_li1_to_met2 (schematic): clean, 0 devices, 1 nets (no devices: pins and nets compared from Magic's extraction, which netgen cannot do) |
| geometry (ring, dummies, unit count) | PASS | geometry strap_li1_to_met2: li1 strap, 0.63 um needed for 0.0005 A, cuts per end [{'mcon': 2, 'via': 2}, {'mcon': 2, 'via': 2}] -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | no matched group |
| R+C extraction (Magic) | n/a | not applicable: no bench of this cell runs on an extracted netlist |

### Figures

None: no bench measures this cell; it is judged by its sign-off alone.
