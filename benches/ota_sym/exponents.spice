* One device at its operating point in the OTA: how its gm, gmb and gds follow its drain
* current at a fixed source and bulk (what a pair's threshold split does: both devices
* share the source).  The gate moves by dvg; the exponents are d ln g / d ln Id.
*
*   RES temp=T step=0|1 id= gm= gmb= gds=      (step 1: the gate moved by dvg)
*
* Parameters from setup.spice: the device (a subcircuit `exp_dut d g s b` holding the kit
* device as xdev, and `set dev` naming its BSIM4 instance, both written by
* avidcells/sim/exponents.py from the OTA's operating point), vs vg vd vb (V) dvg (V),
* `set temps` (one temperature: the operating point's own).  The polarity is the
* device's: for a PMOS dvg < 0 raises the current.
* By hand: write setup.spice as avidcells/sim/exponents.py does; ngspice -b exponents.spice
.include "setup.spice"

.param vgate={vg}
VS s 0 DC {vs}
VG g 0 DC {vgate}
VD d 0 DC {vd}
VB b 0 DC {vb}
XE d g s b exp_dut

.control
set num_threads=1
foreach t $temps
  let k = 0
  while k < 2
    let vgn = vg + k * dvg
    alterparam vgate = $&vgn
    reset
    option temp=$t
    op
    let idd = abs(@{$dev}[id])
    let gm = @{$dev}[gm]
    let gmb = @{$dev}[gmbs]
    let gds = @{$dev}[gds]
    echo "RES temp=$t step=$&k id=$&idd gm=$&gm gmb=$&gmb gds=$&gds"
    let k = k + 1
  end
end
.endc
.end
