* Symmetric OTA: CMRR and PSRR at fcm, and the internal nodes per unit differential and
* common-mode input.
*
* The output is held at vdd/2 by a source that senses the output current; every response
* is a transconductance (A/V) at fcm (Hz), from a single-frequency AC analysis.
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
* Internal nodes: `probes` from setup.spice lists them by their path in the cell (x, tail_ab,
* tail_cd, vc: those the cell has); they are reached as v(xdut.x1.<path>) through the
* wrapper's instance X1.  Results of one analysis are echoed before the next one starts:
* a new analysis makes a new plot, and the earlier vectors are reached only by the plot's
* name (`{$plot}.vector`).
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (the inputs' DC) iref fcm, `set temps`, `set probes`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b cmrr.spice
.include "setup.spice"

VDD vdd 0 DC {vdd} AC 0
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm} AC 0
VINN inn 0 DC {vcm} AC 0
VOUT out 0 DC {vdd/2}
XDUT inp inn out ibias vdd 0 bench_dut

.control
set num_threads=1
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
  alter @vdd[acmag]=0
end
.endc
.end
