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
             # temperature pre- and post-layout, write datasheets/ and print them
make test    # the tests, CI's short form inside them; then the not-yet-met list
```

`.ci/run` checks the tools and the kit, installs what is missing, and runs `make test`.
`JOBS=N` sets how many tool runs share the cores (default: `nproc`).

## Status

| cell | spec | schematic | layout | DRC (KLayout, Magic) | LVS | geometry | post-layout |
|---|---|---|---|---|---|---|---|
| `mirror_nmos` 1:4 | [spec/mirror.yaml](spec/mirror.yaml) | [xschem](xschem/mirror_nmos.sch) | `make gds` | clean | clean | pass | rows met, [datasheet](datasheets/mirror.md) |
| `mirror_pmos` 1:4 | [spec/mirror.yaml](spec/mirror.yaml) | [xschem](xschem/mirror_pmos.sch) | `make gds` | clean | clean | pass | rows met, [datasheet](datasheets/mirror.md) |
| `guard_ring` | (part of each cell) | - | `avidcells/cells/guard_ring.py` | clean | - | checked in each cell | - |
| `ota_sym` | [spec/ota_sym.yaml](spec/ota_sym.yaml) | not yet | not yet | - | - | - | every row not yet measured |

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
| `avidcells/devices.py`, `avidcells/magic.py` | device parameters checked at the edge; Magic Tcl written and run in batch, cached by parameters |
| `avidcells/layout.py` | klayout.db helpers; terminals of generated devices read from their geometry |
| `avidcells/cells/` | one primitive per file: `mirror.py`, `guard_ring.py` |
| `avidcells/hand/` | hand analysis per cell (`mirror.py`: square law with lambda, Pelgrom) |
| `avidcells/signoff/` | `drc.py`, `lvs.py`, `extract.py`, `geometry.py` |
| `avidcells/sim/` | ngspice runner, mirror benches driver, kit characterization |
| `avidcells/spec.py` | spec tables, gates, the not-yet-met list |
| `avidcells/flow.py` | the flow for the default cells; `python -m avidcells --help` |
| `benches/<cell>/*.spice` | ngspice decks a designer can run by hand (see `benches/mirror/README.md`) |
| `spec/<cell>.yaml` | one table per cell: rows, conditions, corners, corner-RC pairs, sizes and why |
| `xschem/<cell>.sch, .sym` | schematic and symbol of each default cell (written by the generator; a test holds them equal) |
| `datasheets/<cell>.md` | written by `make` from a full run |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes (files taken from elsewhere would go in `tests/fixtures/`; none yet) |

GDS, extraction output and waveforms are built under `build/` and never committed.

## Make targets

`gds`, `drc`, `lvs`, `geometry`, `pex` build the default cells and run one sign-off
step each, failing on a miss. `sim` (= `datasheet`) is the full run, `sim-short` CI's
short form (tt 27 C, ss -40 C, ff 100 C plus the Monte Carlo). `characterize` fits the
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
- All Python packages named by the project are served by the package registry; nothing
  was substituted.
