* Symmetric OTA: transconductance Gm, by a DC sweep and by AC.
*
* The output is held at vdd/2 by a source, which also senses the output current.  The inputs
* are driven symmetrically about the common mode vcm = vdd/2 by one differential source VD:
* INP = vcm + vd/2, INN = vcm - vd/2.  For each temperature:
*   RES temp=T gm= iout0=          DC sweep of vd over -1, 0, +1 mV: gm is the slope of the
*                                   output current at vd = 0 by the central difference (A/V,
*                                   > 0: current out of OUT grows with INP); iout0 the output
*                                   current at vd = 0 (A: the systematic offset times Gm)
*   RES temp=T gm_ac= gm_ac_mag= gm_ac_ph=
*                                   1 V ac on VD at fcm (Hz): the real part of the output
*                                   current (A/V), its magnitude, its phase (deg)
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (the inputs' DC) iref fcm, `set temps`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b gm.spice
.include "setup.spice"

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VCM cm 0 DC {vcm}
VD vd 0 DC 0 AC 1
EINP inp cm vd 0 0.5
EINN inn cm vd 0 -0.5
VOUT out 0 DC {vdd/2}
XDUT inp inn out ibias vdd 0 bench_dut

.control
set num_threads=1
foreach t $temps
  option temp=$t
  dc vd -1m 1m 1m
  let io = i(vout)
  let n = length(io)
  * the ends of the sweep, whatever the count of points ngspice made of the step
  let gm = (io[n-1] - io[0]) / (v(vd)[n-1] - v(vd)[0])
  let iout0 = io[(n-1)/2]
  echo "RES temp=$t gm=$&gm iout0=$&iout0"
  ac lin 1 $&fcm $&fcm
  let gm_ac = real(i(vout))
  let gm_ac_mag = mag(i(vout))
  let gm_ac_ph = 180/pi*ph(i(vout))
  echo "RES temp=$t gm_ac=$&gm_ac gm_ac_mag=$&gm_ac_mag gm_ac_ph=$&gm_ac_ph"
end
.endc
.end
