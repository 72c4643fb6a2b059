# The OTA's revision: the exploration record

Candidate revisions of the OTA and its twin in raw SPICE, explored against the library's
design targets (spec/origins.yaml, decision ota_revision_targets) before any of them is
drawn from the primitives. ATTEMPTS.md records each attempt (netlist, figures, why it was
dropped or kept); spec/ota_sym.md ("The revision") gives the outcome.

- `nets/`: every netlist, the compensated OTA `<name>` and its twin `<name>_twin`
  (`ref.spice` is the committed OTA, tests/cases/ota_sym_ref.spice); `gen.py` and
  `gen_e.py` write them from the parameter sets of `cands.py`.
- `decks/`: the ngspice decks the exploration ran (`nom.spice`, `mc.spice`,
  `noisebd.spice`, `startup.spice`), each with `set num_threads=1`.
- `run.py`, `ev.py`, `full.py`, `mcstat.py`: the driver (writes each run's setup, runs
  ngspice, parses), the per-candidate evaluation and the 15-point run. Runs go to `runs/`
  beside them (not committed).

Run on this machine on 2026-12-17, on the committed OTA of c28ae23 (ngspice 45, sky130A at
$PDK_ROOT), in a scratch folder outside the flow, then copied here; not run again from this
folder. Nothing here is read by the library or its tests, and no figure here is a datasheet
figure. Each script's arguments are in its header (`full.py NETLIST SUBCKT IREF
[nom,mc,startup]`).
