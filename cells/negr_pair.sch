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
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -260 0 0 {name=M1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -290 0 0 {name=l8 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 -260 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 40 -230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -260 0 0 {name=l11 sig_type=std_logic lab=vss}
T {12 fingers of 5u, split in halves for ABBA.
Narrow, so the trimmed gm takes 1.4 to 2.3 mA
a device and the pair keeps its reach under
a -20 dBm image} 60 -280 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -260 0 0 {name=M2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -290 0 0 {name=l12 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 -260 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 -230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -260 0 0 {name=l15 sig_type=std_logic lab=vss}
T {same as M1} 460 -280 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -260 0 0 {name=M_cap_x l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -290 0 0 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -260 0 0 {name=l301 sig_type=std_logic lab=x}
C {lab_pin.sym} 840 -230 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -260 0 0 {name=l303 sig_type=std_logic lab=vss}
T {gate capacitance in place of the
narrower pair's, so the notch stays
near the bank's middle codes} 860 -280 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -260 0 0 {name=M_cap_y l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -290 0 0 {name=l304 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -260 0 0 {name=l305 sig_type=std_logic lab=y}
C {lab_pin.sym} 1240 -230 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -260 0 0 {name=l307 sig_type=std_logic lab=vss}
T {same as M_cap_x} 1260 -280 0 0 0.20 0.20 {}
T {reference} 0 -80 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 40 0 0 {name=M_ref l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 10 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 40 0 0 {name=l21 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 40 70 0 0 {name=l22 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 40 40 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {5 units of 2u by 1u, takes the
50 uA sink of the bias cell} 60 20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 40 0 0 {name=M_copy l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 10 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 40 0 0 {name=l25 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 440 70 0 0 {name=l26 sig_type=std_logic lab=copy}
C {lab_pin.sym} 440 40 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {10 units, 100 uA} 460 20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 40 0 0 {name=M_sink_ref l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 10 0 0 {name=l28 sig_type=std_logic lab=copy}
C {lab_pin.sym} 800 40 0 0 {name=l29 sig_type=std_logic lab=copy}
C {lab_pin.sym} 840 70 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 40 0 0 {name=l31 sig_type=std_logic lab=vss}
T {diode for the 1:4 sink,
L = 1 um to match M_sink} 860 20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 40 0 0 {name=M_sink l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 10 0 0 {name=l32 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1200 40 0 0 {name=l33 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1240 70 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 40 0 0 {name=l35 sig_type=std_logic lab=vss}
T {400 uA into mirror_gate, eight
times the reference, to pull
the set gates down from vdd} 1260 20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 40 0 0 {name=M_diode l=1u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 10 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 40 0 0 {name=l37 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1640 70 0 0 {name=l38 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1640 40 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {20 units at 400 uA, so 20 uA a unit.
Six times the gm of M_ref against
up to 5.5 pF of set gates} 1660 20 0 0 0.20 0.20 {}
T {The reference stays biased whenever the bias is up, so only the DAC gates switch with negr_en.
With M_ref alone on the gates the pair settled over 190 to 430 ns, since 50 uA had to pull them down from vdd.
Every current here comes from the bias cell's sink, so the pair has no current while the bias is down.} 0 140 0 0 0.25 0.25 {}
T {enable buffer} 0 240 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 360 0 0 {name=M_en_b_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 330 0 0 {name=l40 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 0 360 0 0 {name=l41 sig_type=std_logic lab=negr_en}
C {lab_pin.sym} 40 390 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 360 0 0 {name=l43 sig_type=std_logic lab=vss}
T {inverter, a light load
on the negr_en buffer} 60 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 560 0 0 {name=M_en_b_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 530 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 560 0 0 {name=l45 sig_type=std_logic lab=negr_en}
C {lab_pin.sym} 40 590 0 0 {name=l46 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 40 560 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=M_en_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l48 sig_type=std_logic lab=enable}
C {lab_pin.sym} 400 360 0 0 {name=l49 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 440 390 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 360 0 0 {name=l51 sig_type=std_logic lab=vss}
T {inverter, drives
every bit's NAND} 460 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 560 0 0 {name=M_en_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 560 0 0 {name=l53 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 440 590 0 0 {name=l54 sig_type=std_logic lab=enable}
C {lab_pin.sym} 440 560 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {fixed current} 800 240 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 360 0 0 {name=M_pass_fix_n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 330 0 0 {name=l56 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 800 360 0 0 {name=l57 sig_type=std_logic lab=enable}
C {lab_pin.sym} 840 390 0 0 {name=l58 sig_type=std_logic lab=gate_fix}
C {lab_pin.sym} 840 360 0 0 {name=l59 sig_type=std_logic lab=vss}
T {transmission gate, width in
proportion to its 1.3 pF of gate} 860 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 560 0 0 {name=M_pass_fix_p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 530 0 0 {name=l60 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 800 560 0 0 {name=l61 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 840 590 0 0 {name=l62 sig_type=std_logic lab=gate_fix}
C {lab_pin.sym} 840 560 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 360 0 0 {name=M_off_fix l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 330 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 360 0 0 {name=l65 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1240 390 0 0 {name=l66 sig_type=std_logic lab=gate_fix}
C {lab_pin.sym} 1240 360 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {parks the gates at vdd
when negr_en is low} 1260 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 360 0 0 {name=M_fix_x l=1u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 330 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 360 0 0 {name=l69 sig_type=std_logic lab=gate_fix}
C {lab_pin.sym} 1640 390 0 0 {name=l70 sig_type=std_logic lab=x}
C {lab_pin.sym} 1640 360 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {24 units, 0.48 mA into x} 1660 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 360 0 0 {name=M_fix_y l=1u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 330 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 360 0 0 {name=l73 sig_type=std_logic lab=gate_fix}
C {lab_pin.sym} 2040 390 0 0 {name=l74 sig_type=std_logic lab=y}
C {lab_pin.sym} 2040 360 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {24 units, 0.48 mA into y} 2060 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 360 0 0 {name=M_idle_x l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 330 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 360 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 390 0 0 {name=l310 sig_type=std_logic lab=x}
C {lab_pin.sym} 2440 360 0 0 {name=l311 sig_type=std_logic lab=vdd}
T {16 units held off, the inner
dummy rows of the DAC array} 2460 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 360 0 0 {name=M_idle_y l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 330 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 360 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 390 0 0 {name=l314 sig_type=std_logic lab=y}
C {lab_pin.sym} 2840 360 0 0 {name=l315 sig_type=std_logic lab=vdd}
T {same as M_idle_x} 2860 340 0 0 0.20 0.20 {}
T {binary current DAC} 0 700 0 0 0.30 0.30 {}
T {A bit's gates follow mirror_gate through a transmission gate while its code bit and negr_en are both high,
and are pulled to vdd otherwise. At the ss corners mirror_gate sits near 0.45 V, where the PMOS of the
gate is off and the NMOS carries the last 100 mV.} 0 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 900 0 0 {name=M_nand0_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 870 0 0 {name=l76 sig_type=std_logic lab=off0}
C {lab_pin.sym} 0 900 0 0 {name=l77 sig_type=std_logic lab=tail_trim[0]}
C {lab_pin.sym} 40 930 0 0 {name=l78 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 40 900 0 0 {name=l79 sig_type=std_logic lab=vss}
T {NAND of the code bit and enable,
small devices, static but for
the edges of negr_en} 60 880 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1100 0 0 {name=M_nand0_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1070 0 0 {name=l80 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 0 1100 0 0 {name=l81 sig_type=std_logic lab=enable}
C {lab_pin.sym} 40 1130 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1100 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 1300 0 0 {name=M_nand0_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1270 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1300 0 0 {name=l85 sig_type=std_logic lab=tail_trim[0]}
C {lab_pin.sym} 40 1330 0 0 {name=l86 sig_type=std_logic lab=off0}
C {lab_pin.sym} 40 1300 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 1500 0 0 {name=M_nand0_d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1470 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1500 0 0 {name=l89 sig_type=std_logic lab=enable}
C {lab_pin.sym} 40 1530 0 0 {name=l90 sig_type=std_logic lab=off0}
C {lab_pin.sym} 40 1500 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1700 0 0 {name=M_on0_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1670 0 0 {name=l92 sig_type=std_logic lab=on0}
C {lab_pin.sym} 0 1700 0 0 {name=l93 sig_type=std_logic lab=off0}
C {lab_pin.sym} 40 1730 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1700 0 0 {name=l95 sig_type=std_logic lab=vss}
T {inverter} 60 1680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 1900 0 0 {name=M_on0_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1870 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1900 0 0 {name=l97 sig_type=std_logic lab=off0}
C {lab_pin.sym} 40 1930 0 0 {name=l98 sig_type=std_logic lab=on0}
C {lab_pin.sym} 40 1900 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 2100 0 0 {name=M_pass0_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 2070 0 0 {name=l100 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 0 2100 0 0 {name=l101 sig_type=std_logic lab=on0}
C {lab_pin.sym} 40 2130 0 0 {name=l102 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 40 2100 0 0 {name=l103 sig_type=std_logic lab=vss}
T {transmission gate, 134 fF
of gate, smallest size used} 60 2080 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 2300 0 0 {name=M_pass0_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 2270 0 0 {name=l104 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 0 2300 0 0 {name=l105 sig_type=std_logic lab=off0}
C {lab_pin.sym} 40 2330 0 0 {name=l106 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 40 2300 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 2500 0 0 {name=M_off0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 2470 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2500 0 0 {name=l109 sig_type=std_logic lab=on0}
C {lab_pin.sym} 40 2530 0 0 {name=l110 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 40 2500 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {parks the gates at vdd
when the bit is off} 60 2480 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 2700 0 0 {name=M_bit0_x l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 2670 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2700 0 0 {name=l113 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 40 2730 0 0 {name=l114 sig_type=std_logic lab=x}
C {lab_pin.sym} 40 2700 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {4 units, 80 uA into x} 60 2680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 2900 0 0 {name=M_bit0_y l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 2870 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2900 0 0 {name=l117 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 40 2930 0 0 {name=l118 sig_type=std_logic lab=y}
C {lab_pin.sym} 40 2900 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {4 units, 80 uA into y} 60 2880 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 900 0 0 {name=M_nand1_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l120 sig_type=std_logic lab=off1}
C {lab_pin.sym} 560 900 0 0 {name=l121 sig_type=std_logic lab=tail_trim[1]}
C {lab_pin.sym} 600 930 0 0 {name=l122 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 600 900 0 0 {name=l123 sig_type=std_logic lab=vss}
T {NAND of the code bit and enable,
small devices, static but for
the edges of negr_en} 620 880 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1100 0 0 {name=M_nand1_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l124 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 560 1100 0 0 {name=l125 sig_type=std_logic lab=enable}
C {lab_pin.sym} 600 1130 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1100 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1300 0 0 {name=M_nand1_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1300 0 0 {name=l129 sig_type=std_logic lab=tail_trim[1]}
C {lab_pin.sym} 600 1330 0 0 {name=l130 sig_type=std_logic lab=off1}
C {lab_pin.sym} 600 1300 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1500 0 0 {name=M_nand1_d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1500 0 0 {name=l133 sig_type=std_logic lab=enable}
C {lab_pin.sym} 600 1530 0 0 {name=l134 sig_type=std_logic lab=off1}
C {lab_pin.sym} 600 1500 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1700 0 0 {name=M_on1_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l136 sig_type=std_logic lab=on1}
C {lab_pin.sym} 560 1700 0 0 {name=l137 sig_type=std_logic lab=off1}
C {lab_pin.sym} 600 1730 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1700 0 0 {name=l139 sig_type=std_logic lab=vss}
T {inverter} 620 1680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1900 0 0 {name=M_on1_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1870 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1900 0 0 {name=l141 sig_type=std_logic lab=off1}
C {lab_pin.sym} 600 1930 0 0 {name=l142 sig_type=std_logic lab=on1}
C {lab_pin.sym} 600 1900 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2100 0 0 {name=M_pass1_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2070 0 0 {name=l144 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 560 2100 0 0 {name=l145 sig_type=std_logic lab=on1}
C {lab_pin.sym} 600 2130 0 0 {name=l146 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 2100 0 0 {name=l147 sig_type=std_logic lab=vss}
T {transmission gate, 269 fF
of gate, smallest size used} 620 2080 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2300 0 0 {name=M_pass1_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2270 0 0 {name=l148 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 560 2300 0 0 {name=l149 sig_type=std_logic lab=off1}
C {lab_pin.sym} 600 2330 0 0 {name=l150 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 2300 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2500 0 0 {name=M_off1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 2500 0 0 {name=l153 sig_type=std_logic lab=on1}
C {lab_pin.sym} 600 2530 0 0 {name=l154 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 2500 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {parks the gates at vdd
when the bit is off} 620 2480 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2700 0 0 {name=M_bit1_x l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2670 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 2700 0 0 {name=l157 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 2730 0 0 {name=l158 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 2700 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {8 units, 160 uA into x} 620 2680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2900 0 0 {name=M_bit1_y l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2870 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 2900 0 0 {name=l161 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 2930 0 0 {name=l162 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 2900 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {8 units, 160 uA into y} 620 2880 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 900 0 0 {name=M_nand2_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 870 0 0 {name=l164 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1120 900 0 0 {name=l165 sig_type=std_logic lab=tail_trim[2]}
C {lab_pin.sym} 1160 930 0 0 {name=l166 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1160 900 0 0 {name=l167 sig_type=std_logic lab=vss}
T {NAND of the code bit and enable,
small devices, static but for
the edges of negr_en} 1180 880 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1100 0 0 {name=M_nand2_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1070 0 0 {name=l168 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1120 1100 0 0 {name=l169 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1160 1130 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1100 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1300 0 0 {name=M_nand2_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1270 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1300 0 0 {name=l173 sig_type=std_logic lab=tail_trim[2]}
C {lab_pin.sym} 1160 1330 0 0 {name=l174 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1160 1300 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1500 0 0 {name=M_nand2_d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1470 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1500 0 0 {name=l177 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1160 1530 0 0 {name=l178 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1160 1500 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1700 0 0 {name=M_on2_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1670 0 0 {name=l180 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1120 1700 0 0 {name=l181 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1160 1730 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1700 0 0 {name=l183 sig_type=std_logic lab=vss}
T {inverter} 1180 1680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1900 0 0 {name=M_on2_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1870 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1900 0 0 {name=l185 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1160 1930 0 0 {name=l186 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1160 1900 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2100 0 0 {name=M_pass2_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2070 0 0 {name=l188 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1120 2100 0 0 {name=l189 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1160 2130 0 0 {name=l190 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1160 2100 0 0 {name=l191 sig_type=std_logic lab=vss}
T {transmission gate, width in
proportion to 0.54 pF of gate} 1180 2080 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2300 0 0 {name=M_pass2_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2270 0 0 {name=l192 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1120 2300 0 0 {name=l193 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1160 2330 0 0 {name=l194 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1160 2300 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2500 0 0 {name=M_off2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2470 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2500 0 0 {name=l197 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1160 2530 0 0 {name=l198 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1160 2500 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {parks the gates at vdd
when the bit is off} 1180 2480 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2700 0 0 {name=M_bit2_x l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2670 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2700 0 0 {name=l201 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1160 2730 0 0 {name=l202 sig_type=std_logic lab=x}
C {lab_pin.sym} 1160 2700 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {16 units, 320 uA into x} 1180 2680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2900 0 0 {name=M_bit2_y l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2870 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2900 0 0 {name=l205 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1160 2930 0 0 {name=l206 sig_type=std_logic lab=y}
C {lab_pin.sym} 1160 2900 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {16 units, 320 uA into y} 1180 2880 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=M_nand3_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 0 {name=l208 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1680 900 0 0 {name=l209 sig_type=std_logic lab=tail_trim[3]}
C {lab_pin.sym} 1720 930 0 0 {name=l210 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1720 900 0 0 {name=l211 sig_type=std_logic lab=vss}
T {NAND of the code bit and enable,
small devices, static but for
the edges of negr_en} 1740 880 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=M_nand3_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 0 {name=l212 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1680 1100 0 0 {name=l213 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1720 1130 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1100 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1300 0 0 {name=M_nand3_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1300 0 0 {name=l217 sig_type=std_logic lab=tail_trim[3]}
C {lab_pin.sym} 1720 1330 0 0 {name=l218 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1720 1300 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1500 0 0 {name=M_nand3_d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1500 0 0 {name=l221 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1720 1530 0 0 {name=l222 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1720 1500 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=M_on3_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 0 {name=l224 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1680 1700 0 0 {name=l225 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1720 1730 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1700 0 0 {name=l227 sig_type=std_logic lab=vss}
T {inverter} 1740 1680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1900 0 0 {name=M_on3_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1870 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1900 0 0 {name=l229 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1720 1930 0 0 {name=l230 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1720 1900 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2100 0 0 {name=M_pass3_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2070 0 0 {name=l232 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1680 2100 0 0 {name=l233 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1720 2130 0 0 {name=l234 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1720 2100 0 0 {name=l235 sig_type=std_logic lab=vss}
T {transmission gate, width in
proportion to 1.1 pF of gate} 1740 2080 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2300 0 0 {name=M_pass3_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2270 0 0 {name=l236 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1680 2300 0 0 {name=l237 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1720 2330 0 0 {name=l238 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1720 2300 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2500 0 0 {name=M_off3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2470 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 2500 0 0 {name=l241 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1720 2530 0 0 {name=l242 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1720 2500 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {parks the gates at vdd
when the bit is off} 1740 2480 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2700 0 0 {name=M_bit3_x l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2670 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 2700 0 0 {name=l245 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1720 2730 0 0 {name=l246 sig_type=std_logic lab=x}
C {lab_pin.sym} 1720 2700 0 0 {name=l247 sig_type=std_logic lab=vdd}
T {32 units, 640 uA into x} 1740 2680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2900 0 0 {name=M_bit3_y l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2870 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 2900 0 0 {name=l249 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1720 2930 0 0 {name=l250 sig_type=std_logic lab=y}
C {lab_pin.sym} 1720 2900 0 0 {name=l251 sig_type=std_logic lab=vdd}
T {32 units, 640 uA into y} 1740 2880 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 900 0 0 {name=M_nand4_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 870 0 0 {name=l252 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2240 900 0 0 {name=l253 sig_type=std_logic lab=tail_trim[4]}
C {lab_pin.sym} 2280 930 0 0 {name=l254 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 2280 900 0 0 {name=l255 sig_type=std_logic lab=vss}
T {NAND of the code bit and enable,
small devices, static but for
the edges of negr_en} 2300 880 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1100 0 0 {name=M_nand4_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1070 0 0 {name=l256 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 2240 1100 0 0 {name=l257 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2280 1130 0 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1100 0 0 {name=l259 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1300 0 0 {name=M_nand4_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1270 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 1300 0 0 {name=l261 sig_type=std_logic lab=tail_trim[4]}
C {lab_pin.sym} 2280 1330 0 0 {name=l262 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2280 1300 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1500 0 0 {name=M_nand4_d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1470 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 1500 0 0 {name=l265 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2280 1530 0 0 {name=l266 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2280 1500 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1700 0 0 {name=M_on4_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1670 0 0 {name=l268 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2240 1700 0 0 {name=l269 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2280 1730 0 0 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1700 0 0 {name=l271 sig_type=std_logic lab=vss}
T {inverter} 2300 1680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1900 0 0 {name=M_on4_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1870 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 1900 0 0 {name=l273 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2280 1930 0 0 {name=l274 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2280 1900 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 2100 0 0 {name=M_pass4_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2070 0 0 {name=l276 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2240 2100 0 0 {name=l277 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2280 2130 0 0 {name=l278 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2280 2100 0 0 {name=l279 sig_type=std_logic lab=vss}
T {transmission gate, width in
proportion to 2.2 pF of gate} 2300 2080 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2300 0 0 {name=M_pass4_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 2270 0 0 {name=l280 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2240 2300 0 0 {name=l281 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2280 2330 0 0 {name=l282 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2280 2300 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2500 0 0 {name=M_off4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 2470 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 2500 0 0 {name=l285 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2280 2530 0 0 {name=l286 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2280 2500 0 0 {name=l287 sig_type=std_logic lab=vdd}
T {parks the gates at vdd
when the bit is off} 2300 2480 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2700 0 0 {name=M_bit4_x l=1u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 2670 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 2700 0 0 {name=l289 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2280 2730 0 0 {name=l290 sig_type=std_logic lab=x}
C {lab_pin.sym} 2280 2700 0 0 {name=l291 sig_type=std_logic lab=vdd}
T {64 units, 1280 uA into x} 2300 2680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2900 0 0 {name=M_bit4_y l=1u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 2870 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 2900 0 0 {name=l293 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2280 2930 0 0 {name=l294 sig_type=std_logic lab=y}
C {lab_pin.sym} 2280 2900 0 0 {name=l295 sig_type=std_logic lab=vdd}
T {64 units, 1280 uA into y} 2300 2880 0 0 0.20 0.20 {}
