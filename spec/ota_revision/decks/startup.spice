* operating-point search in buffer connection (as benches/ota_sym/startup.spice): starts from OUT at
* 0, vdd/4, vdd/2, 3vdd/4, vdd with internal nodes solved (mode 0) and from all nodes at 0 V (uic, mode 1),
* plus a supply ramp from 0 V (mode 2).  Prints where OUT settled (tstop) and stood at 0.8 tstop.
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
