# guard_ring

Written by avidcells from a run's results; the specification is spec/guard_ring.yaml (the library's primitive; the requirements give no figures for primitives).

- Made: 2026-12-17T13:52:21Z
- Commit: 0aeff20
- Command: `python -m avidcells run --mode full --out build/full --jobs 8 --datasheets datasheets --figures figures`
- Tools: magic 8.3.629, netgen 1.5.321, ngspice 45, klayout 0.30.8, xschem 3.4.7, klayout.db (python) 0.30.12
- Kit: sky130A at /opt/pdk/sky130A (Magic tech 1.0.493, sky130_fd_pr afc63d29f811b65b9888b2133fd3348eefc92046)

## guard_ring_n_20x12

guard_ring_n_20x12: ntap guard ring around a 20 x 12 um opening, rail VDD.

Parameters: kind = ntap, width = 20.0, height = 12.0 (lengths in um); asked for in spec/guard_ring.yaml.
- the n-tap ring of the OTA-sized PMOS quad: a 20 x 12 um opening holds its four devices and their buses
- No device and no bench: the ring is judged by DRC (both decks), LVS (one pin, one net, no device) and its geometry (closed, contacted on every side at the pitch).

![guard_ring_n_20x12 layout](guard_ring_n_20x12.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of guard_ring_n_20x12: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of guard_ring_n_20x12: clean |
| LVS (netgen, kit setup) | PASS | LVS guard_ring_n_20x12 (layout) vs guard_ring_n_20x12 (schematic): clean, 0 devices, 1 nets (no devices: pins and nets compared from Magic's extraction, which netgen cannot do) |
| geometry (ring, dummies, unit count) | PASS | geometry guard_ring_n_20x12: ntap ring closed, opening 20 x 12 um, on VDD -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | no matched group |
| R+C extraction (Magic) | n/a | not applicable: no bench of this cell runs on an extracted netlist |

### Figures

None: no bench measures this cell; it is judged by its sign-off alone.

## guard_ring_p_20x12

guard_ring_p_20x12: ptap guard ring around a 20 x 12 um opening, rail VSS.

Parameters: kind = ptap, width = 20.0, height = 12.0 (lengths in um); asked for in spec/guard_ring.yaml.
- the p-tap ring of the NMOS quad of the same size
- No device and no bench: the ring is judged by DRC (both decks), LVS (one pin, one net, no device) and its geometry (closed, contacted on every side at the pitch).

![guard_ring_p_20x12 layout](guard_ring_p_20x12.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of guard_ring_p_20x12: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of guard_ring_p_20x12: clean |
| LVS (netgen, kit setup) | PASS | LVS guard_ring_p_20x12 (layout) vs guard_ring_p_20x12 (schematic): clean, 0 devices, 1 nets (no devices: pins and nets compared from Magic's extraction, which netgen cannot do) |
| geometry (ring, dummies, unit count) | PASS | geometry guard_ring_p_20x12: ptap ring closed, opening 20 x 12 um, on VSS -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | no matched group |
| R+C extraction (Magic) | n/a | not applicable: no bench of this cell runs on an extracted netlist |

### Figures

None: no bench measures this cell; it is judged by its sign-off alone.

## guard_ring_p_2x2

guard_ring_p_2x2: ptap guard ring around a 2 x 2 um opening, rail VSS.

Parameters: kind = ptap, width = 2.0, height = 2.0 (lengths in um); asked for in spec/guard_ring.yaml.
- a small ring: a few contacts per side, the corners close together
- No device and no bench: the ring is judged by DRC (both decks), LVS (one pin, one net, no device) and its geometry (closed, contacted on every side at the pitch).

![guard_ring_p_2x2 layout](guard_ring_p_2x2.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of guard_ring_p_2x2: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of guard_ring_p_2x2: clean |
| LVS (netgen, kit setup) | PASS | LVS guard_ring_p_2x2 (layout) vs guard_ring_p_2x2 (schematic): clean, 0 devices, 1 nets (no devices: pins and nets compared from Magic's extraction, which netgen cannot do) |
| geometry (ring, dummies, unit count) | PASS | geometry guard_ring_p_2x2: ptap ring closed, opening 2 x 2 um, on VSS -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | no matched group |
| R+C extraction (Magic) | n/a | not applicable: no bench of this cell runs on an extracted netlist |

### Figures

None: no bench measures this cell; it is judged by its sign-off alone.
