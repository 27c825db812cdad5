v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
negr_pair.sch  cross-coupled negative resistance pair and DAC
------------------------------------------------------------} -400 -560 0 0 0.40 0.40 {}
T {ports} -400 -380 0 0 0.30 0.30 {}
C {iopin.sym} -340 -340 0 0 {name=p1 lab=x}
C {iopin.sym} -340 -300 0 0 {name=p2 lab=y}
C {iopin.sym} -340 -260 0 0 {name=p3 lab=iref_pair}
C {ipin.sym} -340 -220 0 0 {name=p4 lab=tail_trim[4:0]}
C {ipin.sym} -340 -180 0 0 {name=p5 lab=negr_en}
C {iopin.sym} -340 -140 0 0 {name=p6 lab=vdd}
C {iopin.sym} -340 -100 0 0 {name=p7 lab=vss}
T {cross-coupled pair} 0 -380 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -260 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -290 0 0 {name=l8 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 -260 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 40 -230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -260 0 0 {name=l11 sig_type=std_logic lab=vss}
T {gm near 15 mS at 1 mA, 24 fingers
of 5u, split in halves for ABBA} 60 -280 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -260 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -290 0 0 {name=l12 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 -260 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 -230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -260 0 0 {name=l15 sig_type=std_logic lab=vss}
T {same as M1} 460 -280 0 0 0.20 0.20 {}
T {estimated wire load} 800 -380 0 0 0.30 0.30 {}
C {capa.sym} 840 -280 0 0 {name=C_wire_x value=5f m=1}
C {lab_pin.sym} 840 -310 0 0 {name=l16 sig_type=std_logic lab=x}
C {lab_pin.sym} 840 -250 0 0 {name=l17 sig_type=std_logic lab=vss}
T {estimated wire load (ideal)} 880 -300 0 0 0.20 0.20 {}
C {capa.sym} 1140 -280 0 0 {name=C_wire_y value=5f m=1}
C {lab_pin.sym} 1140 -310 0 0 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 1140 -250 0 0 {name=l19 sig_type=std_logic lab=vss}
T {estimated wire load (ideal)} 1180 -300 0 0 0.20 0.20 {}
T {reference and enable} 0 -80 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 40 0 0 {name=M_ref l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 10 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 40 0 0 {name=l21 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 40 70 0 0 {name=l22 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 40 40 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {5 units of 10 uA, L = 1 um
for matching and low noise} 60 20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 40 0 0 {name=M_en l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 10 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 40 0 0 {name=l25 sig_type=std_logic lab=negr_en}
C {lab_pin.sym} 440 70 0 0 {name=l26 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 440 40 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {holds the mirror gates at vdd
when negr_en is low} 460 20 0 0 0.20 0.20 {}
T {With negr_en low and the bias up, iref_pair still draws its 50 uA through M_en.
The pair cannot run without the bias because every mirror takes its gate from iref_pair.} 0 140 0 0 0.25 0.25 {}
T {fixed current} 800 -80 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 40 0 0 {name=M_fix_x l=1u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 10 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 40 0 0 {name=l29 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 840 70 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 840 40 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {40 units, 0.4 mA into x} 860 20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 40 0 0 {name=M_fix_y l=1u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 10 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 40 0 0 {name=l33 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 1140 70 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 1140 40 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {40 units, 0.4 mA into y} 1160 20 0 0 0.20 0.20 {}
T {binary current DAC} 0 240 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 360 0 0 {name=M_pass0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 330 0 0 {name=l36 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 0 360 0 0 {name=l37 sig_type=std_logic lab=tail_trim[0]}
C {lab_pin.sym} 40 390 0 0 {name=l38 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 40 360 0 0 {name=l39 sig_type=std_logic lab=vss}
T {passes the gate level
when the bit is 1} 60 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 560 0 0 {name=M_off0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 530 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 560 0 0 {name=l41 sig_type=std_logic lab=tail_trim[0]}
C {lab_pin.sym} 40 590 0 0 {name=l42 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 40 560 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {parks the gate at vdd
when the bit is 0} 60 540 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 760 0 0 {name=M_bit0_x l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 730 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 760 0 0 {name=l45 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 40 790 0 0 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 40 760 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {4 units, 40 uA into x} 60 740 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 960 0 0 {name=M_bit0_y l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 930 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 960 0 0 {name=l49 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 40 990 0 0 {name=l50 sig_type=std_logic lab=y}
C {lab_pin.sym} 40 960 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {4 units, 40 uA into y} 60 940 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 360 0 0 {name=M_pass1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=l52 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 560 360 0 0 {name=l53 sig_type=std_logic lab=tail_trim[1]}
C {lab_pin.sym} 600 390 0 0 {name=l54 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 360 0 0 {name=l55 sig_type=std_logic lab=vss}
T {passes the gate level
when the bit is 1} 620 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 560 0 0 {name=M_off1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 530 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 560 0 0 {name=l57 sig_type=std_logic lab=tail_trim[1]}
C {lab_pin.sym} 600 590 0 0 {name=l58 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 560 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {parks the gate at vdd
when the bit is 0} 620 540 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 760 0 0 {name=M_bit1_x l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 730 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 760 0 0 {name=l61 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 790 0 0 {name=l62 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 760 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {8 units, 80 uA into x} 620 740 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 960 0 0 {name=M_bit1_y l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 930 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 960 0 0 {name=l65 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 990 0 0 {name=l66 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 960 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {8 units, 80 uA into y} 620 940 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 360 0 0 {name=M_pass2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 330 0 0 {name=l68 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 1120 360 0 0 {name=l69 sig_type=std_logic lab=tail_trim[2]}
C {lab_pin.sym} 1160 390 0 0 {name=l70 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1160 360 0 0 {name=l71 sig_type=std_logic lab=vss}
T {passes the gate level
when the bit is 1} 1180 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 560 0 0 {name=M_off2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 530 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 560 0 0 {name=l73 sig_type=std_logic lab=tail_trim[2]}
C {lab_pin.sym} 1160 590 0 0 {name=l74 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1160 560 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {parks the gate at vdd
when the bit is 0} 1180 540 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 760 0 0 {name=M_bit2_x l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 730 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 760 0 0 {name=l77 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1160 790 0 0 {name=l78 sig_type=std_logic lab=x}
C {lab_pin.sym} 1160 760 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {16 units, 160 uA into x} 1180 740 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 960 0 0 {name=M_bit2_y l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 930 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 960 0 0 {name=l81 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1160 990 0 0 {name=l82 sig_type=std_logic lab=y}
C {lab_pin.sym} 1160 960 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {16 units, 160 uA into y} 1180 940 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=M_pass3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l84 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 1680 360 0 0 {name=l85 sig_type=std_logic lab=tail_trim[3]}
C {lab_pin.sym} 1720 390 0 0 {name=l86 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1720 360 0 0 {name=l87 sig_type=std_logic lab=vss}
T {passes the gate level
when the bit is 1} 1740 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 560 0 0 {name=M_off3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 530 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 560 0 0 {name=l89 sig_type=std_logic lab=tail_trim[3]}
C {lab_pin.sym} 1720 590 0 0 {name=l90 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1720 560 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {parks the gate at vdd
when the bit is 0} 1740 540 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 760 0 0 {name=M_bit3_x l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 730 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 760 0 0 {name=l93 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1720 790 0 0 {name=l94 sig_type=std_logic lab=x}
C {lab_pin.sym} 1720 760 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {32 units, 320 uA into x} 1740 740 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 960 0 0 {name=M_bit3_y l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 930 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 960 0 0 {name=l97 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1720 990 0 0 {name=l98 sig_type=std_logic lab=y}
C {lab_pin.sym} 1720 960 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {32 units, 320 uA into y} 1740 940 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 360 0 0 {name=M_pass4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 330 0 0 {name=l100 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 2240 360 0 0 {name=l101 sig_type=std_logic lab=tail_trim[4]}
C {lab_pin.sym} 2280 390 0 0 {name=l102 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2280 360 0 0 {name=l103 sig_type=std_logic lab=vss}
T {passes the gate level
when the bit is 1} 2300 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 560 0 0 {name=M_off4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 530 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 560 0 0 {name=l105 sig_type=std_logic lab=tail_trim[4]}
C {lab_pin.sym} 2280 590 0 0 {name=l106 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2280 560 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {parks the gate at vdd
when the bit is 0} 2300 540 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 760 0 0 {name=M_bit4_x l=1u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 730 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 760 0 0 {name=l109 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2280 790 0 0 {name=l110 sig_type=std_logic lab=x}
C {lab_pin.sym} 2280 760 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {64 units, 640 uA into x} 2300 740 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 960 0 0 {name=M_bit4_y l=1u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 930 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 960 0 0 {name=l113 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2280 990 0 0 {name=l114 sig_type=std_logic lab=y}
C {lab_pin.sym} 2280 960 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {64 units, 640 uA into y} 2300 940 0 0 0.20 0.20 {}
