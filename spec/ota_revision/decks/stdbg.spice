* startup debug: buffer, two runs: (a) OUT held at 0 then released (mode 0, v0=0), (b) uic all at 0, OUT at 1.65
.include "setup.spice"
.param tstop=5m thold=1u
VDD vdd 0 DC {vdd}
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
option temp=27
tran 5u 5m 0 5u
foreach p $probes
  let vv = v(xdut.x1.{$p})
  let vl = vv[length(vv)-1]
  echo "A $p=$&vl"
end
let vo=v(out)
let vl = vo[length(vo)-1]
echo "A out=$&vl"
alter @vset[dc]=1.65
alter @cl[ic]=1.65
tran 5u 5m 0 5u uic
foreach p $probes
  let vv = v(xdut.x1.{$p})
  let vl = vv[length(vv)-1]
  echo "B $p=$&vl"
end
let vo=v(out)
let vl = vo[length(vo)-1]
echo "B out=$&vl"
.endc
.end
