* Symmetric OTA: input offset under mismatch, per Monte Carlo sample, and its independent check.
*
* mc.spice's seeds and loop: sample k (0 .. mc_runs-1) uses seed seed_base + k and nothing else
* (`setseed`, then `mc_source`, which re-expands the deck and draws new AGAUSS values from the
* kit's *_mm section); then, for each temperature, on that same draw:
*   (a) held: OUT, tied to INN, held at vcm by VHOLD through RSW = 1 ohm; INP at vcm.  An `op`
*       gives the output current at zero differential input, then a DC sweep of INP over
*       vcm -1 mV, vcm, vcm +1 mV gives Gm (central difference), and a DC sweep of VHOLD over
*       the same +-1 mV (OUT and INN move together) gives gt, the output current's slope
*       along the buffer's own feedback path:
*   RES temp=T k=K seed=S iout0=, then gm=, then gt= (three lines: one per analysis)
*                                   iout0: the current the OTA pushes out of OUT into the
*                                   hold (A); gm: d iout / d v(inp) with INN held (A/V, > 0:
*                                   the differential Gm within half the common-mode
*                                   transconductance gcm); gt: d iout / d v(out=inn) (A/V,
*                                   gcm - gm - gout < 0, gout the output conductance)
*   (b) free: RSW altered to 1e15 ohm (the hold let go), the OTA in buffer connection (OUT on
*       INN, INP at vcm, cl on OUT: nothing at DC); an `op`:
*   RES temp=T k=K seed=S vos= vout=
*                                   vos: the input offset v(out) - v(inp) (V, formed in the
*                                   deck in double precision); vout: v(out) (V)
* The primary figure is vos.  Its check is iout0/gm (Python): the held output current over
* the transconductance.  The two differ, by the check's design, by vos (1/A - gcm/gm) to first
* order, A = gm/gout the open-loop DC gain (~60 dB: 0.1 %): held, OUT and INN sit at vcm; free,
* at vcm + vos, where the output conductance and the common-mode move of INN take their part.
* -iout0/gt is the linearization with both included: it meets vos to second order in vos.
* A sample is reproduced by its seed alone (seed_base=S, mc_runs=1).
* Do NOT add `.option seed=`: it re-seeds on every mc_source and makes all samples equal.
* mc_source also resets the options (temp) and `alter`ed values (mc.spice): both are set after it.
*
* Parameters from setup.spice (see setup_example.spice; the model section must be a *_mm one,
* e.g. tt_mm): vdd vcm (the inputs' DC and where the hold sits) iref cl mc_runs seed_base,
* `set temps`.
* By hand: cp setup_example.spice setup.spice (section tt_mm, mc_runs 40);
*          cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b offset.spice
.include "setup.spice"

VDD vdd 0 DC {vdd}
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm}
* the hold: 1 ohm while held (the output current times 1 ohm is ~10 nV), 1e15 ohm when free
VHOLD hold 0 DC {vcm}
RSW hold out 1
CL out 0 {cl}
* buffer connection: INN is OUT
XDUT inp out out ibias vdd 0 bench_dut

.control
set num_threads=1
* the +-1 mV steps, made before any analysis (a vector made later lives in that analysis's plot)
let vlo = vcm - 1e-3
let vhi = vcm + 1e-3
let k = 0
while k < mc_runs
  let seed = seed_base + k
  setseed $&seed
  mc_source
  foreach t $temps
    option temp=$t
    * (a) held; each analysis makes a new plot, so its numbers are echoed before the next
    alter rsw = 1
    op
    * i(vhold): the current into VHOLD's + node from the circuit, i.e. out of the OTA's OUT
    let iout0 = i(vhold)
    echo "RES temp=$t k=$&k seed=$&seed iout0=$&iout0"
    dc vinp $&vlo $&vhi 1e-3
    let io = i(vhold)
    let n = length(io)
    * the ends of the sweep, whatever the count of points ngspice made of the step
    let gm = (io[n-1] - io[0]) / (v(inp)[n-1] - v(inp)[0])
    echo "RES temp=$t k=$&k seed=$&seed gm=$&gm"
    dc vhold $&vlo $&vhi 1e-3
    let io = i(vhold)
    let n = length(io)
    let gt = (io[n-1] - io[0]) / (v(hold)[n-1] - v(hold)[0])
    echo "RES temp=$t k=$&k seed=$&seed gt=$&gt"
    * (b) free
    alter rsw = 1e15
    op
    let vos = v(out) - v(inp)
    let vout = v(out)
    echo "RES temp=$t k=$&k seed=$&seed vos=$&vos vout=$&vout"
  end
  let k = k + 1
end
.endc
.end
