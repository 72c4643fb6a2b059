v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota_sym_tail_ab.sym} 0 0 0 0 {name=xtail_ab}
C {lab_pin.sym} -60 0 2 0 {name=l0 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 60 0 0 0 {name=l1 sig_type=std_logic lab=TAIL_AB}
C {lab_pin.sym} 0 -60 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {ota_sym_tail_cd.sym} 400 0 0 0 {name=xtail_cd}
C {lab_pin.sym} 340 0 2 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 460 0 0 0 {name=l4 sig_type=std_logic lab=TAIL_CD}
C {lab_pin.sym} 400 -60 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {ota_sym_bias_nb.sym} 800 0 0 0 {name=xbias_nb}
C {lab_pin.sym} 740 0 2 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 860 0 0 0 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} 800 -60 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {ota_sym_bleed_x.sym} 1200 0 0 0 {name=xbleed_x}
C {lab_pin.sym} 1140 0 2 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1260 0 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 1200 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {ota_sym_bleed_y.sym} 0 300 0 0 {name=xbleed_y}
C {lab_pin.sym} -60 300 2 0 {name=l12 sig_type=std_logic lab=NB}
C {lab_pin.sym} 60 300 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 0 360 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {ota_sym_load_x.sym} 400 300 0 0 {name=xload_x}
C {lab_pin.sym} 340 300 2 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 460 300 0 0 {name=l16 sig_type=std_logic lab=X2}
C {lab_pin.sym} 400 360 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {ota_sym_load_y.sym} 800 300 0 0 {name=xload_y}
C {lab_pin.sym} 740 300 2 0 {name=l18 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 300 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 360 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {ota_sym_out_p.sym} 1200 300 0 0 {name=xout_p}
C {lab_pin.sym} 1140 300 2 0 {name=l21 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1260 300 0 0 {name=l22 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1200 240 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {ota_twin_input.sym} 600 700 0 0 {name=xinput}
C {lab_pin.sym} 500 680 2 0 {name=l24 sig_type=std_logic lab=INN}
C {lab_pin.sym} 500 720 2 0 {name=l25 sig_type=std_logic lab=INP}
C {lab_pin.sym} 700 680 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 720 0 0 {name=l27 sig_type=std_logic lab=Y}
C {lab_pin.sym} 560 620 2 0 {name=l28 sig_type=std_logic lab=TAIL_AB}
C {lab_pin.sym} 600 620 0 0 {name=l29 sig_type=std_logic lab=TAIL_CD}
C {lab_pin.sym} 640 620 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 20 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 60 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p6 lab=VSS}
