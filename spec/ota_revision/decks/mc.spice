* mismatch Monte Carlo: per seed (setseed seed_base+k, mc_source), per temperature, per input CM in $vcms
* (output held at the same CM): DC output current (offset = iout0/gm), |gm| and |gcm| at fcm (ac)
.include "setup.spice"

VDD1 vdd1 0 DC {vdd}
IREF1 ibias1 0 DC {iref}
VINP1 inp1 0 DC {vcm} AC 0
VINN1 inn1 0 DC {vcm} AC 0
VOUT1 out1 0 DC {vhold}
XDUT1 inp1 inn1 out1 ibias1 vdd1 0 bench_dut

.control
set num_threads=1
let k = 0
while k < mc_runs
  let seed = seed_base + k
  setseed $&seed
  mc_source
  foreach t $temps
    option temp=$t
    foreach c $vcms
      alter @vinp1[dc]=$c
      alter @vinn1[dc]=$c
      alter @vout1[dc]=$c
      alter @vinp1[acmag]=0
      alter @vinn1[acmag]=0
      op
      let iout0 = i(vout1)
      echo "MC temp=$t vcm=$c k=$&k seed=$&seed iout0=$&iout0"
      alter @vinp1[acmag]=0.5
      alter @vinn1[acmag]=0.5
      alter @vinn1[acphase]=180
      ac lin 1 $&fcm $&fcm
      let gm = mag(i(vout1))
      echo "MC temp=$t vcm=$c k=$&k seed=$&seed gm=$&gm"
      alter @vinp1[acmag]=1
      alter @vinn1[acmag]=1
      alter @vinn1[acphase]=0
      ac lin 1 $&fcm $&fcm
      let gcm = mag(i(vout1))
      echo "MC temp=$t vcm=$c k=$&k seed=$&seed gcm=$&gcm"
    end
  end
  let k = k + 1
end
.endc
.end
