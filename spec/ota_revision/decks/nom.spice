* nominal figures, three independent copies of the DUT (each with its own supply and reference)
*  copy 1: inputs at vcm (+-vd/2), output held at vhold: idd, device margins, Gm (DC), CMRR/PSRR at fcm (two-source)
*  copy 2: output biased by a DC-only loop (1 GH OUT->INN, 1 F INN->0), cl on OUT: DC gain; without cl: noise (copy 4)
*  copy 3: buffer, Middlebrook double injection (Tian), cl: UGF, PM
.include "setup.spice"

VDD1 vdd1 0 DC {vdd} AC 0
IREF1 ibias1 0 DC {iref}
VCM1 cm1 0 DC {vcm}
VD1 vd1 0 DC 0
EINP1 inp1x cm1 vd1 0 0.5
EINN1 inn1x cm1 vd1 0 -0.5
VINP1 inp1 inp1x DC 0 AC 0
VINN1 inn1 inn1x DC 0 AC 0
VOUT1 out1 0 DC {vhold}
XDUT1 inp1 inn1 out1 ibias1 vdd1 0 bench_dut

VDD2 vdd2 0 DC {vdd}
IREF2 ibias2 0 DC {iref}
VINP2 inp2 0 DC {vcm} AC 0
LFB2 out2 inn2 1G
CFB2 inn2 0 1
CL2 out2 0 {cl}
XDUT2 inp2 inn2 out2 ibias2 vdd2 0 bench_dut

VDD3 vdd3 0 DC {vdd}
IREF3 ibias3 0 DC {iref}
VINP3 inp3 0 DC {vcm}
VINJ3 fb3 out3 DC 0 AC 0
IINJ3 0 fb3 DC 0 AC 0
CL3 out3 0 {cl}
XDUT3 inp3 fb3 out3 ibias3 vdd3 0 bench_dut

VDD4 vdd4 0 DC {vdd}
IREF4 ibias4 0 DC {iref}
VINP4 inp4 0 DC {vcm} AC 1
LFB4 out4 inn4 1G
CFB4 inn4 0 1
XDUT4 inp4 inn4 out4 ibias4 vdd4 0 bench_dut

.control
set num_threads=1
foreach t $temps
  option temp=$t
  op
  let idd = -i(vdd1)
  let iout0 = i(vout1)
  let vo2 = v(out2)
  let vo3 = v(out3)
  echo "RES temp=$t idd=$&idd iout0=$&iout0 vout_gain=$&vo2 vout_buf=$&vo3"
  foreach p $probes
    let vn = v(xdut1.x1.{$p})
    echo "RES temp=$t v_$p=$&vn"
  end
  foreach d $devices
    let id = @m.xdut1.x1.{$d}[id]
    let gm = @m.xdut1.x1.{$d}[gm]
    let gds = @m.xdut1.x1.{$d}[gds]
    let gmbs = @m.xdut1.x1.{$d}[gmbs]
    let vds = @m.xdut1.x1.{$d}[vds]
    let vgs = @m.xdut1.x1.{$d}[vgs]
    let vth = @m.xdut1.x1.{$d}[vth]
    let vdsat = @m.xdut1.x1.{$d}[vdsat]
    let marg = abs(vds) - abs(vdsat)
    echo "DEV temp=$t dev=$d id=$&id gm=$&gm gds=$&gds gmbs=$&gmbs vgs=$&vgs vds=$&vds vth=$&vth vdsat=$&vdsat marg=$&marg"
  end
  dc vd1 -1m 1m 1m
  let io = i(vout1)
  let n = length(io)
  let gm = (io[n-1] - io[0]) / (v(vd1)[n-1] - v(vd1)[0])
  echo "RES temp=$t gm=$&gm"
  * two-source CMRR at fcm
  alter @vinp1[acmag]=1
  alter @vinn1[acmag]=0
  alter @vdd1[acmag]=0
  ac lin 1 $&fcm $&fcm
  set plot_p = $curplot
  alter @vinp1[acmag]=0
  alter @vinn1[acmag]=1
  ac lin 1 $&fcm $&fcm
  set plot_n = $curplot
  alter @vinn1[acmag]=0
  alter @vdd1[acmag]=1
  ac lin 1 $&fcm $&fcm
  let ad2 = mag(({$plot_p}.i(vout1) - {$plot_n}.i(vout1))/2)
  let acm2 = mag({$plot_p}.i(vout1) + {$plot_n}.i(vout1))
  let cmrr = 20*log10(ad2/acm2)
  let psrr = 20*log10(ad2/mag(i(vout1)))
  echo "RES temp=$t gm_ac=$&ad2 gcm=$&acm2 cmrr=$&cmrr psrr=$&psrr"
  alter @vdd1[acmag]=0
  * open-loop gain (copy 2) and loop gain voltage run (copy 3)
  alter @vinp2[acmag]=1
  alter @vinj3[acmag]=1
  alter @iinj3[acmag]=0
  ac dec 50 1 100meg
  set plot_v = $curplot
  let adm_dc = db(v(out2)[0])
  let adm = mag(v(out2))
  meas ac ugf_ol when adm=1 fall=1
  echo "RES temp=$t adm_dc=$&adm_dc ugf_ol=$&ugf_ol"
  alter @vinp2[acmag]=0
  alter @vinj3[acmag]=0
  alter @iinj3[acmag]=1
  ac dec 50 1 100meg
  let tv = -{$plot_v}.v(out3)/{$plot_v}.v(fb3)
  let ia = -i(vinj3)
  let ti = -ia/(ia + 1)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tmag=1 fall=1
  meas ac ph_ugf find tph when tmag=1 fall=1
  let pm = 180 + ph_ugf
  let loop_dc = db(tl[0])
  echo "RES temp=$t ugf=$&ugf pm=$&pm loop_dc=$&loop_dc"
  alter @iinj3[acmag]=0
  noise v(out4) vinp4 dec 20 0.5 500
  let vn = inoise_total
  echo "RES temp=$t vn_in=$&vn"
  setplot previous
  let vn1 = inoise_spectrum[0]
  let vnl = inoise_spectrum[length(inoise_spectrum)-1]
  echo "RES temp=$t vn_0p5=$&vn1 vn_500=$&vnl"
end
.endc
.end
