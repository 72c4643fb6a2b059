* Symmetric OTA: linear output range in buffer connection, and the input linear range of Gm.
*
* Two copies of the OTA, each on its own reference current:
*   XDUT  output held at vdd/2 by VOUT (which senses the output current), inputs driven
*         about vcm by one differential source VD: INP = vcm + vd/2, INN = vcm - vd/2 (as in
*         gm.spice); the device names of `devices` point into this copy
*   XBUF  buffer: OUTB on its INN, INB driven by VBUF; nothing on OUTB (DC only)
* For each temperature:
*   RES temp=T dev=K id= gm= gds= gmbs= vgs= vds= vth= vdsat= w= l= m=
*                         `op` with vd = 0 (output held, inputs at vcm), device K of
*                         `devices`, as op.spice prints it: the estimates of both ranges
*                         start from these
*   linrange_gm_<T>.txt   DC sweep of vd over -vd_max .. +vd_max in steps of vd_step: columns
*                         vd (V) and io (A, the output current as gm.spice reads it, > 0 with
*                         INP up); Python differentiates it into Gm(vd)
*   linrange_buf_<T>.txt  DC sweep of INB from 0 to vdd in steps of vin_step: columns vin and
*                         vo (V); Python differentiates it into the gain dVout/dVin
*   RES temp=T gm_points=, RES temp=T buf_points=
*                         the number of points each sweep wrote (each echoed before the
*                         next analysis makes a new plot)
* The sweeps step from one point to the next from the last solution, so a region where the
* buffer snaps (the input pair cut off near the top rail) shows as a jump, not as a
* convergence failure.
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (the inputs' DC) iref,
* `set temps`, `set devices`.  The deck's own: vd_max vd_step vin_step.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b linrange.spice
.include "setup.spice"

.param vd_max=0.5 vd_step=2.5m vin_step=10m
.csparam vd_max={vd_max} vd_step={vd_step} vin_step={vin_step}

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VCM cm 0 DC {vcm}
VD vd 0 DC 0
EINP inp cm vd 0 0.5
EINN inn cm vd 0 -0.5
VOUT out 0 DC {vdd/2}
XDUT inp inn out ibias vdd 0 bench_dut

IREFB ibiasb 0 DC {iref}
VBUF inb 0 DC {vcm}
XBUF inb outb outb ibiasb vdd 0 bench_dut

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* After an analysis `vdd` names the node's waveform in the current plot: the supply is kept
* under a name no node has.
let vsup = vdd
let vdlo = -vd_max
foreach t $temps
  option temp=$t
  op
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
  dc vd $&vdlo $&vd_max $&vd_step
  let io = i(vout)
  let gm_points = length(io)
  wrdata linrange_gm_{$t}.txt io
  echo "RES temp=$t gm_points=$&gm_points"
  dc vbuf 0 $&vsup $&vin_step
  let vo = v(outb)
  let buf_points = length(vo)
  wrdata linrange_buf_{$t}.txt vo
  echo "RES temp=$t buf_points=$&buf_points"
end
.endc
.end
