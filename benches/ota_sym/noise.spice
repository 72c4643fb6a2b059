* Symmetric OTA: input-referred noise, its density and its integral over the band.
*
* Connection: open loop, the output biased at mid-supply by the gain deck's loop, closed only
* at DC: a 1 GH inductor from OUT to INN, and 1 F from INN to ground (at DC the OTA is a buffer
* of INP; above a few uHz INN is grounded through the 1 F and OUT runs open loop).  The noise
* source of `noise` is VINP (1 V ac), so ngspice refers the output noise to INP through the
* open-loop gain at each frequency.  Input-referred noise does not depend on the load, so
* no cl is put on OUT: the gain then stays flat over the band, which the flat-gain form of
* Python's check needs (the output pole, from the OTA's own capacitance, lies near 50 kHz;
* the inductor, 3 Gohm at 0.5 Hz against ~0.3 Gohm of output resistance, takes under 1 % of
* the gain there: 0.7 % over the band at tt 27 C).  The bias loop's L and C are noiseless,
* and INN's 1 F shorts it to ground for noise.  A spectrum below ~1 Hz shows the inductor's
* loading in the output density (the gain is 14 % down at 0.1 Hz), not in the input-referred
* one, which ngspice divides by that same gain.
*
* For each temperature:
*   RES temp=T vout_dc=            where the bias loop put OUT (V)
*   RES temp=T band_lo= band_hi= vn_in_rms= vn_out_rms=
*                                   `noise` over band_lo .. band_hi (Hz): ngspice's integrals
*                                   of the input- and output-referred densities (V rms)
*   RES temp=T vn_in_1hz= vn_in_10hz= vn_in_100hz= vn_in_1khz= gain_10hz=
*                                   input-referred density at 1, 10, 100 Hz and 1 kHz
*                                   (V/sqrt(Hz)) and |v(out)| per volt on INP at 10 Hz (V/V),
*                                   read at those points of the spectrum's grid (fmin and
*                                   ppd must put them on it: fmin a power of ten)
*   CRV temp=T f= vn_out= vn_in= gain=
*                                   the spectrum, fmin .. fmax, ppd points a decade: output
*                                   and input-referred densities (V/sqrt(Hz)) from `noise`,
*                                   and |v(out)| per volt on INP (V/V) from an ac sweep on
*                                   the same points: the gain Python divides the output
*                                   noise by, independently of ngspice's own referral
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (INP's DC) iref, `set temps`;
* the sweeps' own below.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b noise.spice
.include "setup.spice"

* the spectrum (Hz, points a decade) and the band of the integral (Hz, the spec's row)
.param fmin=0.1 fmax=10k ppd=20 band_lo=0.5 band_hi=500
.csparam fmin={fmin} fmax={fmax} ppd={ppd} band_lo={band_lo} band_hi={band_hi}

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm} AC 1
LFB out inn 1G
CFB inn 0 1
XDUT inp inn out ibias vdd 0 bench_dut

.control
set num_threads=1
* the points of 1, 10, 100 Hz and 1 kHz on the spectrum's logarithmic grid
let k1 = floor(ppd*log10(1/fmin) + 0.5)
let k10 = floor(ppd*log10(10/fmin) + 0.5)
let k100 = floor(ppd*log10(100/fmin) + 0.5)
let k1k = floor(ppd*log10(1000/fmin) + 0.5)
foreach t $temps
  option temp=$t
  op
  let vout_dc = v(out)
  echo "RES temp=$t vout_dc=$&vout_dc"
  * `noise` integrates over its whole sweep: the band has a run of its own.  Its totals
  * are the current plot afterwards, its spectra the plot before.
  noise v(out) vinp dec $&ppd $&band_lo $&band_hi
  let vn_in_rms = inoise_total
  let vn_out_rms = onoise_total
  echo "RES temp=$t band_lo=$&band_lo band_hi=$&band_hi vn_in_rms=$&vn_in_rms vn_out_rms=$&vn_out_rms"
  noise v(out) vinp dec $&ppd $&fmin $&fmax
  setplot previous
  set plot_n = $curplot
  ac dec $&ppd $&fmin $&fmax
  let f = real(frequency)
  let gain = mag(v(out))
  let vn_in = {$plot_n}.inoise_spectrum
  let vn_out = {$plot_n}.onoise_spectrum
  let vn_in_1hz = vn_in[k1]
  let vn_in_10hz = vn_in[k10]
  let vn_in_100hz = vn_in[k100]
  let vn_in_1khz = vn_in[k1k]
  let gain_10hz = gain[k10]
  echo "RES temp=$t vn_in_1hz=$&vn_in_1hz vn_in_10hz=$&vn_in_10hz vn_in_100hz=$&vn_in_100hz vn_in_1khz=$&vn_in_1khz gain_10hz=$&gain_10hz"
  let n = length(f)
  let j = 0
  while j < n
    let fj = f[j]
    let oj = vn_out[j]
    let ij = vn_in[j]
    let gj = gain[j]
    echo "CRV temp=$t f=$&fj vn_out=$&oj vn_in=$&ij gain=$&gj"
    let j = j + 1
  end
end
.endc
.end
