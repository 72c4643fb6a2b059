* Default setup for running the quad bench by hand (the Python runner, avidcells/sim/quad.py,
* writes its own setup.spice beside a copy of the deck, in the same form).
*
*   cd benches/quad
*   cp setup_example.spice setup.spice
*   cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit   (ngspice reads the .spiceinit
*                                                                beside the deck: hsa mode)
*   ngspice -b offset.spice        (nominal: mc_runs=0 and a plain section such as tt;
*                                   Monte Carlo: mc_runs>0 and a *_mm section such as tt_mm)
*
* What a setup holds:
*   1. the model library with the corner section (tt ss ff sf fs; *_mm adds mismatch).
*      Note: for the g5v0d10v5 devices, "sf" behaves as fast N / slow P and "fs" the reverse.
*   2. the device under test and a wrapper `bench_dut GA GB GC GD DA DB DC DD SRC RAIL` that
*      maps the bench's nodes to the cell's pins BY NAME (the cell may order them any way;
*      its source pin S, or both SAB and SCD, go to SRC; RAIL is VDD for a PMOS quad, VSS for NMOS).
*   3. the parameters, as .param (for the netlist) and .csparam (for the .control block):
*        vdd      supply (V)                  id        drain current of each device (A)
*        polarity +1 NMOS, -1 PMOS            mc_runs   mismatch samples (0: nominal run)
*        seed_base  seed of sample 0 (sample k: seed_base + k)
*   4. `set temps = ( ... )`: the temperatures (C) the deck loops over, in one process.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.include "../../tests/cases/quad_pmos_ref.spice"
.subckt bench_dut GA GB GC GD DA DB DC DD SRC RAIL
X1 DA GA DB GB SRC GC DC GD DD RAIL quad_pmos_ref
.ends bench_dut

.param vdd=3.3 id=250n polarity=-1 mc_runs=0 seed_base=3000
.csparam vdd={vdd} id={id} polarity={polarity} mc_runs={mc_runs} seed_base={seed_base}

.control
set temps = ( -40 27 100 )
.endc
