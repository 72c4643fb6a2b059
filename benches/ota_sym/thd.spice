* Symmetric OTA: total harmonic distortion of a 50 Hz sine in buffer connection.
*
* OUT is tied to INN, cl loads OUT, INP carries vcm + (vpp/2) sin(2 pi fsig t).  A linear RC of
* the buffer's own time constant (tau_ref = 4 us ~ 1/(2 pi ugf) of the reference OTA) hangs
* on INP as REF: it goes through the same steps, the same `fourier` and the same window, so
* its THD is the method's numerical floor.
*
* Time: the transient starts from the operating point with INP at vcm (the sine's value at
* t = 0) and runs three periods, with steps of at most T/nper (T = 1/fsig).  The only
* transient the sine's start excites dies with the loop's time constant, ~4 us here, and
* its largest slope, pi fsig vpp = 160 V/s at 1 Vpp, is ~1/600 of the ~0.1 V/us slew rate:
* the first period (20 ms, ~5000 time constants) is left to settle, the second is a check
* (its THD must equal the third's), the third is the analysed window.  The window holds one
* whole period, so a rectangular window needs no taper and every harmonic falls on a bin.
* On the reference OTA (tt 27 C) the THD moved by under 0.5 % from nper = 500 to 4000, and by
* under 0.01 % at 0.1 Vpp from reltol = 1e-3 (the default, kept) to 1e-6.
*
* For each temperature and each amplitude vpp (Vpp) of `thd_vpp`, run K = 1, 2, ...:
*   RES temp=T run=K vpp= fsig= nper=
*                                before ngspice's `fourier fsig v(out) v(ref)`, which prints
*                                for each node a block `Fourier analysis for v(out):` with
*                                its THD in % and the harmonics 0 .. 9.  `fourier` takes the
*                                last period of the transient (2T .. 3T), interpolates it
*                                linearly onto 200 points, and its THD is
*                                sqrt(sum of harmonics 2 .. 9 squared)/harmonic 1 (nfreqs =
*                                10, gridsize 200, polydegree 1: its defaults)
*   thd_<T>_<K>.txt              the transient linearized onto steps of T/nper from 0 to 3T
*                                (3 nper + 1 points): time, vo = v(out) - vcm, vr = v(ref) -
*                                vcm (V); Python's FFT takes the last nper points before 3T
*   RES temp=T run=K samples=    the number of linearized points
* and once per temperature:
*   thd_static_<T>.txt           the static transfer curve of the buffer: DC sweep of INP
*                                from vcm - max(vpp)/2 - static_margin to vcm + max(vpp)/2 +
*                                static_margin in steps of static_step; columns vin and vo =
*                                v(out) - vcm (V)
*   RES temp=T static_points=
* Writing v - vcm keeps the files' 9 digits for the signal, not for the 1.65 V under it.
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (INP's DC) iref cl,
* `set temps`, and `set thd_vpp`, the amplitudes (Vpp).  The deck's own: fsig nper tau_ref
* static_step static_margin.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b thd.spice
.include "setup.spice"

.param fsig=50 nper=1000 tau_ref=4u static_step=2m static_margin=10m
.csparam fsig={fsig} nper={nper} static_step={static_step} static_margin={static_margin}

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm} SIN({vcm} 0 {fsig} 0 0 0)
CL out 0 {cl}
XDUT inp out out ibias vdd 0 bench_dut
RREF inp ref {tau_ref/cl}
CREF ref 0 {cl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let period = 1/fsig
let tstep = period/nper
let tstop = 3*period
let amax = 0
foreach a $thd_vpp
  if amax < $a
    let amax = $a
  end
end
let slo = vcm - amax/2 - static_margin
let shi = vcm + amax/2 + static_margin
foreach t $temps
  option temp=$t
  let k = 0
  foreach a $thd_vpp
    let k = k + 1
    set kk = "$&k"
    let va = $a/2
    alter @vinp[sin] = [ $&vcm $&va $&fsig 0 0 0 ]
    tran $&tstep $&tstop 0 $&tstep
    echo "RES temp=$t run=$&k vpp=$a fsig=$&fsig nper=$&nper"
    fourier $&fsig v(out) v(ref)
    let vo = v(out) - vcm
    let vr = v(ref) - vcm
    linearize vo vr
    let samples = length(vo)
    wrdata thd_{$t}_{$kk}.txt vo vr
    echo "RES temp=$t run=$&k samples=$&samples"
  end
  dc vinp $&slo $&shi $&static_step
  let vo = v(out) - vcm
  let static_points = length(vo)
  wrdata thd_static_{$t}.txt vo
  echo "RES temp=$t static_points=$&static_points"
end
.endc
.end
