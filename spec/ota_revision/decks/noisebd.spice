* noise breakdown: integrated output noise per device over 0.5..500 Hz, referred to input by gain at 10 Hz
.include "setup.spice"
VDD4 vdd4 0 DC {vdd}
IREF4 ibias4 0 DC {iref}
VINP4 inp4 0 DC {vcm} AC 1
LFB4 out4 inn4 1G
CFB4 inn4 0 1
XDUT4 inp4 inn4 out4 ibias4 vdd4 0 bench_dut
.control
set num_threads=1
option noisecontrib
foreach t $temps
  option temp=$t
  noise v(out4) vinp4 dec 20 0.5 500 1
  let vn = inoise_total
  let von = onoise_total
  echo "RES temp=$t vn_in=$&vn vn_out=$&von"
  print all > nbout.txt
end
.endc
.end
