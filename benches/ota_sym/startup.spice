* Symmetric OTA: the search for a second operating point, in buffer connection.
*
* OUT is tied to INN, INP sits at vdd/2, cl loads OUT.  A buffer has one operating point
* (OUT at vdd/2 plus the offset) unless some start latches it elsewhere (an input device cut
* off, a mirror starved), so transients start from outputs across the supply and from a supply
* ramp, and the deck prints where each run settled.  For each temperature, each start v0 in
* 0, vdd/4, vdd/2, 3 vdd/4, vdd, two runs:
*   mode=0  internal nodes left to the solver: the transient's operating point is solved with
*           OUT held at v0 (a switch from OUT to a source at v0, opened at thold)
*   mode=1  `uic`: every node starts at 0 V (the VSS rail) but OUT, which starts at v0 (cl's
*           initial condition, and the same hold)
* and one more:
*   mode=2  `uic`, everything at 0 V, the supply ramped from 0 to vdd in tramp, no hold.
*   RES temp=T run=R mode=M v0= vhold= vout= vlate=
*                                   vhold: OUT at thold/2, where the run started (v0, or ~0
*                                   V for the ramp); vout: OUT at tstop; vlate: OUT at
*                                   0.8 tstop (V).  A run whose vout and vlate differ has
*                                   not settled.
* Time: tstop = 5 ms of simulated time, steps of at most tstop/1000.  The slew rate is about
* 1 uA/10 pF = 0.1 V/us, so a swing across the supply takes ~35 us, and the loop's time
* constant 1/(2 pi ugf) is ~4 us.  On the reference OTA (tt 27 C) the starts from the rails
* settled within 0.1 ms and the supply ramp within 0.2 ms: 5 ms leave 25 times that, and the
* last fifth of the run shows a drift.
*
* Parameters from setup.spice (see setup_example.spice): vdd vcm (INP's DC) iref cl, `set temps`.
* By hand: cp setup_example.spice setup.spice; cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit;
*          ngspice -b startup.spice
.include "setup.spice"

.param tstop=5m thold=1u tramp=100u
.csparam tstop={tstop} thold={thold} tramp={tramp}

VDD vdd 0 DC {vdd} PWL(0 {vdd} {tstop} {vdd})
IREF ibias 0 DC {iref}
VINP inp 0 DC {vcm}
CL out 0 {cl}
VSET hold 0 DC 0
SHOLD out hold ctl 0 shold
VCTL ctl 0 DC 0 PWL(0 1 {thold} 1 {1.01*thold} 0)
.model shold sw vt=0.5 vh=0.1 ron=1 roff=1e12
XDUT inp out out ibias vdd 0 bench_dut

.control
set num_threads=1
set starts = ( 0 0.25 0.5 0.75 1 )
* After an analysis `vdd` names the node's waveform in the current plot: the supply is kept
* under a name no node has.
let vsup = vdd
let tstep = tstop/1000
let tlate = 0.8*tstop
let topen = 1.01*thold
let tmid = 0.5*thold
foreach t $temps
  option temp=$t
  let run = 0
  foreach mode 0 1
    foreach f $starts
      let run = run + 1
      let v0 = $f*vsup
      alter @vdd[pwl] = [ 0 $&vsup $&tstop $&vsup ]
      alter @vctl[pwl] = [ 0 1 $&thold 1 $&topen 0 ]
      alter @vset[dc] = $&v0
      alter @cl[ic] = $&v0
      if $mode = 0
        tran $&tstep $&tstop 0 $&tstep
      else
        tran $&tstep $&tstop 0 $&tstep uic
      end
      let vo = v(out)
      let vout = vo[length(vo)-1]
      meas tran vlate find vo at=$&tlate
      meas tran vhold find vo at=$&tmid
      echo "RES temp=$t run=$&run mode=$mode v0=$&v0 vhold=$&vhold vout=$&vout vlate=$&vlate"
    end
  end
  let run = run + 1
  alter @vdd[pwl] = [ 0 0 $&tramp $&vsup ]
  alter @vctl[pwl] = [ 0 0 $&tstop 0 ]
  alter @cl[ic] = 0
  tran $&tstep $&tstop 0 $&tstep uic
  let vo = v(out)
  let vout = vo[length(vo)-1]
  meas tran vlate find vo at=$&tlate
  meas tran vhold find vo at=$&tmid
  echo "RES temp=$t run=$&run mode=2 v0=0 vhold=$&vhold vout=$&vout vlate=$&vlate"
end
.endc
.end
