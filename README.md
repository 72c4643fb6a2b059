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
make test    # the tests, CI's short form inside them; then the not-yet-met list and
             # the listed misses (test cases kept that fail today, each with its reason)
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

Run times on this machine (8 cores; Magic 8.3.629, ngspice 45, KLayout 0.30.8), each row
naming the run that made it (all on 2026-12-17; the 2-core runs pinned with `taskset`
and `JOBS=2`, sharing the machine with other work):

| command | where, commit | time |
|---|---|---|
| `make JOBS=8`, sign-off steps from the cache, every simulation run again (the mirrors and quads at 5 corners x 3 temperatures pre and post with their Monte Carlo; the OTA and its twin at 5 corners x 3 temperatures with the Monte Carlo at each point, the stretch rows and plots) | /work checkout, 691b427 | 6.9 min (33 CPU-min) |
| `make JOBS=8` again, nothing changed (every step from the cache; the tree stays clean) | /work checkout, f999106 | 26 s |
| `make test JOBS=8` (1100 tests; the short run mostly from the cache) | /work checkout, the tests of 512836d before it was committed | 28.8 min of pytest |
| `HOME=$(mktemp -d) CI=true bash .ci/run` on a fresh clone, 2 cores (venv, the short run, every test) | fresh clone of 070eb89 (the short run now adds the OTA's offset, its CMRR against the input common mode and, at tt 27 C, the attribution) | 53.9 min (1215 tests, 0 failed); 32.0 min at fa6ed4f (1101 tests) |
| a designer's mirror, `--mode short` (the example below), `AVID_CACHE=off`, 2 cores | fresh clone, 9cbdd75 | 56 s |

Not timed since the OTA joined the default cells: `make` from an empty cache and `make
sweep`. In the 8-core run above, each of the OTA's five corner steps (both OTAs' benches
and the Monte Carlo at the corner's three temperatures) took 3.3 to 4.8 minutes; the
whole run, 33 CPU-minutes.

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
and every binding row, met or missed, with its value and limit. For the example above
(fresh clone of 9cbdd75, 2026-12-17, the command above with `--jobs 2`; exit 1):

```
VERDICT mirror_n_w3_l8_nf2_x6: FAIL | sign-off: drc_klayout PASS, drc_magic PASS, lvs PASS, geometry PASS, matching PASS, pex PASS | binding rows: ratio_error_typ met pre 1.000, post 1.001 % (limit |x| <= 2 %); ratio_error_corners pre: 1.146 % met at 3 of 15 points; 12 not measured in this run; post: 1.149 % met at 3 of 15 points; 12 not measured in this run (limit |x| <= 5 %); mismatch_sigma pre: 2.005 % MISSED at 1 of 1 points; post: 1.859 % met (limit <= 2 %); compliance pre: 0.2848 V met at 3 of 15 points; 12 not measured in this run; post: 0.2848 V met at 3 of 15 points; 12 not measured in this run (limit <= 0.5 V)
```

(W x L = 48 um2 at 250 nA: the hand analysis, printed in the datasheet, predicts a
2.6 % mismatch sigma against the 2 % limit; the 40 samples of each view give 2.0 and
1.9 %, either side of it. A short run measures 3 of the 15 corner-temperature points, so
even a cell that met every row would be INCOMPLETE; `--mode full` measures all 15.)

Each verdict is one of PASS (every sign-off step passed and every binding row met at
every point of its set, before and after extraction), FAIL (a step failed or could not
run, or a row missed at some point), INCOMPLETE (nothing failed, but some point of a
row's set was not measured in this run: a short run says "met at 3 of 15 points; 12 not
measured in this run") and SCHEMATIC ONLY (a block with no layout yet: its pre-layout
figures are judged, and it is never PASS). A missing point, a NaN or a figure the bench
could not parse is a miss with its cause named, never a pass.

Exit codes: 0 when every cell you asked for is PASS; 1 when a verdict is FAIL,
INCOMPLETE or SCHEMATIC ONLY; 2 for bad input (a spec or variants file that does not
parse, lacks a key or names an unknown corner; an impossible size; a condition the
benches cannot run with, such as `--vout 5` on a 3.3 V supply; an unknown cell, kit or
tool), refused before anything is built, one line per error naming the file or option,
the key and what is wrong (every error of a variant at once), and nothing written. The
default cells' run (`make`) ends in 0 while the OTA is SCHEMATIC ONLY: its rows stand
in the not-yet-met list instead. `python -m avidcells report --results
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
primitives' symbols, and meet every binding row before layout at every corner and
temperature; the hand-analysis milestone ([spec/ota_sym.md](spec/ota_sym.md)) set the
requirements' table against the hand analysis and kept every limit. The table is fixed:
a limit that differs from its origin's figure fails the table's load. The OTA's rows stay
in the not-yet-met list until they are met after extraction, which needs its layout.

| cell | spec | default variants | sign-off | sweep | figures |
|---|---|---|---|---|---|
| `mirror` (ratioed 1:N, dummies, ring) | [spec/mirror.yaml](spec/mirror.yaml) | 1:4 NMOS and PMOS ([xschem](xschem/mirror_nmos.sch)) | clean | [50/50](sweeps/mirror.md) | rows met, [datasheet](datasheets/mirror.md) |
| `quad` (four matched devices, a row A B C D D C B A or two cross-coupled rows) | [spec/quad.yaml](spec/quad.yaml) | both arrangements, PMOS and NMOS, at the OTA's expected input size ([xschem](xschem/quad_cc_pmos.sch)) | clean | [50/50](sweeps/quad.md) | offset sigma per pair over corners, beside Pelgrom, [datasheet](datasheets/quad.md) |
| `guard_ring` (p-tap, or n-tap in an n-well with hvi) | [spec/guard_ring.yaml](spec/guard_ring.yaml) | rings alone | clean | [50/50](sweeps/guard_ring.md) | [datasheet](datasheets/guard_ring.md) |
| `strap` (li1/met1/met2, width from its current) | [spec/strap.yaml](spec/strap.yaml) | one per layer | clean | [50/50](sweeps/strap.md) | [datasheet](datasheets/strap.md) |
| `ota_sym` (symmetric OTA, gate-gate common-mode compensation, split tails; and its twin `ota_twin`) | [spec/ota_sym.yaml](spec/ota_sym.yaml), [milestone](spec/ota_sym.md) | the default OTA and its twin, from 8 mirrors, a quad and a 3-device extractor ([xschem](xschem/ota_sym.sch), [twin](xschem/ota_twin.sch)) | schematic level: no layout yet (SCHEMATIC ONLY) | - | every binding row met pre-layout at 5 corners x 3 temperatures, the median CMRR over 40 mismatch runs at each of them; Gm, gain, UGF, supply current and the CMRR beside an independent check (the phase margin, the PSRR and the count of stable states have none), [datasheet](datasheets/ota_sym.md) |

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
50 Hz), CMRR at 50 Hz with the output held (two-source method against separate Ad and
Acm runs), PSRR at 50 Hz (no independent check), loop gain in buffer connection with
10 pF by Middlebrook's double injection (UGF against Gm/(2 pi CL); the phase margin has
no independent check), a 40-run fixed-seed mismatch Monte Carlo of the
CMRR at every corner and temperature (the same seeds at each point, each point's median,
minimum and 10th percentile of its own samples; at the same points the input offset in
buffer connection, against the held-output estimate, and the CMRR, nominal and the Monte
Carlo median, against the input common mode, mid-supply +-0.3 V, the output held at it;
at tt 27 C and sf -40 C the Monte Carlo with the mismatch on in one device group at a
time, `make attribution`, whose groups must add up to the whole), and a search for a second stable state (transients from five output voltages and a
supply ramp; the count of states is the bench's own, with no independent check). The stretch rows' benches run on both OTAs too: input noise by `.noise`
over 0.5-500 Hz (against the output noise divided by the gain, and a hand estimate from
the kit's thermal and flicker parameters), THD of a buffered 50 Hz sine at 0.1, 0.5 and
1 Vpp by the project's FFT (against ngspice's `fourier` on the same period and the static
transfer curve), the linear output range and Gm's input range (against estimates from the
operating point), and the CMRR at 50 Hz against temperature, -40 to 100 C in 10 C steps,
at each corner. `make` writes plots beside the datasheet: loop gain, CMRR and PSRR
against frequency, CMRR against temperature per corner, the Monte Carlo histogram, Gm
against the differential input, the noise density and the FFT spectrum. The hand analysis (`avidcells/hand/ota_sym.py`) holds the dissertation's
Table 1 as code; fed by ngspice's operating point it agrees with the measured pair gains
within a factor of 2 (`tests/test_ota_sym.py`). Under mismatch it holds the three terms
that convert the common mode (the tail's conductance, the body effect, the input devices'
output conductance; each pair's exponents measured by `avidcells/sim/exponents.py`) and
the offset's sources: both within a factor of 2 of the Monte Carlo at the short run's
points, and the terms within a factor of 2 of the attribution's groups. What they show,
and what the compensation buys a designer, is in [spec/ota_sym.md](spec/ota_sym.md).

Planned, in this order: the OTA's revision and layout, a class-AB output buffer, a
rail-to-rail variant and a 5 V option.

### The not-yet-met list

One list holds everything the customer's requirements ask for (and what the project
added) that is not met or not built; `make` and `make test` print it, with each row's
best figure so far. It holds:

- every binding row not met at every point of its set, before and after extraction
  (a block with no layout stands there with its pre-layout figure);
- every design target the library set itself (spec/origins.yaml, decision
  ota_revision_targets: the OTA's Monte Carlo CMRR, its common-mode reach, noise, offset
  and estimated area) not met at every point of its set; targets gate no verdict;
- every stretch row never measured (today the OTA's area), and every limit of
  `spec/origins.yaml` whose cell has no table yet (the class-AB buffer's two rows);
- every item of `spec/register.yaml` not built: cells (the class-AB buffer, the
  rail-to-rail variant, the 5 V option), views (the OTA's and twin's layouts, their
  extraction), benches (the OTA's after extraction), checks and planted faults (an OTA
  input gate shorted to its drain, the extractor's output opened in the layout). A
  built item names its evidence (a registered cell, a layout, a deck, a test function),
  checked each time the list is made.

A short run measures three of the fifteen corner-temperature points; its other points
are taken from `figures/<variant>.json`, the row figures of the last full run (`make`,
committed), only while the digest of the design inputs those figures were made from
(cells, benches, decks, hand analysis, sign-off code, kit files, tool versions) matches
the run's own; otherwise the row stays incomplete and the report says why. The
listed misses (`tests/listed_misses.yaml`: test cases that fail today, kept with their
reason and figure) are printed after the list and do not fail CI.

No release while the list holds an item: `make release` runs `release-check`, which
accepts only the results of a full run made from HEAD with a clean tree (recorded in the
results) whose list is empty, and says which run it found. `release.yaml` must exist
and say `released: true` or `false`; a missing or unreadable file is an error, never
"not released". From the release on, any item fails CI.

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
| `avidcells/spec.py` | spec tables (every key checked, every limit held against its origin), each row judged at every point of its set |
| `avidcells/status.py` | the one not-yet-met list: rows not met, stretch rows never measured, limits of cells without a table, register items not built |
| `avidcells/evidence.py` | the digest of a design's inputs, and the committed figures of a full run (`figures/`) a short run may lean on |
| `avidcells/release.py` | the release state (`release.yaml`) and whether results are of a full run of a clean HEAD |
| `avidcells/variants.py` | what a run builds: the default cells, a command-line variant, a variants file |
| `avidcells/flow.py`, `avidcells/cache.py` | the flow for any registered cell, with progress lines; finished steps kept by the digest of their inputs |
| `avidcells/sweep.py` | the fixed-seed parameter sweep of any registered cell |
| `avidcells/report.py`, `datasheet.py`, `render.py`, `provenance.py` | verdicts and exit code; datasheet pages; layout pictures; date, commit, tool and kit versions |
| `avidcells/__main__.py` | the command line: `python -m avidcells --help` |
| `benches/<cell>/*.spice` | ngspice decks a designer can run by hand (see `benches/mirror/README.md`) |
| `spec/<cell>.yaml` | one table per cell: rows, conditions, corners, corner-RC pairs, default sizes and why |
| `spec/origins.yaml` | where each limit comes from: the customer's requirements (cited by title and the row's words) or a named design decision with its reason; every table is held against it |
| `spec/register.yaml` | every cell, view, bench, check and planted fault the requirements ask for (and the project added), each with its state and evidence |
| `spec/ota_sym.md` | the OTA's hand-analysis milestone: each binding row with its reason and margin, how each circuit was read from the dissertation, what changed for 3.3 V and why |
| `figures/<variant>.json` | the row figures of the last full run of the default cells with the digest of their design inputs (written by `make`) |
| `sweeps/<cell>.md` | the sweep's report, one row per point (written by `make sweep`) |
| `benchmarks/` | `make bench`: CPU cost of the benches pre-layout and on the full and reduced networks |
| `xschem/<cell>.sch, .sym` | schematic and symbol of each default cell (written by the generator; a test holds them equal) |
| `datasheets/<cell>.md` | written by `make` from a full run, with a picture of each layout |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes (files taken from elsewhere would go in `tests/fixtures/`; none yet); `tests/listed_misses.yaml` the cases kept that fail today (none today) |

GDS, extraction output and waveforms are built under `build/` and never committed.

## Make targets

`gds`, `drc`, `lvs`, `geometry`, `pex` build the default cells and run one sign-off
step each, failing on a miss. `sim` (= `datasheet`) is the full run, `sim-short` CI's
short form (tt 27 C, ss -40 C, ff 100 C plus the Monte Carlo). `sweep`, `sweep-ci` and
`bench` are described above. `attribution` prints which device groups set the OTA's CMRR
under mismatch (tt 27 C and sf -40 C, both OTAs). `characterize` fits the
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
