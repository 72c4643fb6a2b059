* Device characterization: square-law and channel-length-modulation data of the kit's
* thick-oxide nfet and pfet, for the hand-analysis constants in avidcells/kit.py.
*
* For each kind (nfet, pfet) and each of three widths w1 w2 w3 at length l, all in one netlist:
*   - a diode-connected device at Id = iref                     -> vgs
*   - two diode-connected devices at iref/sqrt(1+gm_step) and iref*sqrt(1+gm_step)
*                                                                -> gm_id (secant of ln Id vs Vgs)
*   - a copy whose gate is the iref diode's gate and whose drain is held vout from the rail
*                                                                -> iout, iout_error = iout/iref - 1
* Prints, per temperature in $temps and per device (polarity +1 nfet, -1 pfet):
*   RES temp=T polarity=P w=W l=L id= vgs= gm_id= vds_out= iout= iout_error=    (op)
*   RES temp=T polarity=P w=W gm_id_ac=                                         (ac, 1 A into the diode)
* vgs and vds_out are magnitudes; iout is the copy's own direction (sunk by an nfet, sourced
* by a pfet), so both kinds print iout > 0.
*
* Why the two extra currents sit log-symmetric around iref: the secant
* ln(Ihi/Ilo)/(Vgs_hi - Vgs_lo) is then the slope d(ln Id)/dVgs at iref itself to second
* order, not at the midpoint of a one-sided step.  For a diode the slope is (gm + gds)/Id;
* gds/gm is lambda*Vov/2, under 0.1 % at these lengths.  gm_id_ac is the independent
* small-signal check: 1 A ac at 1 Hz into the iref diode gives v(gate) = 1/(gm + gds).
*
* The devices are X-lines of the wrappers dut_nfet / dut_pfet (pins d g s b, parameters w l)
* that setup.spice defines around the kit's cells: the models are subcircuits, so `alter`
* cannot resize them; every size is its own instance and one op solves them all.
*
* Parameters from setup.spice (see setup_example.spice): vdd iref gm_step vout l w1 w2 w3,
* the subckts dut_nfet and dut_pfet, the .lib line, `set temps = ( ... )`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b characterize.spice
.include "setup.spice"

.param ilo={iref/sqrt(1+gm_step)} ihi={iref*sqrt(1+gm_step)}
* The pfets' sources and wells sit on vdd; the nfets' on ground.
VR vdd 0 DC {vdd}

* nfet, width w1: the source pushes current into the diode; VON1 holds the copy's drain and
* senses its current (i(von1) = -Iout: the nfet sinks it).
IN1  0 gn1  DC {iref} AC 1
INL1 0 gnl1 DC {ilo}
INH1 0 gnh1 DC {ihi}
XN1  gn1  gn1  0 0 dut_nfet w={w1} l={l}
XNL1 gnl1 gnl1 0 0 dut_nfet w={w1} l={l}
XNH1 gnh1 gnh1 0 0 dut_nfet w={w1} l={l}
XNO1 on1  gn1  0 0 dut_nfet w={w1} l={l}
VON1 on1 0 DC {vout}
* nfet, width w2
IN2  0 gn2  DC {iref} AC 1
INL2 0 gnl2 DC {ilo}
INH2 0 gnh2 DC {ihi}
XN2  gn2  gn2  0 0 dut_nfet w={w2} l={l}
XNL2 gnl2 gnl2 0 0 dut_nfet w={w2} l={l}
XNH2 gnh2 gnh2 0 0 dut_nfet w={w2} l={l}
XNO2 on2  gn2  0 0 dut_nfet w={w2} l={l}
VON2 on2 0 DC {vout}
* nfet, width w3
IN3  0 gn3  DC {iref} AC 1
INL3 0 gnl3 DC {ilo}
INH3 0 gnh3 DC {ihi}
XN3  gn3  gn3  0 0 dut_nfet w={w3} l={l}
XNL3 gnl3 gnl3 0 0 dut_nfet w={w3} l={l}
XNH3 gnh3 gnh3 0 0 dut_nfet w={w3} l={l}
XNO3 on3  gn3  0 0 dut_nfet w={w3} l={l}
VON3 on3 0 DC {vout}

* pfet, width w1: the source pulls current out of the diode; VOP1 holds the copy's drain
* vout below vdd and senses its current (i(vop1) = +Iout: the pfet sources it).
IP1  gp1  0 DC {iref} AC 1
IPL1 gpl1 0 DC {ilo}
IPH1 gph1 0 DC {ihi}
XP1  gp1  gp1  vdd vdd dut_pfet w={w1} l={l}
XPL1 gpl1 gpl1 vdd vdd dut_pfet w={w1} l={l}
XPH1 gph1 gph1 vdd vdd dut_pfet w={w1} l={l}
XPO1 op1  gp1  vdd vdd dut_pfet w={w1} l={l}
VOP1 op1 0 DC {vdd-vout}
* pfet, width w2
IP2  gp2  0 DC {iref} AC 1
IPL2 gpl2 0 DC {ilo}
IPH2 gph2 0 DC {ihi}
XP2  gp2  gp2  vdd vdd dut_pfet w={w2} l={l}
XPL2 gpl2 gpl2 vdd vdd dut_pfet w={w2} l={l}
XPH2 gph2 gph2 vdd vdd dut_pfet w={w2} l={l}
XPO2 op2  gp2  vdd vdd dut_pfet w={w2} l={l}
VOP2 op2 0 DC {vdd-vout}
* pfet, width w3
IP3  gp3  0 DC {iref} AC 1
IPL3 gpl3 0 DC {ilo}
IPH3 gph3 0 DC {ihi}
XP3  gp3  gp3  vdd vdd dut_pfet w={w3} l={l}
XPL3 gpl3 gpl3 vdd vdd dut_pfet w={w3} l={l}
XPH3 gph3 gph3 vdd vdd dut_pfet w={w3} l={l}
XPO3 op3  gp3  vdd vdd dut_pfet w={w3} l={l}
VOP3 op3 0 DC {vdd-vout}

.control
set num_threads=1
let dln = ln(1+gm_step)
foreach t $temps
  option temp=$t
  op
  foreach k 1 2 3
    let w = w$k
    let vgs = v(gn$k)
    let gm_id = dln/(v(gnh$k) - v(gnl$k))
    let iout = -i(von$k)
    let iout_error = iout/iref - 1
    echo "RES temp=$t polarity=1 w=$&w l=$&l id=$&iref vgs=$&vgs gm_id=$&gm_id vds_out=$&vout iout=$&iout iout_error=$&iout_error"
  end
  foreach k 1 2 3
    let w = w$k
    let vgs = vdd - v(gp$k)
    let gm_id = dln/(v(gpl$k) - v(gph$k))
    let iout = i(vop$k)
    let iout_error = iout/iref - 1
    echo "RES temp=$t polarity=-1 w=$&w l=$&l id=$&iref vgs=$&vgs gm_id=$&gm_id vds_out=$&vout iout=$&iout iout_error=$&iout_error"
  end
  ac lin 1 1 1
  foreach k 1 2 3
    let w = w$k
    let gm_id_ac = 1/(mag(v(gn$k))*iref)
    echo "RES temp=$t polarity=1 w=$&w gm_id_ac=$&gm_id_ac"
  end
  foreach k 1 2 3
    let w = w$k
    let gm_id_ac = 1/(mag(v(gp$k))*iref)
    echo "RES temp=$t polarity=-1 w=$&w gm_id_ac=$&gm_id_ac"
  end
end
.endc
.end
