# Current-mirror benches

Plain ngspice decks; `avidcells/sim/mirror.py` runs them, `avidcells/sim/ngspice.py` is the runner.

| deck | what it prints (`RES key=value ...`, one line per record) |
|---|---|
| `op.spice` | per temperature: `iout ratio ratio_error vgs` (op), `rout_ac` (1 V ac on the output at 1 Hz), `gm_id` (reference device, 1 A ac into IREF) |
| `sweep.spice` | per temperature, from a rail-to-rail DC sweep of the output: `ratio ratio_error rout compliance i0 g0` |
| `mc.spice` | per temperature and sample: `temp k seed ratio ratio_error`; seed = seed_base + k at every temperature, reproducible by its seed alone |

Conventions
- Every deck starts with `.include "setup.spice"`; the runner writes that file beside a copy of the
  deck in the run's own folder, with the kit's spinit as `.spiceinit` (ngspice reads it from the deck's folder).
- setup.spice holds the `.lib` line (corner; `*_mm` for mismatch), the DUT `.include`, the wrapper
  `.subckt bench_dut IREF OUT RAIL` that maps to the cell's pins by name, the parameters as `.param` and
  `.csparam` (`vdd iref vout n polarity vstep compliance_drop mc_runs seed_base`) and
  `set temps = ( ... )` in a small `.control` block that runs before the deck's own.
- The decks loop over `$temps` in one process (`option temp=T` before each analysis).
- All arithmetic on waveforms is done in the deck (let/meas); Python only averages the MC samples.
- `iout` is the mirror's own direction (sunk by NMOS, sourced by PMOS): a working mirror prints ratio > 0.

By hand (from this folder):

    cp setup_example.spice setup.spice
    cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
    ngspice -b op.spice          # sweep.spice the same; mc.spice wants the tt_mm section

`setup.spice` and `.spiceinit` here are ignored by git.
