* Current mirror: mismatch Monte Carlo of the current ratio.
*
* Use a *_mm library section (e.g. tt_mm): it switches on the per-instance Vth mismatch.
* Prints one line per sample and temperature:
*   RES temp=T k=K seed=S ratio= ratio_error=
* Sample k uses seed seed_base + k and nothing else: `setseed` and then `mc_source`
* (re-expand the deck, drawing new AGAUSS values) before each op.  So a sample is
* reproduced by its seed alone, e.g. seed_base=S with mc_runs=1.
* Do NOT add `.option seed=` here: it re-seeds on every mc_source and makes all samples equal.
* `set rndseed` / `ngspice -D rndseed=` do not reproduce.
* Seeds are echoed with 6 significant digits, so keep seed_base + mc_runs below 1000000.
*
* Parameters from setup.spice (see setup_example.spice): vdd iref vout n polarity mc_runs
* seed_base, subckt bench_dut IREF OUT RAIL, the .lib line (a *_mm section), `set temps`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b mc.spice
.include "setup.spice"

.param vrail={(1-polarity)*vdd/2}
VR rail 0 DC {vrail}
II 0 ref DC {polarity*iref}
VD out 0 DC {vout}
XDUT ref out rail bench_dut

.control
set num_threads=1
foreach t $temps
  let k = 0
  while k < mc_runs
    let seed = seed_base + k
    setseed $&seed
    mc_source
    * mc_source resets the options, temp included: set it after, not before.
    option temp=$t
    op
    let ratio = -polarity*i(vd)/iref
    let ratio_error = ratio/n - 1
    echo "RES temp=$t k=$&k seed=$&seed ratio=$&ratio ratio_error=$&ratio_error"
    let k = k + 1
  end
end
.endc
.end
