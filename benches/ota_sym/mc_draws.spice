* Symmetric OTA: each device's mismatch draw and its current, per Monte Carlo sample.
*
* The check behind avidcells/sim/ota_cm.py's attribution: with mc.spice's seeds and loop
* (sample k: `setseed` seed_base + k, `mc_source`), an `op` at each temperature on that draw,
* inputs at vcm and the output held at vhold (mc.spice's operating point), and then for each
* device K of the setup's `devices`:
*   RES temp=T k=K seed=S dev=J delvto= id=
*                                   delvto: the BSIM4 instance's threshold shift (V), which
*                                   holds the kit's mismatch term (and the corner's own shift);
*                                   id: its drain current (A, in the device's own sense, m
*                                   included)
* In a *_mm section each device's delvto is the corner's shift plus its own draw; in the
* nominal section (tt, sf, ...) the corner's shift alone, whatever the seed.
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm vhold iref mc_runs seed_base,
* `set temps`, `set devices`.
* By hand: cp setup_example.spice setup.spice (section tt_mm, mc_runs 4);
*          cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b mc_draws.spice
.include "setup.spice"

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm}
VINN inn 0 DC {vcm}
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
    op
    let j = 0
    foreach d $devices
      let j = j + 1
      let dv = @{$d}[delvto]
      let id = @{$d}[id]
      echo "RES temp=$t k=$&k seed=$&seed dev=$&j delvto=$&dv id=$&id"
    end
  end
  let k = k + 1
end
.endc
.end
