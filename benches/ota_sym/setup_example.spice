* Default setup for running the OTA benches by hand (the Python runner, avidcells/sim/ota_sym.py,
* writes its own setup.spice beside a copy of each deck, in the same form).
*
*   cd benches/ota_sym
*   cp setup_example.spice setup.spice
*   cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit   (ngspice reads the .spiceinit
*                                                                beside the deck: hsa mode)
*   ngspice -b op.spice       (gain gm cmrr loop startup the same way; mc.spice wants the
*                              tt_mm section and mc_runs > 0)
*
* What a setup holds:
*   1. the model library with the corner section (tt ss ff sf fs; *_mm adds mismatch, for mc).
*      Note: for the g5v0d10v5 devices, "sf" behaves as fast N / slow P and "fs" the reverse.
*   2. the device under test and a wrapper `bench_dut INP INN OUT IBIAS VDD VSS` that maps the
*      bench's nodes to the cell's pins BY NAME (the reference cells list them as
*      OUT INN INP VSS IBIAS VDD; a substrate pin such as Magic's VSUBS goes to 0).
*   3. in a .control block: `devices`, the BSIM4 instance of each kit device of the cell
*      (op.spice prints device K of this list as dev=K), and `probes`, the internal nets of the
*      cell that cmrr.spice reads (x tail_ab tail_cd vc; the twin has no vc).  The instances
*      sit inside the wrapper's X1 inside the decks' XDUT: m.xdut.x1.<path>.m<kit device>.
*   4. the parameters, as .param (for the netlist) and .csparam (for the .control blocks):
*        vdd      supply (V)                    iref      reference current sunk from IBIAS (A)
*        vcm      the inputs' DC (V)            vhold     where mc and cmrr hold OUT (V; vdd/2
*                                                         unless a run asks for another value)
*        cl       load on OUT (F): gain, loop, startup
*        fcm      frequency of the CMRR, PSRR and Gm ac figures (Hz)
*        mc_runs  mismatch samples (mc.spice)   seed_base  seed of sample 0 (sample k: seed_base + k)
*   5. `set temps = ( ... )`: the temperatures (C) each deck loops over, in one process;
*      `set thd_vpp = ( ... )`: the amplitudes (Vpp) thd.spice runs.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.include "../../tests/cases/ota_sym_ref.spice"
.subckt bench_dut INP INN OUT IBIAS VDD VSS
* ota_sym_ref pins: OUT INN INP VSS IBIAS VDD
X1 OUT INN INP VSS IBIAS VDD ota_sym_ref
.ends bench_dut

.control
set devices = ( m.xdut.x1.xbt1.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xt7.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xbt2.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xt8.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xbt3.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xnb.msky130_fd_pr__pfet_g5v0d10v5 )
set devices = ( $devices m.xdut.x1.xbn1.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.x1.xblx.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.x1.xbn2.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.x1.xbly.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.x1.xa.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xb.msky130_fd_pr__pfet_g5v0d10v5 )
set devices = ( $devices m.xdut.x1.xc.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xd.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xl3.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.x1.xl9.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.x1.xl4.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.x1.xl10.msky130_fd_pr__nfet_g5v0d10v5 )
set devices = ( $devices m.xdut.x1.xp11.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xp12.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xe13.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xe14.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x1.xe15.msky130_fd_pr__pfet_g5v0d10v5 )
set probes = ( x tail_ab tail_cd vc )
.endc

.param vdd=3.3 vcm=1.65 vhold=1.65 iref=150n cl=10p fcm=50 mc_runs=0 seed_base=2000
.csparam vdd={vdd} vcm={vcm} vhold={vhold} iref={iref} cl={cl} fcm={fcm} mc_runs={mc_runs} seed_base={seed_base}

.control
set temps = ( -40 27 100 )
set thd_vpp = ( 0.1 0.5 1 )
.endc
