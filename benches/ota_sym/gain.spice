* Symmetric OTA: open-loop differential gain and output resistance.
*
* The output is biased at mid-supply by a loop that is closed at DC and open for AC: a 1 GH
* inductor from OUT to INN, and 1 F from INN to ground.  At DC the OTA is a buffer of INP
* (vdd/2), so OUT sits at vdd/2 plus its offset; above a few uHz INN is grounded through the
* 1 F (0.16 ohm at 1 Hz) and the inductor (6.3 Gohm at 1 Hz, against an output resistance of
* ~0.3 Gohm, and in quadrature with it) no longer feeds OUT back.  The load cl is on OUT.
* For each temperature:
*   RES temp=T vout_dc=            where the bias loop put OUT (V)
*   RES temp=T adm_dc= adm_re= ugf_ol= ph_ol=
*                                   1 V ac on INP (the non-inverting input): adm_dc = |vout|
*                                   at 1 Hz in dB (the dominant pole, rout x cl, is ~50 Hz at
*                                   10 pF), adm_re its real part (V/V, > 0: INP is
*                                   non-inverting); from a sweep 1 Hz .. 100 MHz, 100 points a
*                                   decade: ugf_ol where |vout| falls through 1 (Hz) and the
*                                   phase there (deg)
*   RES temp=T rout=               1 A ac into OUT at 1 Hz, inputs ac-quiet: the real part of
*                                   the admittance OUT sees, inverted (ohm), so the inductor,
*                                   cl and the OTA's own output capacitance drop out
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (INP's DC) iref cl, `set temps`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b gain.spice
.include "setup.spice"

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm} AC 0
LFB out inn 1G
CFB inn 0 1
CL out 0 {cl}
IOUT 0 out DC 0 AC 0
XDUT inp inn out ibias vdd 0 bench_dut

.control
set num_threads=1
foreach t $temps
  option temp=$t
  op
  let vout_dc = v(out)
  echo "RES temp=$t vout_dc=$&vout_dc"
  alter @vinp[acmag]=1
  alter @iout[acmag]=0
  ac dec 100 1 100meg
  let adm = mag(v(out))
  let adm_dc = db(v(out)[0])
  let adm_re = real(v(out)[0])
  let ph = 180/pi*cph(v(out))
  meas ac ugf_ol when adm=1 fall=1
  meas ac ph_ol find ph when adm=1 fall=1
  echo "RES temp=$t adm_dc=$&adm_dc adm_re=$&adm_re ugf_ol=$&ugf_ol ph_ol=$&ph_ol"
  alter @vinp[acmag]=0
  alter @iout[acmag]=1
  ac lin 1 1 1
  let rout = 1/real(1/v(out))
  echo "RES temp=$t rout=$&rout"
  alter @iout[acmag]=0
end
.endc
.end
