* Symmetric OTA: CMRR and PSRR at fcm, and the internal nodes per unit differential and
* common-mode input.
*
* The output is held at vhold (the setup's; vdd/2 unless a caller asks for another value) by a
* source that senses the output current; every response is a transconductance (A/V) at fcm
* (Hz), from a single-frequency AC analysis.
* Two methods for the CMRR, which must agree:
*   (a) two sources: INP excited alone (1 V), then INN alone: G+ and G-, and
*       Ad = (G+ - G-)/2, Acm = G+ + G- (complex, formed here in double precision: at
*       ~140 dB Acm is 1e-7 of G+, below the 6 digits an echo prints);
*   (b) separate runs: a differential excitation (0.5 V on each input, the one on INN at
*       180 deg) and a common-mode one (1 V on both): Ad and Acm directly.
* CMRR = |Ad/Acm| in dB, by each method.  PSRR = |Ad| / |iout/vdd| in dB, with 1 V ac on VDD
* and the inputs quiet (Ad from (b)).  For each temperature:
*   RES temp=T gp= gn=             |G+| |G-|
*   RES temp=T ad2= acm2= cmrr2=    method (a): |Ad| |Acm| (A/V), CMRR (dB)
*   RES temp=T ad= ad_re= ad_x= ...  method (b), differential: |Ad|, its real part (> 0: INP is
*                                   non-inverting), |v(node)| per volt of differential input for
*                                   each internal node of `probes`
*   RES temp=T acm= cmrr= acm_x= ...  method (b), common mode: |Acm|, CMRR (dB), |v(node)| per
*                                   volt of common-mode input
*   RES temp=T avdd= psrr=         |iout/vdd| (A/V), PSRR (dB)
* and against frequency, 1 Hz .. 1 MHz at npd points a decade on a grid through fcm (so the
* curve's point there is the single-frequency figure, by the same method): INP alone, INN
* alone and VDD alone, three sweeps; CMRR by method (a), PSRR = |Ad|/|iout/vdd| with Ad
* from (a) (the same Ad as (b) in a linear analysis).  One line per frequency:
*   CRV temp=T f= cmrr= psrr=       f (Hz), CMRR (dB), PSRR (dB)
* Internal nodes: `probes` from setup.spice lists them by their path in the cell (x, tail_ab,
* tail_cd, vc: those the cell has); they are reached as v(xdut.x1.<path>) through the
* wrapper's instance X1.  Results of one analysis are echoed before the next one starts:
* a new analysis makes a new plot, and the earlier vectors are reached only by the plot's
* name (`{$plot}.vector`).
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (the inputs' DC) vhold (the output's) iref fcm,
* `set temps`, `set probes`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b cmrr.spice
.include "setup.spice"

VDD vdd 0 DC {vdd} AC 0
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm} AC 0
VINN inn 0 DC {vcm} AC 0
VOUT out 0 DC {vhold}
XDUT inp inn out ibias vdd 0 bench_dut

.control
set num_threads=1
let npd = 20
let nlo = ceil(npd*log10(fcm/1) - 1e-6)
let nhi = ceil(npd*log10(1e6/fcm) - 1e-6)
let fsw_lo = fcm*10^(-nlo/npd)
* The sweep's ends sit on whole steps from fcm.  ngspice-45 spreads floor(npd x decades)
* steps evenly from start to stop, and `$&` passes 6 digits: 1e-4 of room on the stop keeps
* the last step (a 6-digit stop could fall under it), and moves the point at fcm by 3e-5 of
* its frequency (1e-4 of a step spread over the sweep), where the CMRR moves by 1e-6 dB.
let fsw_hi = fcm*10^(nhi/npd)*(1 + 1e-4)
foreach t $temps
  option temp=$t
  * (a) INP alone
  alter @vinp[acmag]=1
  alter @vinn[acmag]=0
  alter @vinn[acphase]=0
  alter @vdd[acmag]=0
  ac lin 1 $&fcm $&fcm
  set plot_p = $curplot
  * (a) INN alone
  alter @vinp[acmag]=0
  alter @vinn[acmag]=1
  ac lin 1 $&fcm $&fcm
  let gp = mag({$plot_p}.i(vout))
  let gn = mag(i(vout))
  echo "RES temp=$t gp=$&gp gn=$&gn"
  let ad2 = mag(({$plot_p}.i(vout) - i(vout))/2)
  let acm2 = mag({$plot_p}.i(vout) + i(vout))
  let cmrr2 = 20*log10(ad2/acm2)
  echo "RES temp=$t ad2=$&ad2 acm2=$&acm2 cmrr2=$&cmrr2"
  * (b) differential
  alter @vinp[acmag]=0.5
  alter @vinn[acmag]=0.5
  alter @vinn[acphase]=180
  ac lin 1 $&fcm $&fcm
  set plot_d = $curplot
  let ad = mag(i(vout))
  let ad_re = real(i(vout))
  echo "RES temp=$t ad=$&ad ad_re=$&ad_re"
  foreach p $probes
    let vn = mag(v(xdut.x1.{$p}))
    echo "RES temp=$t ad_$p=$&vn"
  end
  * (b) common mode
  alter @vinp[acmag]=1
  alter @vinn[acmag]=1
  alter @vinn[acphase]=0
  ac lin 1 $&fcm $&fcm
  let acm = mag(i(vout))
  let cmrr = 20*log10({$plot_d}.ad/acm)
  echo "RES temp=$t acm=$&acm cmrr=$&cmrr"
  foreach p $probes
    let vn = mag(v(xdut.x1.{$p}))
    echo "RES temp=$t acm_$p=$&vn"
  end
  * supply
  alter @vinp[acmag]=0
  alter @vinn[acmag]=0
  alter @vdd[acmag]=1
  ac lin 1 $&fcm $&fcm
  let avdd = mag(i(vout))
  let psrr = 20*log10({$plot_d}.ad/avdd)
  echo "RES temp=$t avdd=$&avdd psrr=$&psrr"
  * (c) against frequency
  alter @vdd[acmag]=0
  alter @vinp[acmag]=1
  alter @vinn[acmag]=0
  alter @vinn[acphase]=0
  ac dec $&npd $&fsw_lo $&fsw_hi
  set plot_fp = $curplot
  alter @vinp[acmag]=0
  alter @vinn[acmag]=1
  ac dec $&npd $&fsw_lo $&fsw_hi
  set plot_fn = $curplot
  alter @vinn[acmag]=0
  alter @vdd[acmag]=1
  ac dec $&npd $&fsw_lo $&fsw_hi
  let adf = mag(({$plot_fp}.i(vout) - {$plot_fn}.i(vout))/2)
  let cmrrf = 20*log10(adf/mag({$plot_fp}.i(vout) + {$plot_fn}.i(vout)))
  let psrrf = 20*log10(adf/mag(i(vout)))
  let fr = real(frequency)
  let nf = length(fr)
  let j = 0
  while j < nf
    let fj = fr[j]
    let cj = cmrrf[j]
    let pj = psrrf[j]
    echo "CRV temp=$t f=$&fj cmrr=$&cj psrr=$&pj"
    let j = j + 1
  end
  alter @vdd[acmag]=0
end
.endc
.end
