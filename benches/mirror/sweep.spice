* Current mirror: output characteristic from a DC sweep of the output voltage.
*
* Prints, for each temperature in $temps:
*   RES temp=T ratio= ratio_error= rout= compliance= i0= g0=
* all computed here from the sweep alone (independent of op.spice):
*   ratio       Iout/Iref at Vout = vout, interpolated on the sweep
*   rout        1/(dIout/dVout) at vout (the sign makes it positive for both polarities)
*   compliance  |Vout - Vrail| where Iout falls compliance_drop (a fraction) below the line
*               Iout(vout) + gout*(Vout - vout) through the saturation characteristic
*
* Parameters from setup.spice (see setup_example.spice): vdd iref vout n polarity vstep
* compliance_drop, subckt bench_dut IREF OUT RAIL, the .lib line, `set temps = ( ... )`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b sweep.spice
.include "setup.spice"

.param vrail={(1-polarity)*vdd/2}
VR rail 0 DC {vrail}
II 0 ref DC {polarity*iref}
VD out 0 DC {vout}
XDUT ref out rail bench_dut

.control
set num_threads=1
let vrail = (1-polarity)*vdd/2
foreach t $temps
  option temp=$t
  * Rail to rail, so the same sweep serves both polarities.
  dc vd 0 $&vdd $&vstep
  let iout = -polarity*i(vd)
  let gout = deriv(iout)
  meas dc i0 find iout at=$&vout
  meas dc g0 find gout at=$&vout
  let iline = i0 + g0*(v(out) - vout)
  let droop = iout/iline - 1
  * Walk from vout towards the rail: the first point 2 % under the line.  NMOS: the rail is
  * at 0, so the last rising crossing below vout; PMOS: the first falling one above vout.
  if polarity > 0
    meas dc vc when droop=-$&compliance_drop rise=last from=0 to=$&vout
  else
    meas dc vc when droop=-$&compliance_drop fall=1 from=$&vout to=$&vdd
  end
  let compliance = abs(vc - vrail)
  let ratio = i0/iref
  let ratio_error = i0/(n*iref) - 1
  let rout = 1/(polarity*g0)
  echo "RES temp=$t ratio=$&ratio ratio_error=$&ratio_error rout=$&rout compliance=$&compliance i0=$&i0 g0=$&g0"
end
.endc
.end
