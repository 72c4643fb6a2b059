# Device characterization bench

`characterize.spice` measures the kit's thick-oxide nfet and pfet for the hand-analysis
constants in `avidcells/kit.py` (`kp`, `vth`, `lambda_l`). `avidcells/sim/characterize.py`
runs it and does the fit. That module also reads `a_vt` from the kit's `sw_mm_vth0_<cell>`
parameter, so `a_vt` is not simulated here.

| prints (`RES key=value ...`) | what |
|---|---|
| `temp polarity w l id vgs gm_id vds_out iout iout_error` | op: diode at `iref` (`vgs`); gm/Id as the secant of ln Id between diodes at `iref/sqrt(1+gm_step)` and `iref*sqrt(1+gm_step)`; a copy on the diode's gate held `vout` from the rail (`iout`, `iout_error = iout/iref - 1`) |
| `temp polarity w gm_id_ac` | ac: 1 A at 1 Hz into the `iref` diode, `1/(|v(gate)| iref)`, an independent check of `gm_id` |

`polarity` is +1 for nfet and -1 for pfet. `vgs` and `vds_out` are magnitudes, and `iout` is positive for both kinds.

The conventions are those of `benches/mirror`. The deck includes `setup.spice`, which holds
the `.lib` line, the wrappers `dut_nfet`/`dut_pfet` (pins `d g s b`, parameters `w l` in um)
around the kit's cells, the `.param`/`.csparam` values `vdd iref gm_step vout l w1 w2 w3`,
and `set temps`. Each size has its own X-line. The models are subcircuits, so `alter`
cannot resize them. One `op` and one `ac` cover every device in one process.

The fit, in strong inversion (gm/Id < 10), averages over the widths:
Vov = 2/(gm/Id), Vth = Vgs - Vov, KP = 2 Id / ((W/L) Vov^2), lambda_l = L (Iout/Id - 1)/(Vds_out - Vgs).

By hand (from this folder):

    cp setup_example.spice setup.spice
    cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
    ngspice -b characterize.spice

From Python (table of kit.py against the fit; exits 1 if a constant is outside its tolerance):

    python -m avidcells.sim.characterize [--workdir build/characterize]
