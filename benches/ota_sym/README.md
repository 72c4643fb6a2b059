# Symmetric OTA benches

Plain ngspice decks; `avidcells/sim/ota_sym.py` runs them (`run_ota_benches`), `avidcells/sim/ngspice.py`
is the runner.  Each deck loops over the setup's temperatures in one process and prints `RES key=value`
lines; the arithmetic on node voltages and currents is done in the deck.

The bench: VDD from an ideal source, the reference current `iref` sunk from IBIAS by an ideal current
source (the only ideal element besides the stimuli; the OTA's own bias diodes carry it, so it is part of
the supply current), VSS on ground, inputs at `vcm` (the setup's; mid-supply in the spec's runs, another
value to see the CMRR off mid-supply).  Where the output is "held", an ideal source keeps OUT at vdd/2
and senses the output current: the OTA's responses there are transconductances (A/V).  `cmrr.spice`,
`mc.spice` and `mc_draws.spice` hold it at the setup's `vhold` instead, vdd/2 unless the run asks for
another value (`avidcells/sim/ota_cm.py` holds it at the input common mode in its sweep).

| deck | method | what it prints (per temperature) |
|---|---|---|
| `op.spice` | inputs and output held at vdd/2; `op` | `idd` (current out of the VDD source), `iout`; per device K of the setup's `devices`: `dev=K id gm gds gmbs vgs vds vth vdsat w l m` |
| `gain.spice` | output biased at mid-supply by a loop closed only at DC: 1 GH from OUT to INN, 1 F from INN to ground; `cl` on OUT; 1 V ac on INP | `vout_dc`; `adm_dc` (dB, at 1 Hz, far below the ~50 Hz dominant pole), `adm_re` (V/V, > 0), `ugf_ol`, `ph_ol` (open-loop, from 1 Hz .. 100 MHz, 100 points a decade); `rout` (1 A ac into OUT at 1 Hz, inputs quiet: 1/Re(admittance), so the inductor, `cl` and the output capacitance drop out) |
| `gm.spice` | output held; inputs at vcm +- vd/2 from one source VD | `gm` (DC sweep of vd over -1, 0, +1 mV, central difference at 0), `iout0`; `gm_ac` (real part of the output current per volt of vd at `fcm`), `gm_ac_mag`, `gm_ac_ph` |
| `cmrr.spice` | output held; single-frequency ac at `fcm` | (a) two sources, INP alone then INN alone: `gp gn`, `ad2 acm2 cmrr2` with Ad = (G+ - G-)/2, Acm = G+ + G-; (b) separate runs, differential (0.5 V on each input, INN's at 180 deg) and common mode (1 V on both): `ad ad_re acm cmrr`; PSRR, 1 V ac on VDD: `avdd psrr`; `ad_<node>`, `acm_<node>`: \|v(node)\| per volt of differential and of common-mode input for each internal node of `probes`; (c) against frequency, 1 Hz .. 1 MHz, 20 points a decade on a grid through `fcm`: INP alone, INN alone, VDD alone, as `CRV f cmrr psrr` lines (dB; CMRR by (a), PSRR with (a)'s Ad), the curve `cmrr_psrr_f` |
| `loop.spice` | buffer (OUT to INN through the probe, INP at vdd/2, `cl` on OUT); Middlebrook's double injection, exact for a bilateral loop (Tian et al.): a 0 V source (voltage run) and a current source into INN's side (current run), T = (Tv Ti - 1)/(Tv + Ti + 2) | `ugf` (Hz, \|T\| falls through 1), `phase_margin` (deg, 180 + phase of T there), `loop_dc` (dB at 1 Hz); every 5th point of the sweep (20 a decade) as `CRV f tdb tph` lines (\|T\| in dB, its continuous phase in deg), the curve `loop_gain` with marks `ugf` and `phase_margin` |
| `cmrr_temp.spice` | cmrr.spice's method (a) alone, output held, at `fcm`; the setup's `temps` (the sweep's: -40 .. 100 C in steps of 10 C, 15 points) in one process | `ad2 acm2 cmrr2` per temperature; the driver (`avidcells/sim/ota_sweeps.py`) makes the figures `cmrr_50hz_tsweep` and the curve `cmrr_temp` (x: temperature) per DUT and corner |
| `mc.spice` | output held (at `vhold`); `*_mm` section; sample k: `setseed` seed_base + k, `mc_source`, then per temperature the differential and the common-mode ac run at `fcm` on that one draw | `k seed gm`, `k seed gcm gcm_re gcm_im` (A/V; the common-mode output current's magnitude and its real and imaginary parts) |
| `mc_draws.spice` | mc.spice's seeds, loop and operating point (inputs at `vcm`, output held at `vhold`), an `op` per temperature | per sample and device K of `devices`: `k seed dev delvto id` (the BSIM4 instance's threshold shift, which holds the kit's mismatch draw, and its drain current): the check of the attribution's method |
| `startup.spice` | buffer (OUT on INN, INP at vdd/2, `cl`); transients from OUT at 0, vdd/4, vdd/2, 3vdd/4, vdd, each with the internal nodes solved with OUT held (mode 0) and with every node at 0 V (`uic`, mode 1), plus a supply ramp from 0 V (mode 2) | `run mode v0 vhold vout vlate`: where OUT started (at thold/2), ended (tstop) and stood at 0.8 tstop |
| `noise.spice` | output biased at mid-supply by gain.spice's DC-only loop (1 GH OUT to INN, 1 F INN to ground), nothing on OUT, `noise v(out) vinp`; a `noise` run over the band 0.5 .. 500 Hz for the integrals, another over 0.1 Hz .. 10 kHz (20 points a decade) for the spectrum, and an `ac` sweep on the same points | `vout_dc`; `band_lo band_hi vn_in_rms vn_out_rms` (V rms over the band); `vn_in_1hz vn_in_10hz vn_in_100hz vn_in_1khz` (V/sqrt(Hz)), `gain_10hz` (V/V); the spectrum as `CRV f vn_out vn_in gain` lines |
| `thd.spice` | buffer (OUT on INN, `cl` on OUT), INP = vcm + (vpp/2) sin(2 pi 50 Hz t) for each amplitude of `thd_vpp` (0.1 0.5 1 Vpp); a linear RC of tau 4 us on INP (REF) for the floor; `tran` from the operating point over 3 periods, steps of at most T/1000; then a DC sweep of INP over vcm +- (max vpp/2 + 10 mV) in 2 mV steps | per run `run vpp fsig nper`, ngspice's `fourier 50 v(out) v(ref)` printout (last period, 200 points, harmonics 0..9), `samples`; files `thd_<T>_<run>.txt` (the transient linearized onto T/1000 steps: time, vo, vr, less vcm) and `thd_static_<T>.txt` (vin, vo), `static_points` |
| `linrange.spice` | two copies of the OTA: XDUT with the output held and inputs at vcm +- vd/2 (gm.spice's), XBUF a buffer (OUTB on its INN) driven from INB; `op`, then DC sweeps of vd over +-0.5 V (2.5 mV steps) and of INB over 0 .. vdd (10 mV steps) | op.spice's `dev=K ...` lines of XDUT; files `linrange_gm_<T>.txt` (vd, io) and `linrange_buf_<T>.txt` (vin, vo); `gm_points`, `buf_points` |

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
- **CMRR against frequency** (`cmrr`, part c): the two-source method over 1 Hz .. 1 MHz; the sweep's ends sit on whole
  steps from `fcm`, so its point there is the single-frequency run's (a test holds `cmrr_50hz` and `psrr_50hz` to it).
- **CMRR against temperature** (`cmrr_temp`): the two-source method at `fcm`, 15 temperatures in one process.  Check:
  cmrr.spice's `cmrr_50hz` (another process) at -40, 27 and 100 C within 0.5 dB (27 C between the sweep's 20 and 30).
- **Loop** (`loop`): UGF and phase margin of the buffer's loop gain by double injection at the feedback
  point.  Python's check: `ugf_gm` = gm_ac/(2 pi cl).
- **Mismatch by device group** (`mc` on copies of the netlist, `avidcells/sim/ota_cm.py`): the kit's g5v0d10v5
  models divide each device's mismatch draw by sqrt(l w mult) and take the multiplicity from the X line's `m`
  alone, so a copy whose group devices carry `mult` x 1e12 (`m` unchanged) keeps every size, current and draw
  but the group's, which falls to 1e-6.  One run per group with only that group on, one with all, one with
  none; each group's median CMRR and mean-square common-mode transconductance, and the check that the groups'
  mean squares add up to the all-on one (see the module's docstring).  Check: `mc_draws` shows the other
  devices' draws unchanged per seed, and with every group off the nominal section's currents.
- **CMRR against the input common mode** (`cmrr` and `mc` at vcm = vdd/2 - 0.3 .. + 0.3 V, output held at
  vcm, `ota_cm.py`): at vdd/2 the same figures as the flow's `cmrr_50hz` and median; the range where a limit
  holds is read from them.
- **Monte Carlo** (`mc`): per sample the differential and common-mode transconductances of one mismatched
  instance, at each temperature of `set temps` (one process per corner and DUT; sample k is the same draw,
  seed seed_base + k, at every temperature and corner); Python forms each sample's CMRR (dB) and, per
  corner and temperature, the median, the minimum and the 10th percentile (linear between order
  statistics at rank 0.1 (n - 1)) of that point's samples alone.
- **Single operating point** (`startup`): Python counts the distinct states the runs settled in (within
  10 mV; a run whose OUT moved more than 10 mV over the last fifth has not settled and is a state of its
  own) and reports their spread.
- **Noise** (`noise`): ngspice's input-referred integral over 0.5 .. 500 Hz (`inoise_total`, from the band's
  own run), open loop with nothing on OUT, so the gain is flat over the band.  Python's checks
  (`avidcells/sim/ota_noise.py`): the output density over the ac gain point by point, integrated as ngspice
  integrates (a power law between points), `vn_check_out_over_gain`; the output integral over the gain at 10
  Hz, `vn_check_flat_gain`, right only because the gain moves under 1 % over the band; and the hand estimate
  (`hand/ota_sym.py`: thermal and the kit's BSIM4 unified flicker model per device, tt), `vn_hand`.  A `noise`
  run leaves two plots, the spectra and then the totals: the deck reaches the spectra by `setplot previous`;
  `meas` does not take a noise analysis, so the spot densities are read at grid points.
- **THD** (`thd`): the last of three periods (the first settles, ~5000 loop time constants; the second must give
  the same THD), one whole period with a rectangular window, 1000 samples; THD = sqrt(sum of harmonics 2..9
  squared)/fundamental by the driver's FFT (`avidcells/sim/ota_thd.py`), as fourier sums them.  Checks:
  ngspice's `fourier` on the same period within a factor 2; the static curve (the sine through the DC sweep,
  valid while the distortion has no memory: far below the UGF and the internal poles) at 0.1 Vpp within a
  factor 2; the floor, the RC's THD by both methods (~1e-10, ~2e-7 where a clipping OTA forces uneven
  steps), at least 10 times under every compared figure.  ~10 s a run of three amplitudes, 5 s of it the
  models.
- **Linear ranges** (`linrange`): the output range is the input span around vcm where |dVout/dVin - 1| <= 1 %
  in buffer connection, mapped to the output; the Gm range the differential span around 0 where Gm(vd) stays
  within 10 % of its peak.  Checks (`ota_thd.py`): from the printed operating point, the output devices'
  |vdsat| and the common-mode range of the input pair and of the compensation pair (VC = vdd - vcm), each
  device's headroom |vds| - |vdsat| times 1 + gmbs/gm; for Gm, the smaller of the square law's 10 % point
  (1.02 Vov, Vov = 2/(gm/Id)) and the load mirrors starving (4 I_branch/Gm, which comes first here).

Input offset under mismatch (`offset.spice`, run by `avidcells/sim/ota_offset.py`, `run_offset`): mc.spice's
seeds and loop (sample k: `setseed` seed_base + k, `mc_source`, the `*_mm` section; the same draw as mc.spice's
sample k), and per draw and temperature the OTA in buffer connection (OUT on INN, INP at vcm, `cl` on OUT), an `op`:
`vos` = V(out) - V(inp), the figure (`offset_mc` per seed, `offset_mean`, `offset_sigma` with divisor n - 1).  Its
check, on the same draw, with OUT (and so INN) held at vcm through a 1 ohm resistor that the deck then alters to
1e15 ohm to free it: the held output current over Gm from a +-1 mV DC step of INP (`offset_check_mc`, `_sigma`,
`_worst`).  Held and free differ to first order by vos (1/A - 1/CMRR_dc), ~0.1 % at A ~ 60 dB: each sample's check
must lie within 1 % of |vos| + 1 uV (`check_problems`); the held current over its slope along the buffer's own
feedback path (the hold stepped +-1 mV) includes both terms and meets vos to second order (`offset_linear_worst`).
Measured (seeds 2000-2039): sigma 4.618 mV (ota_sym) and 2.309 mV (ota_twin) at tt 27 C, 4.731 and 2.366 mV at
sf -40 C; check and figure 0.15 % apart at worst at tt 27 C, 0.22 % at sf -40 C (24 uV at an 11 mV sample); the
mean -0.14 +- 0.73 and -0.32 +- 0.75 mV (ota_sym; the nominal devices' +0.31 and +0.19 mV).  Per seed the twin's
offset is the compensated OTA's divided by 1.97 .. 2.08: the same draws land on the same devices at the same
operating point, and the twin has twice the Gm (C and D add mismatch current to the compensated OTA, no Gm).

Time of the startup runs: 5 ms of simulated time, steps of at most 5 us (at least 1000; no wall-clock limit).  The slew
rate is about 1 uA/10 pF = 0.1 V/us, so a swing across the supply takes ~35 us, and the loop's time
constant 1/(2 pi ugf) is ~4 us.  On the reference OTA at tt 27 C the runs from the rails settled within
0.1 ms and the supply ramp (0 to vdd in 100 us, every node from 0 V) within 0.2 ms: 5 ms leave 25 times
that, and the last 1 ms shows any drift.  Each run checks it started where it was held (`vhold` = `v0`).

Parameters (from setup.spice; see `setup_example.spice`): `vdd vcm vhold iref cl fcm mc_runs seed_base`, and in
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
