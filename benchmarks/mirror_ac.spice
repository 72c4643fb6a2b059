* Current mirror: small-signal current gain Iout/Iref against frequency.
*
* Not one of the library's benches (they take their figures at 1 Hz): the post-layout
* cost benchmark runs it because a frequency sweep is where the extracted capacitance
* shows, so it times an analysis whose result the parasitics move.
* Prints, for each temperature in $temps:
*   RES temp=T a_lf= f3db=      current gain at 10 Hz, and where it falls 3 dB under it
* Parameters from setup.spice, as for benches/mirror/op.spice.
.include "setup.spice"

.param vrail={(1-polarity)*vdd/2}
VR rail 0 DC {vrail}
II 0 ref DC {polarity*iref} AC 1
VD out 0 DC {vout} AC 0
XDUT ref out rail bench_dut

.control
set num_threads=1
foreach t $temps
  option temp=$t
  ac dec 20 1 1e10
  let ai = mag(i(vd))
  meas ac a_lf find ai at=10
  let a3 = a_lf/sqrt(2)
  meas ac f3db when ai=$&a3 fall=1
  echo "RES temp=$t a_lf=$&a_lf f3db=$&f3db"
end
.endc
.end
