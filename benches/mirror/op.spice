* Current mirror: operating point and small-signal output resistance.
*
* Prints, for each temperature in $temps:
*   RES temp=T iout= ratio= ratio_error= vgs=     (op)
*   RES temp=T rout_ac=                           (ac, output driven)
*   RES temp=T gm_id=                             (ac, reference driven)
* iout is the mirror's own output current (sunk by an NMOS mirror, sourced by a PMOS one),
* so a mirror that works prints a positive ratio whatever its polarity.
*
* Parameters come from setup.spice (see setup_example.spice for the names and a default):
*   .param / .csparam vdd iref vout n polarity (+1 NMOS, -1 PMOS)
*   subckt bench_dut IREF OUT RAIL, the model .lib line, and `set temps = ( ... )`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b op.spice
.include "setup.spice"

* The rail is 0 V for an NMOS mirror and vdd for a PMOS one.
.param vrail={(1-polarity)*vdd/2}
VR rail 0 DC {vrail}
* Ideal reference current: pushed into REF (NMOS) or pulled out of it (PMOS).
* It has no compliance of its own, so Vgs is the mirror's alone.
II 0 ref DC {polarity*iref} AC 0
* VD holds the output at vout and is the current sense: i(vd) flows from out through VD to 0.
VD out 0 DC {vout} AC 0
XDUT ref out rail bench_dut

.control
set num_threads=1
foreach t $temps
  * `option temp` followed by a new analysis re-evaluates the models at T: checked against a
  * fresh process with .option temp (same result to 7 digits).
  option temp=$t
  op
  let iout = -polarity*i(vd)
  let ratio = iout/iref
  let ratio_error = iout/(n*iref) - 1
  let vgs = abs(v(ref) - v(rail))
  echo "RES temp=$t iout=$&iout ratio=$&ratio ratio_error=$&ratio_error vgs=$&vgs"
  * Output resistance, the independent method: 1 V ac on the output at 1 Hz, where the
  * fF-level capacitances are negligible against gout; rout = 1/|i(vd)|.
  alter @ii[acmag]=0
  alter @vd[acmag]=1
  ac lin 1 1 1
  let rout_ac = 1/mag(i(vd))
  echo "RES temp=$t rout_ac=$&rout_ac"
  * gm/Id of the reference device (for the Pelgrom cross-check of the Monte Carlo):
  * 1 A ac into the diode-connected reference gives v(ref) = 1/(gm + gds) ~ 1/gm.
  alter @vd[acmag]=0
  alter @ii[acmag]=1
  ac lin 1 1 1
  let gm_id = 1/(mag(v(ref))*iref)
  echo "RES temp=$t gm_id=$&gm_id"
  alter @ii[acmag]=0
end
.endc
.end
