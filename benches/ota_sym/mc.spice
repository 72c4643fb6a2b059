* Symmetric OTA: mismatch Monte Carlo of the differential and common-mode transconductance.
*
* The output is held at vhold (the setup's; vdd/2 unless a caller asks for another value) by a
* source that senses the output current (so each sample's offset shows as a DC output current,
* not as an output at a rail).  Sample k (0 .. mc_runs-1)
* uses seed seed_base + k and nothing else: `setseed`, then `mc_source` (re-expand the deck,
* drawing new AGAUSS values), then, for each temperature, two single-frequency AC analyses at
* fcm on that same draw:
*   RES temp=T k=K seed=S gm=      differential: 0.5 V on each input, INN's at 180 deg:
*                                   |iout| per volt of differential input (A/V)
*   RES temp=T k=K seed=S gcm= gcm_re= gcm_im=
*                                   common mode: 1 V on both inputs: |iout| per volt (A/V),
*                                   and its real and imaginary parts (avidcells/sim/ota_cm.py
*                                   adds the samples of several runs as phasors)
* CMRR of the sample = gm/gcm (Python takes the dB, the median, the minimum, the 10th
* percentile).  A sample is reproduced by its seed alone (seed_base=S, mc_runs=1).
* Do NOT add `.option seed=`: it re-seeds on every mc_source and makes all samples equal.
* mc_source also resets the options (temp) and the `alter`ed ac values: both are set after it.
*
* Parameters from setup.spice (see setup_example.spice; the model section must be a *_mm one,
* e.g. tt_mm): vdd vcm (the inputs' DC) vhold (the output's) iref fcm mc_runs seed_base, `set temps`.
* By hand: cp setup_example.spice setup.spice (section tt_mm, mc_runs 40);
*          cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b mc.spice
.include "setup.spice"

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm} AC 0
VINN inn 0 DC {vcm} AC 0
VOUT out 0 DC {vhold}
XDUT inp inn out ibias vdd 0 bench_dut

.control
set num_threads=1
let k = 0
while k < mc_runs
  let seed = seed_base + k
  setseed $&seed
  mc_source
  foreach t $temps
    option temp=$t
    alter @vinp[acmag]=0.5
    alter @vinn[acmag]=0.5
    alter @vinn[acphase]=180
    ac lin 1 $&fcm $&fcm
    let gm = mag(i(vout))
    echo "RES temp=$t k=$&k seed=$&seed gm=$&gm"
    alter @vinp[acmag]=1
    alter @vinn[acmag]=1
    alter @vinn[acphase]=0
    ac lin 1 $&fcm $&fcm
    let gcm = mag(i(vout))
    let gcm_re = real(i(vout))
    let gcm_im = imag(i(vout))
    echo "RES temp=$t k=$&k seed=$&seed gcm=$&gcm gcm_re=$&gcm_re gcm_im=$&gcm_im"
  end
  let k = k + 1
end
.endc
.end
