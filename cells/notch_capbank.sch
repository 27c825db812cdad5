v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
notch_capbank.sch  notch trap capacitors and trim bank
------------------------------------------------------------} -400 -560 0 0 0.40 0.40 {}
T {ports} -400 -380 0 0 0.30 0.30 {}
C {iopin.sym} -340 -340 0 0 {name=p1 lab=cas}
C {iopin.sym} -340 -300 0 0 {name=p2 lab=x}
C {iopin.sym} -340 -260 0 0 {name=p3 lab=y}
C {ipin.sym} -340 -220 0 0 {name=p4 lab=cap_trim[6:0]}
C {ipin.sym} -340 -180 0 0 {name=p5 lab=bias_en}
C {iopin.sym} -340 -140 0 0 {name=p6 lab=vdd}
C {iopin.sym} -340 -100 0 0 {name=p7 lab=vss}
T {trap capacitors} 0 -380 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cmim.sym} 40 -280 0 0 {name=C_a model=cap_cmim w=24.3u l=24.3u m=4 spiceprefix=X}
C {lab_pin.sym} 40 -310 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 40 -250 0 0 {name=l8 sig_type=std_logic lab=cas}
T {3.56 pF, near C_b at mid code so
x and y swing in antiphase} 80 -300 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 40 -80 0 0 {name=C_fix model=cap_cmim w=16.8u l=16.8u m=4 spiceprefix=X}
C {lab_pin.sym} 40 -110 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 40 -50 0 0 {name=l10 sig_type=std_logic lab=vss}
T {side re-centred on the extracted trap, so every
channel's image trims clear of both ends of the bank} 80 -100 0 0 0.20 0.20 {}
T {binary bank} 0 60 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cmim.sym} 40 180 0 0 {name=C_bit0 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 40 150 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 40 210 0 0 {name=l16 sig_type=std_logic lab=sw0}
T {unit of 3.6u x 3.6u, LSB near
0.5 % of C_b} 80 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 360 0 0 {name=M_sw0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 330 0 0 {name=l17 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 0 360 0 0 {name=l18 sig_type=std_logic lab=cap_trim[0]}
C {lab_pin.sym} 40 390 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 360 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4u per unit cap keeps
Ron C near 3 ps} 60 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 560 0 0 {name=M_up0 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 530 0 0 {name=l21 sig_type=std_logic lab=up_rail}
C {lab_pin.sym} 0 560 0 0 {name=l22 sig_type=std_logic lab=cap_trim[0]}
C {lab_pin.sym} 40 590 0 0 {name=l23 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 40 560 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {weak, off drain within
30 mV of vdd in 12 ns} 60 540 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 460 180 0 0 {name=C_bit1 model=cap_cmim w=3.6u l=3.6u m=2 spiceprefix=X}
C {lab_pin.sym} 460 150 0 0 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 460 210 0 0 {name=l26 sig_type=std_logic lab=sw1}
T {2 units} 500 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 360 0 0 {name=M_sw1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 330 0 0 {name=l27 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 420 360 0 0 {name=l28 sig_type=std_logic lab=cap_trim[1]}
C {lab_pin.sym} 460 390 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 360 0 0 {name=l30 sig_type=std_logic lab=vss}
T {4u per unit cap keeps
Ron C near 3 ps} 480 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 560 0 0 {name=M_up1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 530 0 0 {name=l31 sig_type=std_logic lab=up_rail}
C {lab_pin.sym} 420 560 0 0 {name=l32 sig_type=std_logic lab=cap_trim[1]}
C {lab_pin.sym} 460 590 0 0 {name=l33 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 460 560 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {weak, off drain within
30 mV of vdd in 24 ns} 480 540 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 880 180 0 0 {name=C_bit2 model=cap_cmim w=3.6u l=3.6u m=4 spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l35 sig_type=std_logic lab=y}
C {lab_pin.sym} 880 210 0 0 {name=l36 sig_type=std_logic lab=sw2}
T {4 units} 920 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 360 0 0 {name=M_sw2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 330 0 0 {name=l37 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 840 360 0 0 {name=l38 sig_type=std_logic lab=cap_trim[2]}
C {lab_pin.sym} 880 390 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 360 0 0 {name=l40 sig_type=std_logic lab=vss}
T {4u per unit cap keeps
Ron C near 3 ps} 900 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 560 0 0 {name=M_up2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 530 0 0 {name=l41 sig_type=std_logic lab=up_rail}
C {lab_pin.sym} 840 560 0 0 {name=l42 sig_type=std_logic lab=cap_trim[2]}
C {lab_pin.sym} 880 590 0 0 {name=l43 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 880 560 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {weak, off drain within
30 mV of vdd in 42 ns} 900 540 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1300 180 0 0 {name=C_bit3 model=cap_cmim w=3.6u l=3.6u m=8 spiceprefix=X}
C {lab_pin.sym} 1300 150 0 0 {name=l45 sig_type=std_logic lab=y}
C {lab_pin.sym} 1300 210 0 0 {name=l46 sig_type=std_logic lab=sw3}
T {8 units} 1340 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=M_sw3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l47 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1260 360 0 0 {name=l48 sig_type=std_logic lab=cap_trim[3]}
C {lab_pin.sym} 1300 390 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 360 0 0 {name=l50 sig_type=std_logic lab=vss}
T {4u per unit cap keeps
Ron C near 3 ps} 1320 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 560 0 0 {name=M_up3 l=2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 530 0 0 {name=l51 sig_type=std_logic lab=up_rail}
C {lab_pin.sym} 1260 560 0 0 {name=l52 sig_type=std_logic lab=cap_trim[3]}
C {lab_pin.sym} 1300 590 0 0 {name=l53 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1300 560 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {off drain within 30 mV
of vdd in 55 ns} 1320 540 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1720 180 0 0 {name=C_bit4 model=cap_cmim w=3.6u l=3.6u m=16 spiceprefix=X}
C {lab_pin.sym} 1720 150 0 0 {name=l55 sig_type=std_logic lab=y}
C {lab_pin.sym} 1720 210 0 0 {name=l56 sig_type=std_logic lab=sw4}
T {16 units} 1760 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=M_sw4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l57 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1680 360 0 0 {name=l58 sig_type=std_logic lab=cap_trim[4]}
C {lab_pin.sym} 1720 390 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 360 0 0 {name=l60 sig_type=std_logic lab=vss}
T {4u per unit cap keeps
Ron C near 3 ps} 1740 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 560 0 0 {name=M_up4 l=2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 530 0 0 {name=l61 sig_type=std_logic lab=up_rail}
C {lab_pin.sym} 1680 560 0 0 {name=l62 sig_type=std_logic lab=cap_trim[4]}
C {lab_pin.sym} 1720 590 0 0 {name=l63 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1720 560 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {W/L scaled with the bit,
62 ns to 30 mV of vdd} 1740 540 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2140 180 0 0 {name=C_bit5 model=cap_cmim w=3.6u l=3.6u m=32 spiceprefix=X}
C {lab_pin.sym} 2140 150 0 0 {name=l65 sig_type=std_logic lab=y}
C {lab_pin.sym} 2140 210 0 0 {name=l66 sig_type=std_logic lab=sw5}
T {32 units} 2180 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 360 0 0 {name=M_sw5 l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 330 0 0 {name=l67 sig_type=std_logic lab=sw5}
C {lab_pin.sym} 2100 360 0 0 {name=l68 sig_type=std_logic lab=cap_trim[5]}
C {lab_pin.sym} 2140 390 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 360 0 0 {name=l70 sig_type=std_logic lab=vss}
T {4u per unit cap keeps
Ron C near 3 ps} 2160 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 560 0 0 {name=M_up5 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 530 0 0 {name=l71 sig_type=std_logic lab=up_rail}
C {lab_pin.sym} 2100 560 0 0 {name=l72 sig_type=std_logic lab=cap_trim[5]}
C {lab_pin.sym} 2140 590 0 0 {name=l73 sig_type=std_logic lab=sw5}
C {lab_pin.sym} 2140 560 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {W/L scaled with the bit,
65 ns to 30 mV of vdd} 2160 540 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2560 180 0 0 {name=C_bit6 model=cap_cmim w=3.6u l=3.6u m=64 spiceprefix=X}
C {lab_pin.sym} 2560 150 0 0 {name=l75 sig_type=std_logic lab=y}
C {lab_pin.sym} 2560 210 0 0 {name=l76 sig_type=std_logic lab=sw6}
T {64 units} 2600 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 360 0 0 {name=M_sw6 l=0.13u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 330 0 0 {name=l77 sig_type=std_logic lab=sw6}
C {lab_pin.sym} 2520 360 0 0 {name=l78 sig_type=std_logic lab=cap_trim[6]}
C {lab_pin.sym} 2560 390 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 360 0 0 {name=l80 sig_type=std_logic lab=vss}
T {4u per unit cap keeps
Ron C near 3 ps} 2580 340 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 560 0 0 {name=M_up6 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 530 0 0 {name=l81 sig_type=std_logic lab=up_rail}
C {lab_pin.sym} 2520 560 0 0 {name=l82 sig_type=std_logic lab=cap_trim[6]}
C {lab_pin.sym} 2560 590 0 0 {name=l83 sig_type=std_logic lab=sw6}
C {lab_pin.sym} 2560 560 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {W/L scaled with the bit,
68 ns to 30 mV of vdd} 2580 540 0 0 0.20 0.20 {}
T {pull-up supply} 0 760 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 880 0 0 {name=M_en_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 850 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 880 0 0 {name=l86 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 40 910 0 0 {name=l87 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 40 880 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1000 0 0 {name=M_en_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 970 0 0 {name=l89 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 0 1000 0 0 {name=l90 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 40 1030 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1000 0 0 {name=l92 sig_type=std_logic lab=vss}
T {bias_en_b for the header} 60 930 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 880 0 0 {name=M_head l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 850 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 880 0 0 {name=l94 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 460 910 0 0 {name=l95 sig_type=std_logic lab=up_rail}
C {lab_pin.sym} 460 880 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {W/L 32 against 3.3 for all
pull-ups together, 35 mV drop
while they charge at code 0} 480 860 0 0 0.20 0.20 {}
T {An off switch node is held at vdd rather than left floating. Its drain junction is then
reverse biased with less capacitance, and a blocker on y cannot forward bias it or turn
the switch on. No pull-up is stronger than its charging time needs, because its resistance
loads the off branch.

While bias_en is low the header is open and the pull-ups have no supply, so the off switches
have no drain bias and the bank leaks about 5 nA at ff_hot and 85 C at any code. The off drains then start
from 0 V at wake-up, where their junctions pull the notch about 4 MHz low. The bank is
therefore released with bias_en, the earliest enable, and every pull-up charges its drain
to within 30 mV of vdd in 70 ns at ss_cold, before load_en and well before negr_en.
Times are from bias_en at ss_cold with every bit off.} 0 1120 0 0 0.25 0.25 {}
