# Matched-quad bench

A plain ngspice deck; `avidcells/sim/quad.py` runs it, `avidcells/sim/ngspice.py` is the runner.

| deck | what it prints (`RES key=value ...`, one line per record) |
|---|---|
| `offset.spice`, `mc_runs = 0` (plain corner section) | per temperature: `off_ab off_cd` (nominal offsets), `vgs_a..d id_a..d` (op), `gm_id_a..d vov_a..d` (1 A ac into each diode at 1 Hz; vov = 2/(gm/Id)) |
| `offset.spice`, `mc_runs > 0` (`*_mm` section) | per sample and temperature: `temp k seed off_ab off_cd`; seed = seed_base + k, reproducible by its seed alone |

Method: the input-referred offset of a pair is the difference of its gate voltages at equal drain
currents.  Each of A, B, C, D is diode-connected (a 0 V source from gate to drain, which also senses
the drain current) and forced with the same ideal current `id`; the sources (S, or SAB and SCD) and
the well or substrate sit on the rail: 0 V for NMOS, vdd for PMOS (two separate sources, so the
devices' sources cannot borrow the rail).  Equal currents, equal Vds (= Vgs), so
`off_ab = V(GA) - V(GB)` and `off_cd = V(GC) - V(GD)`, signed, in V.  A Monte Carlo sample is one
draw of the kit's mismatch (`setseed`, `mc_source`) shared by every temperature of the loop.

Pairs that share a net (the OTA's `da = dc`): the runner measures one pair per run, with the other
pair held off: its own nets go to SRC in the wrapper (gate on source, or drain on source: no current),
its bench ports stay open and its gate port goes to SRC through 1 kohm so the deck's current into it
has a path.  That run's lines for the idle pair (an offset of 0, vgs of a quarter millivolt, gm/Id of
4000) are not figures: the runner reads only the measured pair's.  An idle device whose drain is the
measured one's leaks its off current (pA at 27 C) out of the forced current: a nominal offset of
about 0.5 uV on an NMOS W 9 L 2 quad, against millivolts of mismatch.  A cell that diode-connects a device
itself (`da = ga`) is measured through its gate node; two devices of one pair on one gate or drain net
cannot be measured and are refused.

Conventions
- The deck starts with `.include "setup.spice"`; the runner writes that file beside a copy of the
  deck in the run's own folder, with the kit's spinit as `.spiceinit` (ngspice reads it from the deck's folder).
- setup.spice holds the `.lib` line (corner; `*_mm` for mismatch), the DUT `.include`, the wrapper
  `.subckt bench_dut GA GB GC GD DA DB DC DD SRC RAIL` that maps to the cell's pins by name (every
  source pin on SRC; RAIL is VDD for a PMOS quad, VSS for NMOS), the parameters as `.param` and
  `.csparam` (`vdd id polarity mc_runs seed_base`) and `set temps = ( ... )` in a small `.control`
  block that runs before the deck's own.
- The deck loops over `$temps` in one process (`option temp=T` before each analysis; after `mc_source`,
  which resets it).
- All arithmetic on node voltages is done in the deck; Python only averages the samples and takes their
  sample standard deviation (divisor runs - 1).
- Python checks that each device carried `id` (a cell that joins a gate or drain to another device's
  net fails the run) and that ngspice simulated every temperature asked for.

By hand (from this folder):

    cp setup_example.spice setup.spice
    cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
    ngspice -b offset.spice      # nominal; for the Monte Carlo set mc_runs=40 and the tt_mm section

`setup.spice` and `.spiceinit` here are ignored by git.
