* Symmetric OTA: CMRR at fcm against temperature, by cmrr.spice's two-source method.
*
* A deck of its own, not cmrr.spice with more temperatures: the sweep's points at -40, 27
* and 100 C are held against cmrr.spice's cmrr2 there (the same method in another process),
* and the sweep has no use for the separate runs, the probes or the frequency curves.
* The output is held at vdd/2 by a source that senses the output current; INP is excited
* alone (1 V), then INN alone, each by a single-frequency AC analysis at fcm:
*   G+ = iout/vinp, G- = iout/vinn, Ad = (G+ - G-)/2, Acm = G+ + G- (complex, formed here
*   in double precision: at ~150 dB Acm is 1e-7 of G+, below the 6 digits an echo prints).
* For each temperature of `temps` (the setup's; the sweep's list is -40 .. 100 C in 10 C steps):
*   RES temp=T ad2= acm2= cmrr2=    |Ad| |Acm| (A/V), CMRR = |Ad/Acm| (dB)
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (the inputs' DC) iref fcm, `set temps`.
* By hand: cp setup_example.spice setup.spice (temps -40 -30 ... 100);
*          cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b cmrr_temp.spice
.include "setup.spice"

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm} AC 0
VINN inn 0 DC {vcm} AC 0
VOUT out 0 DC {vdd/2}
XDUT inp inn out ibias vdd 0 bench_dut

.control
set num_threads=1
foreach t $temps
  option temp=$t
  alter @vinp[acmag]=1
  alter @vinn[acmag]=0
  ac lin 1 $&fcm $&fcm
  set plot_p = $curplot
  alter @vinp[acmag]=0
  alter @vinn[acmag]=1
  ac lin 1 $&fcm $&fcm
  let ad2 = mag(({$plot_p}.i(vout) - i(vout))/2)
  let acm2 = mag({$plot_p}.i(vout) + i(vout))
  let cmrr2 = 20*log10(ad2/acm2)
  echo "RES temp=$t ad2=$&ad2 acm2=$&acm2 cmrr2=$&cmrr2"
end
.endc
.end
