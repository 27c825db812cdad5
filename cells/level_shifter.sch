v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter.sch -- 1.2 V to 1.8 V level shifter} -380 -420 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -380 -440 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -380 -390 0 0 0.4 0.4 {}
C {ipin.sym} -340 -320 0 0 {name=p1 lab=in}
C {opin.sym} -340 -280 0 0 {name=p2 lab=out}
C {opin.sym} -340 -240 0 0 {name=p3 lab=out_b}
C {iopin.sym} -340 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -340 -160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -340 -120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {twice M2 for a centred trip point} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum, drives one gate} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 30 0 0 {name=l10 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vcc}
T {weak so M5 wins at 1.14 V and -40 C} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vcc}
T {weak so M6 wins, charges 50 fF in ns} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M5 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l17 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 320 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wide, only 1.14 V of gate drive} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M6 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l23 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {same as M5 for equal edges} 640 140 0 0 0.2 0.2 {}
T {wire loads, 0.1 fF/um to vss} 940 -120 0 0 0.45 0.45 {}
C {capa.sym} 1000 0 0 0 {name=Cwire_in m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 -30 0 0 {name=l25 sig_type=std_logic lab=in}
C {lab_pin.sym} 1000 30 0 0 {name=l26 sig_type=std_logic lab=vss}
T {10 um} 1070 -15 0 0 0.25 0.25 {}
C {capa.sym} 1250 0 0 0 {name=Cwire_in_b m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 -30 0 0 {name=l27 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1250 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {8 um} 1320 -15 0 0 0.25 0.25 {}
C {capa.sym} 1000 250 0 0 {name=Cwire_out m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 220 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 280 0 0 {name=l30 sig_type=std_logic lab=vss}
T {10 um} 1070 235 0 0 0.25 0.25 {}
C {capa.sym} 1250 250 0 0 {name=Cwire_out_b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 220 0 0 {name=l31 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1250 280 0 0 {name=l32 sig_type=std_logic lab=vss}
T {10 um} 1320 235 0 0 0.25 0.25 {}
