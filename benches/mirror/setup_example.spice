* Default setup for running the mirror benches by hand (the Python runner writes its own
* setup.spice beside a copy of the deck, in the same form).
*
*   cd benches/mirror
*   cp setup_example.spice setup.spice
*   cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit   (ngspice reads the .spiceinit
*                                                                beside the deck: hsa mode)
*   ngspice -b op.spice        (or sweep.spice; mc.spice needs the tt_mm section below)
*
* What a setup holds:
*   1. the model library with the corner section (tt ss ff sf fs; *_mm adds mismatch).
*      Note: for the g5v0d10v5 devices, "sf" behaves as fast N / slow P and "fs" the reverse.
*   2. the device under test and a wrapper `bench_dut IREF OUT RAIL` that maps the bench's
*      pins to the cell's pins BY NAME (the cell may order them any way; RAIL is VSS for an
*      NMOS mirror, VDD for a PMOS one).
*   3. the parameters, as .param (for the netlist) and .csparam (for the .control block):
*        vdd      supply (V)                   iref     reference current magnitude (A)
*        vout     output voltage of the op (V) n        nominal ratio Iout/Iref
*        polarity +1 NMOS mirror, -1 PMOS      vstep    sweep step (V)
*        compliance_drop  fraction under the saturation line that defines compliance
*        mc_runs  Monte Carlo samples          seed_base  seed of sample 0 (sample k: seed_base+k)
*   4. `set temps = ( ... )`: the temperatures (C) each deck loops over, in one process.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.include "../../tests/cases/mirror_nmos_ref.spice"
.subckt bench_dut IREF OUT RAIL
X1 IREF OUT RAIL mirror_nmos_ref
.ends bench_dut

.param vdd=3.3 iref=250n vout=1.65 n=4 polarity=1 vstep=5m compliance_drop=0.02 mc_runs=40 seed_base=1
.csparam vdd={vdd} iref={iref} vout={vout} n={n} polarity={polarity} vstep={vstep}
.csparam compliance_drop={compliance_drop} mc_runs={mc_runs} seed_base={seed_base}

.control
set temps = ( -40 27 100 )
.endc
