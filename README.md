# avid-cells

A Python library of layout primitives for SKY130 thick-oxide devices
(`sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5`), and the blocks of a
wearable ECG/EMG front end built from it.

Magic's sky130 device generators, driven in batch by Tcl that Python writes, make the
devices; klayout.db places and wires them into primitives; each primitive has an
xschem symbol and schematic written from the same parameters. Every layout is signed
off: the kit's KLayout deck (`sky130A_mr.drc`, feol + beol + offgrid) and Magic's
`drc(full)` with zero errors, netgen LVS with pins and sizes, a geometry check of guard
rings and dummies, and Magic R+C extraction with the benches run again on it.

## Two commands

On a fresh machine with the EDA tools (magic, netgen, ngspice, xschem, klayout) and
`$PDK_ROOT` holding `sky130A`, each command sets up what it needs (a `.venv` with the
packages of `requirements.txt`) and runs:

```sh
make         # build and sign off the default cells, simulate every corner and
             # temperature pre- and post-layout, write datasheets/, print the verdicts
make test    # the tests, CI's short form inside them; then the not-yet-met list
```

`.ci/run` checks the tools and the kit, installs what is missing, and runs `make test`.
`JOBS=N` sets how many tool runs share the cores (default: the cores this process may
use).

Finished steps are kept in `build/cache`, each by the digest of what it was made from
(the GDS it reads, parameters and bench conditions, decks and kit files, tool versions,
the library code that drives it): `make test` right after `make` reuses what `make`
built, a changed input runs again what depends on it, and a damaged entry is rebuilt,
never used (`avidcells/cache.py`; `AVID_CACHE=off` turns it off, `AVID_CACHE=DIR` moves
it; `make clean` removes it).

Measured on this machine (8 cores; Magic 8.3.629, ngspice 45, KLayout 0.30.8), each on
a fresh clone in the order a designer runs them (the 2-core runs shared the machine with
another 2-core run). The rows marked * were measured before the OTA joined the default
cells and were not measured again since; the OTA adds, per corner, ~2.5-3 CPU-minutes of
benches for both OTAs (12 ngspice processes), its Monte Carlo 15-19 CPU-s (40 seeds at each of the
corner's three temperatures, one process per OTA) and its plots ~3 s:

| command | 2 cores (`taskset`, `JOBS=2`) | 8 cores |
|---|---|---|
| `make` (venv set-up included; the mirrors and quads at 5 corners x 3 temperatures, pre + post, with their Monte Carlo; the rings and straps; the OTA and its twin at 5 corners x 3 temperatures with their Monte Carlo and plots; empty cache) | 6.6 min * | 3.0 min *; 6.6 min with the sign-off steps cached and every simulation run again |
| `make` again, nothing changed (every step from the cache) | 12 s * | 14 s * |
| `make test` right after `make` (the short run comes from the cache, the tests' own tool runs do not) | 16.1 min * | 15.9 min (1008 tests, `JOBS=6`) |
| `make sweep` right after `make test` (4 cells x 50 points; CI's 8 of each already cached; the OTA has no sweep) | 8.9 min * | 3.2 min * |
| `HOME=$(mktemp -d) CI=true bash .ci/run` on a fresh clone (venv, the short run, every test) | 31.1 min (1008 tests, before the review's mends) | 22.7 min (1009 tests) |
| a designer's mirror, `--mode short` (the example below) | 0.6 min * | 0.3 min * |

## A designer's own cell

Any registered cell, at sizes and conditions of your choosing, without editing a file:

```sh
.venv/bin/python -m avidcells run mirror --kind nfet --w 3 --l 8 --nf 2 --n 6 --mode short --out build/my_mirror
.venv/bin/python -m avidcells run mirror --help     # the cell's parameters and conditions
```

- Parameters of the mirror: `--kind nfet|pfet`, `--w` (um, one finger), `--l` (um),
  `--nf` (fingers, default 1), `--n` (ratio 1:n). Conditions (default: the table's,
  `spec/mirror.yaml`): `--supply`, `--iref` (A), `--vout`, `--compliance-drop`,
  `--sweep-step`. `--name` names the variant (default: one that encodes its size,
  here `mirror_n_w3_l8_nf2_x6`); `--spec FILE` judges it against another table.
- `--mode short` runs CI's short list of corners (tt 27 C, ss -40 C, ff 100 C) and the
  Monte Carlo; `--mode full` (the default) every corner at -40, 27 and 100 C.
- Several variants at once, from a small YAML file (`tests/cases/cli/variants.yaml` is
  one):

  ```yaml
  cell: mirror
  conditions: {iref: 5.0e-7}       # optional; the cell's conditions for this run
  variants:
    big_n: {kind: nfet, w: 3, l: 8, nf: 2, n: 6}
    small_p: {kind: pfet, w: 6, l: 20, n: 2}
  ```
  `python -m avidcells run --variants my_variants.yaml --mode short`

A run prints one line per finished step (`[k/N] cell step status seconds`), then the
sign-off lines, and ends with one verdict line per cell that holds every sign-off step
and every binding row, met or missed, with its value and limit. For the example above:

```
VERDICT mirror_n_w3_l8_nf2_x6: FAIL | sign-off: drc_klayout PASS, drc_magic PASS, lvs PASS, geometry PASS, pex PASS | binding rows: ratio_error_typ met pre 1.000, post 1.001 % (limit |x| <= 2 %); ratio_error_corners met pre 1.146, post 1.149 % (limit |x| <= 5 %); mismatch_sigma MISSED pre 2.005, post 1.859 % (limit <= 2 %); compliance met pre 0.2848, post 0.2848 V (limit <= 0.5 V)
```

(W x L = 48 um2 at 250 nA: the hand analysis, printed in the datasheet, predicts a
2.6 % mismatch sigma against the 2 % limit.)

Exit codes: 0 when every step and binding row is met; 1 when a sign-off step fails, a
step could not run, or a binding row of a cell you asked for is missed; 2 for bad input
(a spec or variants file that does not parse, lacks a key or names an unknown corner; an
impossible size; an unknown cell, kit or tool), with one line naming the file, the key
and what is wrong, and nothing written. `python -m avidcells report --results
DIR/results` prints the verdicts of a finished run again.

Where things land (never in the committed `datasheets/`):

| what | default cells (`make`, `make test`) | a designer's run |
|---|---|---|
| GDS | `build/full/<cell>/layout/<cell>.gds` (`build/short/...` for the tests) | `<out>/<variant>/layout/<variant>.gds` |
| xschem views, LVS and R+C netlists | `build/<mode>/<cell>/{xschem,lvs,pex,sim_netlist}/` | `<out>/<variant>/...` |
| results (JSON, every figure) | `build/<mode>/results/` | `<out>/results/` |
| finished steps, kept by digest | `build/cache/` | `build/cache/` (shared) |
| sweep points | `build/sweep/<cell>/<point>/` | `--out DIR` |
| datasheets and layout pictures | `datasheets/` (committed, written by `make`) | `<out>/datasheets/` |

`<out>` defaults to `build/designs/<variant>` (or the variants file's name).

## Every size it accepts: the sweep

```sh
make sweep              # every registered cell, 50 fixed-seed legal parameter sets each
make sweep-ci           # CI's fixed subset, the first 8 points (make test runs it too)
.venv/bin/python -m avidcells sweep mirror --points 80 --seed 7 --jobs 4 --out build/my_sweep
```

A cell says where its legal sets lie (`sweep_space`: one axis per parameter and the edge
points every sweep holds: for the mirror the kit's smallest W and L, the models' longest
L, and the tallest fingers its check accepts in a short and in the longest row); the
sweep draws the rest with a fixed seed and keeps only what the cell's check accepts.
Each point is built and signed off alone (KLayout deck with feol, beol and offgrid,
Magic `drc(full)`, netgen LVS, the geometry check), one progress line per point, one
verdict line per cell, exit 1 if any point fails. The report, one row per point, is
committed: [sweeps/mirror.md](sweeps/mirror.md). Points run on a local pool of `JOBS`
processes, or on an existing Dask cluster (`make sweep SCHEDULER=tcp://host:8786`, when
`distributed` is installed; its workers need this checkout, the tools and the kit).

What the mirror refuses, and why: a W or L that is an odd multiple of the 0.005 um grid
(the kit's generator centres each device, so it would draw it 0.005 um larger, and
netgen's 1 % would not notice); tall fingers in a wide row whose centre would lie
farther from the ring's taps than the 15 um of Magic's latch-up rules LU.2/LU.3 (the
message names the tallest finger that fits: the same width fits as more, shorter
fingers).

## Post-layout cost

The benches run on a reduced R+C network: resistance on the signal nets, capacitance
everywhere, the rails (whose drop at these currents is far below any limit) without
resistors; 1,440 resistors against 8,833 for the 1:4 NMOS mirror. Every extracted netlist
is checked before a bench sees it: each device terminal reaches its net (Magic's LVS
extraction is the reference), and each coupling capacitance is counted once (Magic's
extresist also adds it to both nets' substrate capacitance; the copies are removed and
the per-net totals held against the C-only extraction). A test compares every figure of
both default mirrors on the full and the reduced network at tt 27 C. `make bench` prints
the CPU cost of each bench pre-layout, on the full network and on the reduced one.

## The process kit

The kit is chosen by the environment: `PDK_ROOT` is the folder that holds the kits and
`PDK` the kit's name (default `sky130A`, the only kit this library knows; any other name
is refused with one line). `python -m avidcells check` prints the tools and the kit it
found.

## Status

What exists today: four primitives on one cell interface, each signed off (KLayout deck,
Magic `drc(full)`, netgen LVS, geometry, matching read from the GDS) and clean over a
50-point sweep of the sizes it accepts; the mirror and the quad are simulated pre- and
post-layout. The OTA and its uncompensated twin exist at schematic level, drawn from the
primitives' symbols, and meet every binding row before layout; the hand-analysis
milestone ([spec/ota_sym.md](spec/ota_sym.md)) confirmed the brief's table, which is now
fixed. Its rows stay in the not-yet-met list until they are met after extraction (the
layout issue).

| cell | spec | default variants | sign-off | sweep | figures |
|---|---|---|---|---|---|
| `mirror` (ratioed 1:N, dummies, ring) | [spec/mirror.yaml](spec/mirror.yaml) | 1:4 NMOS and PMOS ([xschem](xschem/mirror_nmos.sch)) | clean | [50/50](sweeps/mirror.md) | rows met, [datasheet](datasheets/mirror.md) |
| `quad` (four matched devices, a row A B C D D C B A or two cross-coupled rows) | [spec/quad.yaml](spec/quad.yaml) | both arrangements, PMOS and NMOS, at the OTA's expected input size ([xschem](xschem/quad_cc_pmos.sch)) | clean | [50/50](sweeps/quad.md) | offset sigma per pair over corners, beside Pelgrom, [datasheet](datasheets/quad.md) |
| `guard_ring` (p-tap, or n-tap in an n-well with hvi) | [spec/guard_ring.yaml](spec/guard_ring.yaml) | rings alone | clean | [50/50](sweeps/guard_ring.md) | [datasheet](datasheets/guard_ring.md) |
| `strap` (li1/met1/met2, width from its current) | [spec/strap.yaml](spec/strap.yaml) | one per layer | clean | [50/50](sweeps/strap.md) | [datasheet](datasheets/strap.md) |
| `ota_sym` (symmetric OTA, gate-gate common-mode compensation, split tails; and its twin `ota_twin`) | [spec/ota_sym.yaml](spec/ota_sym.yaml), [milestone](spec/ota_sym.md) | the default OTA and its twin, from 8 mirrors, a quad and a 3-device extractor ([xschem](xschem/ota_sym.sch), [twin](xschem/ota_twin.sch)) | schematic level: no layout yet | - | every binding row met pre-layout at 5 corners x 3 temperatures and over 40 mismatch runs, each figure beside its independent check, [datasheet](datasheets/ota_sym.md) |

The quad: `python -m avidcells run quad --kind pfet --w 2 --l 4 --units 2 --arrangement cc`
(or `row`); each device has its own gate and drain (`--ga ... --dd`, default GA..GD,
DA..DD), the sources one net or two (`--sab`, `--scd`, default S); equal names tie
terminals. Every unit drops to its net's track with the same metal length and via count,
so the two devices of a pair (A-B, C-D) are routed alike. The matching report (each
device's centroid and its distance from the group's, each unit's orientation, dummies at
the row ends, well and diffusion-end distances, the routing length and via count of a
pair's gate and drain nets) is printed in each datasheet and gates sign-off; a pair whose
drain is tied to another device's (the OTA's T1 and T1b) is reported, not gated, because
the report measures whole nets.

The OTA: `spec/ota_sym.yaml` holds every size with its reason; a designer's OTA takes
the same parameters (`python -m avidcells run ota_sym --help`; every size defaults to the
table's, so `--out-ratio 2` alone re-sizes one thing). Its benches (`benches/ota_sym/`,
each a deck to run by hand) run on both OTAs: supply current (against the sum of the
branch currents), open-loop DC gain (against Gm x Rout), Gm by a DC sweep (against AC at
50 Hz), CMRR and PSRR at 50 Hz with the output held (two-source method against separate
Ad and Acm runs), loop gain in buffer connection with 10 pF by Middlebrook's double
injection (UGF against Gm/(2 pi CL)), a 40-run fixed-seed mismatch Monte Carlo of the
CMRR at every corner and temperature (the same seeds at each point, each point's median,
minimum and 10th percentile of its own samples), and a search for a second stable state (transients from five output voltages and a
supply ramp). The stretch rows' benches run on both OTAs too: input noise by `.noise`
over 0.5-500 Hz (against the output noise divided by the gain, and a hand estimate from
the kit's thermal and flicker parameters), THD of a buffered 50 Hz sine at 0.1, 0.5 and
1 Vpp by the project's FFT (against ngspice's `fourier` on the same period and the static
transfer curve), the linear output range and Gm's input range (against estimates from the
operating point), and the CMRR at 50 Hz against temperature, -40 to 100 C in 10 C steps,
at each corner. `make` writes plots beside the datasheet: loop gain, CMRR and PSRR
against frequency, CMRR against temperature per corner, the Monte Carlo histogram, Gm
against the differential input, the noise density and the FFT spectrum. The hand analysis (`avidcells/hand/ota_sym.py`) holds the dissertation's
Table 1 as code; fed by ngspice's operating point it agrees with the measured pair gains
within a factor of 2 (`tests/test_ota_sym.py`).

Planned, in this order (the project's issues): the OTA's layout, a class-AB output
buffer, a rail-to-rail variant and a 5 V option.

The one list of binding rows not yet met is printed at the end of `make test` and
`make`; stretch rows are printed with their values and gate nothing. No release is cut
(`make release`) while that list holds a row; `release.yaml` records a release, and from
then on a miss fails CI.

## Layout of the repository

The folders follow the data: parameters -> devices -> primitives -> blocks -> GDS ->
sign-off -> figures -> spec verdicts.

| where | what |
|---|---|
| `avidcells/kit.py` | kit facts: layers, rule values, devices and their hand-analysis constants, paths of decks and rc files |
| `avidcells/devices.py`, `avidcells/magic.py` | device parameters checked at the edge; Magic Tcl written and run in batch, devices cached by digest |
| `avidcells/layout.py` | klayout.db helpers; terminals of generated devices and pin texts read from their geometry |
| `avidcells/cells/base.py` | the one cell interface: parameters, conditions, layout, xschem views, geometry check, benches, datasheet words and marks |
| `avidcells/cells/` | one cell per file (`mirror.py`, `quad.py`, `guard_ring.py`, `strap.py`; the block `ota_sym.py`, at schematic level); `__init__.py` registers them |
| `avidcells/hand/` | hand analysis per cell (`mirror.py`: square law with lambda, Pelgrom; `quad.py`: Pelgrom offset per pair; `ota_sym.py`: the dissertation's Table 1, the twin's gains, the extractor, the OTA's sizing and predicted figures) |
| `avidcells/signoff/` | `drc.py`, `lvs.py`, `extract.py` (reduced and full R+C), `rcnet.py` (connectivity and coupling checks of extracted netlists), `geometry.py` (units, sizes, ring contacts and latch-up distance read from a GDS), `matching.py` (the matching report) |
| `avidcells/sim/` | ngspice runner, the mirror's, the quad's and the OTA's bench drivers (`ota_sym.py` the binding rows, `ota_noise.py`, `ota_thd.py`, `ota_sweeps.py` the stretch rows and the sweep, `curves.py` the curves a bench leaves for the plots), kit characterization |
| `avidcells/plots.py` | the OTA's plots, drawn from its benches' curves with matplotlib |
| `avidcells/spec.py` | spec tables (every key checked), gates, the not-yet-met list |
| `avidcells/variants.py` | what a run builds: the default cells, a command-line variant, a variants file |
| `avidcells/flow.py`, `avidcells/cache.py` | the flow for any registered cell, with progress lines; finished steps kept by the digest of their inputs |
| `avidcells/sweep.py` | the fixed-seed parameter sweep of any registered cell |
| `avidcells/report.py`, `datasheet.py`, `render.py`, `provenance.py` | verdicts and exit code; datasheet pages; layout pictures; date, commit, tool and kit versions |
| `avidcells/__main__.py` | the command line: `python -m avidcells --help` |
| `benches/<cell>/*.spice` | ngspice decks a designer can run by hand (see `benches/mirror/README.md`) |
| `spec/<cell>.yaml` | one table per cell: rows, conditions, corners, corner-RC pairs, default sizes and why |
| `spec/origins.yaml` | where each limit was set (the brief, or the issue), held against every table |
| `spec/ota_sym.md` | the OTA's hand-analysis milestone: each binding row confirmed with its reason, how each circuit was read from the dissertation, what changed for 3.3 V and why |
| `sweeps/<cell>.md` | the sweep's report, one row per point (written by `make sweep`) |
| `benchmarks/` | `make bench`: CPU cost of the benches pre-layout and on the full and reduced networks |
| `xschem/<cell>.sch, .sym` | schematic and symbol of each default cell (written by the generator; a test holds them equal) |
| `datasheets/<cell>.md` | written by `make` from a full run, with a picture of each layout |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes (files taken from elsewhere would go in `tests/fixtures/`; none yet) |

GDS, extraction output and waveforms are built under `build/` and never committed.

## Make targets

`gds`, `drc`, `lvs`, `geometry`, `pex` build the default cells and run one sign-off
step each, failing on a miss. `sim` (= `datasheet`) is the full run, `sim-short` CI's
short form (tt 27 C, ss -40 C, ff 100 C plus the Monte Carlo). `sweep`, `sweep-ci` and
`bench` are described above. `characterize` fits the
kit constants the hand analysis uses and compares them with `kit.py`. `report` prints
the verdicts of the last short run.

## Conventions

- Post-layout benches pair each process corner with Magic's extraction style: tt with
  `ngspice()`, ss with `ngspice(hrhc)`, ff with `ngspice(lrlc)`; sf and fs with nominal
  RC (they skew the devices, not the wiring). The pairs live in each spec table.
- ngspice runs with `set num_threads=1`, the kit's `combined` model library, and fixed
  Monte Carlo seeds (`setseed` + `mc_source`, one process, each sample reproducible by its
  seed).
- The g5v0d10v5 models are binned up to L = 20 um; longer devices are refused.
- The sf/fs corner names of the kit are reversed for these devices (sf gives the fast
  NMOS); figures are labelled by the kit's corner name.
- Python packages: klayout, PyYAML, pytest, matplotlib (the layout pictures and the
  plots) and numpy (the FFT of the THD bench), all served by the package registry;
  nothing was substituted.
