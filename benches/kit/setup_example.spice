* Default setup for running the characterization deck by hand (avidcells.sim.characterize
* writes its own setup.spice beside a copy of the deck, in the same form, with the kit's
* cell names and the conditions kit.py's constants are documented at).
*
*   cd benches/kit
*   cp setup_example.spice setup.spice
*   cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit   (hsa mode: W and L in um)
*   ngspice -b characterize.spice
*
* What a setup holds:
*   1. the model library with the corner section (tt: the constants are fitted at tt).
*   2. the wrappers dut_nfet and dut_pfet (pins d g s b, parameters w l in um) around the
*      kit's thick-oxide cells; the deck instantiates only these.
*   3. the parameters, as .param (netlist) and .csparam (.control block):
*        vdd      rail of the pfets' sources and wells (V)
*        iref     drain current of the characterization (A)
*        gm_step  the two gm/Id diodes run at iref/sqrt(1+gm_step) and iref*sqrt(1+gm_step)
*        vout     |Vds| of the output copies (V)
*        l        channel length (um);  w1 w2 w3  the three widths (um)
*   4. `set temps = ( ... )`: the temperatures (C) the deck loops over, in one process.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.subckt dut_nfet d g s b w=1 l=1
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W={w} L={l}
.ends dut_nfet
.subckt dut_pfet d g s b w=1 l=1
X1 d g s b sky130_fd_pr__pfet_g5v0d10v5 W={w} L={l}
.ends dut_pfet

.param vdd=3.3 iref=250n gm_step=0.1 vout=1.65 l=16 w1=1 w2=2 w3=4
.csparam vdd={vdd} iref={iref} gm_step={gm_step} vout={vout} l={l} w1={w1} w2={w2} w3={w3}

.control
set temps = ( 27 )
.endc
