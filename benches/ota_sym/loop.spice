* Symmetric OTA: loop gain in buffer connection, unity-gain frequency and phase margin.
*
* OUT drives INN through a probe (FB is INN's side of it), INP sits at vdd/2, cl loads OUT.
* The probe is Middlebrook's double injection, which Tian et al. showed exact for a loop that
* is not unilateral: a 0 V source VINJ from FB to OUT (voltage injection) and a current
* source IINJ into FB (current injection), excited one at a time:
*   voltage run (VINJ 1 V):  Tv = -v(out)/v(fb)
*   current run (IINJ 1 A):  ia = -i(vinj), the current from OUT's side into FB, and
*                             Ti = -ia/(ia + 1) (ia + 1 flows on into INN's side)
*   T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency for negative feedback.
* Sweep 1 Hz .. 100 MHz, 100 points a decade.  For each temperature:
*   RES temp=T ugf= phase_margin= loop_dc=
*                                   ugf: where |T| falls through 1 (Hz); phase_margin: 180 deg
*                                   plus the (continuous) phase of T there; loop_dc: |T| at
*                                   1 Hz (dB)
*   CRV temp=T f= tdb= tph=          the curve, every `every`-th point of the sweep (20 a decade):
*                                   f (Hz), |T| (dB), phase of T (deg, continuous from 0 at 1 Hz)
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (INP's DC) iref cl, `set temps`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b loop.spice
.include "setup.spice"

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm}
VINJ fb out DC 0 AC 0
IINJ 0 fb DC 0 AC 0
CL out 0 {cl}
XDUT inp fb out ibias vdd 0 bench_dut

.control
set num_threads=1
let every = 5
foreach t $temps
  option temp=$t
  alter @vinj[acmag]=1
  alter @iinj[acmag]=0
  ac dec 100 1 100meg
  set plot_v = $curplot
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 100 1 100meg
  let tv = -{$plot_v}.v(out)/{$plot_v}.v(fb)
  let ia = -i(vinj)
  let ti = -ia/(ia + 1)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tmag=1 fall=1
  meas ac ph_ugf find tph when tmag=1 fall=1
  let phase_margin = 180 + ph_ugf
  let loop_dc = db(tl[0])
  echo "RES temp=$t ugf=$&ugf phase_margin=$&phase_margin loop_dc=$&loop_dc"
  * the curve is for a plot: 20 points a decade draw it, the marks above come from all 100
  let tdb = db(tl)
  let fr = real(frequency)
  let nf = length(fr)
  let j = 0
  while j < nf
    let fj = fr[j]
    let dj = tdb[j]
    let pj = tph[j]
    echo "CRV temp=$t f=$&fj tdb=$&dj tph=$&pj"
    let j = j + every
  end
end
.endc
.end
