# Symmetric OTA benches

Plain ngspice decks; `avidcells/sim/ota_sym.py` runs them (`run_ota_benches`), `avidcells/sim/ngspice.py`
is the runner.  Each deck loops over the setup's temperatures in one process and prints `RES key=value`
lines; the arithmetic on node voltages and currents is done in the deck.

The bench: VDD from an ideal source, the reference current `iref` sunk from IBIAS by an ideal current
source (the only ideal element besides the stimuli; the OTA's own bias diodes carry it, so it is part of
the supply current), VSS on ground, inputs at `vcm` (the setup's; mid-supply in the spec's runs, another
value to see the CMRR off mid-supply).  Where the output is "held", an ideal source keeps OUT at vdd/2
and senses the output current: the OTA's responses there are transconductances (A/V).

| deck | method | what it prints (per temperature) |
|---|---|---|
| `op.spice` | inputs and output held at vdd/2; `op` | `idd` (current out of the VDD source), `iout`; per device K of the setup's `devices`: `dev=K id gm gds gmbs vgs vds vth vdsat w l m` |
| `gain.spice` | output biased at mid-supply by a loop closed only at DC: 1 GH from OUT to INN, 1 F from INN to ground; `cl` on OUT; 1 V ac on INP | `vout_dc`; `adm_dc` (dB, at 1 Hz, far below the ~50 Hz dominant pole), `adm_re` (V/V, > 0), `ugf_ol`, `ph_ol` (open-loop, from 1 Hz .. 100 MHz, 100 points a decade); `rout` (1 A ac into OUT at 1 Hz, inputs quiet: 1/Re(admittance), so the inductor, `cl` and the output capacitance drop out) |
| `gm.spice` | output held; inputs at vcm +- vd/2 from one source VD | `gm` (DC sweep of vd over -1, 0, +1 mV, central difference at 0), `iout0`; `gm_ac` (real part of the output current per volt of vd at `fcm`), `gm_ac_mag`, `gm_ac_ph` |
| `cmrr.spice` | output held; single-frequency ac at `fcm` | (a) two sources, INP alone then INN alone: `gp gn`, `ad2 acm2 cmrr2` with Ad = (G+ - G-)/2, Acm = G+ + G-; (b) separate runs, differential (0.5 V on each input, INN's at 180 deg) and common mode (1 V on both): `ad ad_re acm cmrr`; PSRR, 1 V ac on VDD: `avdd psrr`; `ad_<node>`, `acm_<node>`: \|v(node)\| per volt of differential and of common-mode input for each internal node of `probes` |
| `loop.spice` | buffer (OUT to INN through the probe, INP at vdd/2, `cl` on OUT); Middlebrook's double injection, exact for a bilateral loop (Tian et al.): a 0 V source (voltage run) and a current source into INN's side (current run), T = (Tv Ti - 1)/(Tv + Ti + 2) | `ugf` (Hz, \|T\| falls through 1), `phase_margin` (deg, 180 + phase of T there), `loop_dc` (dB at 1 Hz) |
| `mc.spice` | output held; `*_mm` section; sample k: `setseed` seed_base + k, `mc_source`, then per temperature the differential and the common-mode ac run at `fcm` on that one draw | `k seed gm`, `k seed gcm` (A/V) |
| `startup.spice` | buffer (OUT on INN, INP at vdd/2, `cl`); transients from OUT at 0, vdd/4, vdd/2, 3vdd/4, vdd, each with the internal nodes solved with OUT held (mode 0) and with every node at 0 V (`uic`, mode 1), plus a supply ramp from 0 V (mode 2) | `run mode v0 vhold vout vlate`: where OUT started (at thold/2), ended (tstop) and stood at 0.8 tstop |

Methods, two lines each:
- **Supply current** (`op`): the current out of the VDD source with everything held at mid-supply.  Python's
  independent check, `idd_branches`, sums the drain currents of the devices whose source is the VDD pin.
- **DC gain** (`gain`): the OTA biases itself as a buffer through the inductor at DC and runs open loop for ac,
  read at 1 Hz.  Python's check: `adm_gm_rout` = 20 log10(gm_ac x rout).
- **Gm** (`gm`): slope of the held output's current over a +-1 mV symmetric differential step around
  vdd/2.  Check: `gm_ac`, the ac transconductance at `fcm`.
- **CMRR** (`cmrr`): two-source method, with the complex sum G+ + G- formed in the deck in double precision
  (at ~140 dB Acm is 1e-7 of G+, below the 6 digits an echo prints).  Check: separate differential and
  common-mode runs.
- **Loop** (`loop`): UGF and phase margin of the buffer's loop gain by double injection at the feedback
  point.  Python's check: `ugf_gm` = gm_ac/(2 pi cl).
- **Monte Carlo** (`mc`): per sample the differential and common-mode transconductances of one mismatched
  instance; Python forms each sample's CMRR (dB), the median, the minimum and the 10th percentile (linear
  between order statistics at rank 0.1 (n - 1)).
- **Single operating point** (`startup`): Python counts the distinct states the runs settled in (within
  10 mV; a run whose OUT moved more than 10 mV over the last fifth has not settled and is a state of its
  own) and reports their spread.

Time of the startup runs: 5 ms of simulated time, steps of at most 5 us (at least 1000; no wall-clock limit).  The slew
rate is about 1 uA/10 pF = 0.1 V/us, so a swing across the supply takes ~35 us, and the loop's time
constant 1/(2 pi ugf) is ~4 us.  On the reference OTA at tt 27 C the runs from the rails settled within
0.1 ms and the supply ramp (0 to vdd in 100 us, every node from 0 V) within 0.2 ms: 5 ms leave 25 times
that, and the last 1 ms shows any drift.  Each run checks it started where it was held (`vhold` = `v0`).

Parameters (from setup.spice; see `setup_example.spice`): `vdd iref cl fcm mc_runs seed_base`, and in
`.control` blocks `temps`, `devices` (the BSIM4 instance of every kit device of the cell, e.g.
`m.xdut.x1.xa.msky130_fd_pr__pfet_g5v0d10v5`: the decks' XDUT, the wrapper's X1, the cell's XA; `show`
cuts names at 21 characters, so op reads each by its full name) and `probes` (internal nets of the cell
by their path: `x tail_ab tail_cd vc`, those the cell has; reached as `v(xdut.x1.<path>)`).

Conventions and traps
- The deck starts with `.include "setup.spice"`; the runner writes that file beside a copy of the deck in
  the run's own folder, with the kit's spinit as `.spiceinit` (ngspice reads it from the deck's folder).
- The wrapper `.subckt bench_dut INP INN OUT IBIAS VDD VSS` maps to the cell's pins by name; the reference
  cells list them as OUT INN INP VSS IBIAS VDD on purpose.
- `set num_threads=1`; `option temp=T` before each analysis, and after `mc_source`, which resets it (and
  every `alter`ed ac value: mc.spice sets them again per sample).  No `.option seed`.
- A new analysis makes a new plot: each analysis's results are echoed before the next one, or reached by
  the earlier plot's name (`set plot_p = $curplot`, then `{$plot_p}.i(vout)`).
- After an analysis a bare `vdd` means the node's waveform, not the parameter: startup.spice keeps the
  supply as `vsup`.
- `meas` takes a vector name: `let adm = mag(v(out))`, then `meas ac ... when adm=1`.
- ngspice can glue an error onto a progress line ("Reference value : 0.00000e+00Error: ..."); the runner
  fails a run on the word error anywhere in its log.

By hand (from this folder):

    cp setup_example.spice setup.spice
    cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
    ngspice -b cmrr.spice        # any deck; for mc.spice use the tt_mm section and mc_runs > 0

`setup.spice` and `.spiceinit` here are ignored by git.
