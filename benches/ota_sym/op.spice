* Symmetric OTA: supply current and the operating point of every device.
*
* Inputs and output held at vdd/2 by ideal sources; the bench sinks iref from IBIAS (the
* OTA's own bias diodes carry it, so it is part of idd).  For each temperature:
*   RES temp=T idd= iout=          idd: the current out of the VDD source (A); iout: the
*                                   current the OTA pushes into the output source (A)
*   RES temp=T dev=K id= gm= gds= gmbs= vgs= vds= vth= vdsat= w= l= m=
*                                   device K (1-based) of the list `devices` from setup.spice,
*                                   as its BSIM4 instance reports it: in the device's own sense
*                                   (a conducting PMOS has id, vgs, vds, vth > 0); currents and
*                                   conductances include m; w, l in m (one unit)
* The kit devices are subcircuits around one BSIM4 instance; `show` cuts instance names at
* 21 characters, so each one is read by its full name from the list (e.g.
* m.xdut.x1.xa.msky130_fd_pr__pfet_g5v0d10v5: the wrapper's X1 in XDUT, the cell's XA).
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (the inputs' DC) iref, `set temps`, `set devices`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b op.spice
.include "setup.spice"

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm}
VINN inn 0 DC {vcm}
VOUT out 0 DC {vdd/2}
XDUT inp inn out ibias vdd 0 bench_dut

.control
set num_threads=1
foreach t $temps
  option temp=$t
  op
  * i(vX) is the current into the source's + node: the supply's is negative.
  let idd = -i(vdd)
  let iout = i(vout)
  echo "RES temp=$t idd=$&idd iout=$&iout"
  let k = 0
  foreach d $devices
    let k = k + 1
    let id = @{$d}[id]
    let gm = @{$d}[gm]
    let gds = @{$d}[gds]
    let gmbs = @{$d}[gmbs]
    let vgs = @{$d}[vgs]
    let vds = @{$d}[vds]
    let vth = @{$d}[vth]
    let vdsat = @{$d}[vdsat]
    let w = @{$d}[w]
    let l = @{$d}[l]
    let m = @{$d}[m]
    echo "RES temp=$t dev=$&k id=$&id gm=$&gm gds=$&gds gmbs=$&gmbs vgs=$&vgs vds=$&vds vth=$&vth vdsat=$&vdsat w=$&w l=$&l m=$&m"
  end
end
.endc
.end
