v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
lna_bias.sch  LNA bias, load header and sequencing guard
--------------------------------------------------------} 0 -220 0 0 0.40 0.40 {}
T {reference switches} 240 280 0 0 0.45 0.45 {}
T {vcc_sw sense} 240 820 0 0 0.45 0.45 {}
T {mirror reference} 640 280 0 0 0.45 0.45 {}
T {pair reference} 640 960 0 0 0.45 0.45 {}
T {Q2 base feed} 1290 280 0 0 0.45 0.45 {}
T {load supply header} 1700 200 0 0 0.45 0.45 {}
T {base pull-downs} 1290 840 0 0 0.45 0.45 {}
T {A simultaneous fall of bias_on and load_on must not drop the bases
before vcc_sw, or Q2 sees the whole supply. MS2 keeps the reference
up and MB1B and MB2B keep the pull-downs open until vcc_sw falls
below the MIP and MIN trip point.} 240 1300 0 0 0.45 0.45 {}
C {iopin.sym} 20 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} 20 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 20 60 0 0 {name=p3 lab=bias_on}
C {ipin.sym} 20 90 0 0 {name=p4 lab=bias_on_b}
C {ipin.sym} 20 120 0 0 {name=p5 lab=load_on}
C {ipin.sym} 20 150 0 0 {name=p6 lab=load_on_b}
C {opin.sym} 20 180 0 0 {name=p7 lab=bias_q1}
C {opin.sym} 20 210 0 0 {name=p8 lab=bias_q2}
C {opin.sym} 20 240 0 0 {name=p9 lab=vcc_sw}
C {iopin.sym} 20 270 0 0 {name=p10 lab=iref_pair}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MS1 l=0.4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 400 0 0 {name=l2 sig_type=std_logic lab=bias_on_b}
C {lab_pin.sym} 320 430 0 1 {name=l3 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 320 400 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {8 mV drop at 0.4 mA} 370 355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 650 0 0 {name=MS2 l=0.4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 650 0 0 {name=l6 sig_type=std_logic lab=load_down}
C {lab_pin.sym} 320 680 0 1 {name=l7 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 320 650 0 1 {name=l8 sig_type=std_logic lab=vcc}
T {same as MS1, holds bias
while vcc_sw is up} 370 605 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MIP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 900 0 0 {name=l10 sig_type=std_logic lab=vcc_sw}
C {lab_pin.sym} 320 930 0 1 {name=l11 sig_type=std_logic lab=load_down}
C {lab_pin.sym} 320 900 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {trip near 0.85 V} 370 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1050 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l13 sig_type=std_logic lab=load_down}
C {lab_pin.sym} 280 1050 0 0 {name=l14 sig_type=std_logic lab=vcc_sw}
C {lab_pin.sym} 320 1080 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1050 0 1 {name=l16 sig_type=std_logic lab=vss}
T {trip near 0.85 V} 370 1005 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RREF w=1e-6 l=10.8e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l17 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 800 430 0 0 {name=l18 sig_type=std_logic lab=ndiode}
T {2.9 kOhm, 0.3 mA at tt} 870 355 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 800 650 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 620 0 1 {name=l19 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 780 650 0 0 {name=l20 sig_type=std_logic lab=nbase}
C {lab_pin.sym} 820 680 0 1 {name=l21 sig_type=std_logic lab=nemit}
C {lab_pin.sym} 820 650 0 1 {name=l22 sig_type=std_logic lab=vss}
T {Nx=1, 1:20 mirror to Q1} 870 605 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 650 550 0 0 {name=RBD w=0.5e-6 l=230e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 650 520 0 0 {name=l23 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 650 580 0 0 {name=l24 sig_type=std_logic lab=nbase}
T {117 kOhm, 19 x RBAL, cancels
the ballast drop of Q1 base current} 720 505 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 820 800 0 0 {name=RD w=8e-6 l=2.6e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l25 sig_type=std_logic lab=nemit}
C {lab_pin.sym} 820 830 0 0 {name=l26 sig_type=std_logic lab=vss}
T {93 Ohm, emitter lift sets
the 1:20 ratio at half density} 890 755 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 550 0 0 {name=CD model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 520 0 0 {name=l27 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 1000 580 0 0 {name=l28 sig_type=std_logic lab=vss}
T {0.6 pF, filters reference noise} 1070 505 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RBAL w=0.5e-6 l=11.6e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l29 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 1000 830 0 0 {name=l30 sig_type=std_logic lab=bias_q1}
T {6.1 kOhm ballast, low
noise at Q1 base} 1070 755 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 800 1050 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1020 0 1 {name=l31 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 780 1050 0 0 {name=l32 sig_type=std_logic lab=nbase}
C {lab_pin.sym} 820 1080 0 1 {name=l33 sig_type=std_logic lab=pemit}
C {lab_pin.sym} 820 1050 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Nx=1, 50 uA sink,
holds to 0.3 V} 870 1005 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 820 1200 0 0 {name=RP w=1e-6 l=6.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l35 sig_type=std_logic lab=pemit}
C {lab_pin.sym} 820 1230 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1.8 kOhm sets 50 uA} 890 1155 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1350 400 0 0 {name=RQ2 w=1e-6 l=1e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 370 0 0 {name=l37 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1350 430 0 0 {name=l38 sig_type=std_logic lab=bias_q2}
T {0.34 kOhm, 31 to 35 mV drop, so
Q2 VCE is about VBE and its peak
stays under 1.4 V at 5.35 GHz, ff_cold} 1420 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1350 650 0 0 {name=RBL w=0.5e-6 l=38e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 620 0 0 {name=l39 sig_type=std_logic lab=bias_q2}
C {lab_pin.sym} 1350 680 0 0 {name=l40 sig_type=std_logic lab=vss}
T {20 kOhm bleed, 80 uA,
ratio to RQ2 sets the drop} 1420 605 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 400 0 0 {name=MH l=0.4u w=1600u ng=160 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1880 400 0 0 {name=l44 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 1920 430 0 1 {name=l45 sig_type=std_logic lab=vcc_sw}
C {lab_pin.sym} 1920 400 0 1 {name=l46 sig_type=std_logic lab=vcc}
T {30 mV drop at 6 mA} 1970 355 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1750 300 0 0 {name=RH w=0.5e-6 l=36e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1750 270 0 0 {name=l47 sig_type=std_logic lab=load_on_b}
C {lab_pin.sym} 1750 330 0 0 {name=l48 sig_type=std_logic lab=hgate}
T {18 kOhm, vcc_sw
ramp near 20 ns} 1820 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 650 0 0 {name=MPD l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 620 0 1 {name=l49 sig_type=std_logic lab=vcc_sw}
C {lab_pin.sym} 1880 650 0 0 {name=l50 sig_type=std_logic lab=load_on_b}
C {lab_pin.sym} 1920 680 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 650 0 1 {name=l52 sig_type=std_logic lab=vss}
T {sinks Q2 base-collector
current, vcc_sw under 0.1 V} 1970 605 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2150 650 0 0 {name=CSW1 model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2150 620 0 0 {name=l53 sig_type=std_logic lab=vcc_sw}
C {lab_pin.sym} 2150 680 0 0 {name=l54 sig_type=std_logic lab=vss}
T {20 pF} 2220 605 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2300 650 0 0 {name=CSW2 model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 620 0 0 {name=l55 sig_type=std_logic lab=vcc_sw}
C {lab_pin.sym} 2300 680 0 0 {name=l56 sig_type=std_logic lab=vss}
T {20 pF, with CSW1 the
AC ground of Lload} 2370 605 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 950 0 0 {name=MB1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 920 0 1 {name=l57 sig_type=std_logic lab=bias_q1}
C {lab_pin.sym} 1330 950 0 0 {name=l58 sig_type=std_logic lab=bias_on_b}
C {lab_pin.sym} 1370 980 0 1 {name=l59 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1370 950 0 1 {name=l60 sig_type=std_logic lab=vss}
T {pull-down} 1420 905 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 1100 0 0 {name=MB1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1070 0 1 {name=l61 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1330 1100 0 0 {name=l62 sig_type=std_logic lab=load_down}
C {lab_pin.sym} 1370 1130 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 1100 0 1 {name=l64 sig_type=std_logic lab=vss}
T {open while vcc_sw is up} 1420 1055 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 950 0 0 {name=MB2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 920 0 1 {name=l65 sig_type=std_logic lab=bias_q2}
C {lab_pin.sym} 1730 950 0 0 {name=l66 sig_type=std_logic lab=bias_on_b}
C {lab_pin.sym} 1770 980 0 1 {name=l67 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1770 950 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pull-down} 1820 905 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 1100 0 0 {name=MB2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1070 0 1 {name=l69 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1730 1100 0 0 {name=l70 sig_type=std_logic lab=load_down}
C {lab_pin.sym} 1770 1130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 1100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {open while vcc_sw is up} 1820 1055 0 0 0.25 0.25 {}
T {wire loads, 0.1 fF/um to vss} 2640 280 0 0 0.45 0.45 {}
C {capa.sym} 2700 400 0 0 {name=Cwire_vbias m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 370 0 0 {name=l73 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2700 430 0 0 {name=l74 sig_type=std_logic lab=vss}
T {60 um} 2770 385 0 0 0.25 0.25 {}
C {capa.sym} 2950 400 0 0 {name=Cwire_ndiode m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2950 370 0 0 {name=l75 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 2950 430 0 0 {name=l76 sig_type=std_logic lab=vss}
T {50 um} 3020 385 0 0 0.25 0.25 {}
C {capa.sym} 3200 400 0 0 {name=Cwire_nbase m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 370 0 0 {name=l77 sig_type=std_logic lab=nbase}
C {lab_pin.sym} 3200 430 0 0 {name=l78 sig_type=std_logic lab=vss}
T {40 um} 3270 385 0 0 0.25 0.25 {}
C {capa.sym} 3450 400 0 0 {name=Cwire_nemit m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3450 370 0 0 {name=l79 sig_type=std_logic lab=nemit}
C {lab_pin.sym} 3450 430 0 0 {name=l80 sig_type=std_logic lab=vss}
T {10 um} 3520 385 0 0 0.25 0.25 {}
C {capa.sym} 2700 650 0 0 {name=Cwire_pemit m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 620 0 0 {name=l81 sig_type=std_logic lab=pemit}
C {lab_pin.sym} 2700 680 0 0 {name=l82 sig_type=std_logic lab=vss}
T {10 um} 2770 635 0 0 0.25 0.25 {}
C {capa.sym} 2950 650 0 0 {name=Cwire_bias_q1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2950 620 0 0 {name=l83 sig_type=std_logic lab=bias_q1}
C {lab_pin.sym} 2950 680 0 0 {name=l84 sig_type=std_logic lab=vss}
T {20 um} 3020 635 0 0 0.25 0.25 {}
C {capa.sym} 3200 650 0 0 {name=Cwire_bias_q2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 620 0 0 {name=l85 sig_type=std_logic lab=bias_q2}
C {lab_pin.sym} 3200 680 0 0 {name=l86 sig_type=std_logic lab=vss}
T {40 um} 3270 635 0 0 0.25 0.25 {}
C {capa.sym} 3450 650 0 0 {name=Cwire_vcc_sw m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3450 620 0 0 {name=l87 sig_type=std_logic lab=vcc_sw}
C {lab_pin.sym} 3450 680 0 0 {name=l88 sig_type=std_logic lab=vss}
T {250 um} 3520 635 0 0 0.25 0.25 {}
C {capa.sym} 2700 900 0 0 {name=Cwire_hgate m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 870 0 0 {name=l89 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 2700 930 0 0 {name=l90 sig_type=std_logic lab=vss}
T {150 um} 2770 885 0 0 0.25 0.25 {}
C {capa.sym} 2950 900 0 0 {name=Cwire_load_down m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2950 870 0 0 {name=l91 sig_type=std_logic lab=load_down}
C {lab_pin.sym} 2950 930 0 0 {name=l92 sig_type=std_logic lab=vss}
T {120 um} 3020 885 0 0 0.25 0.25 {}
C {capa.sym} 3200 900 0 0 {name=Cwire_pd1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 870 0 0 {name=l93 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 3200 930 0 0 {name=l94 sig_type=std_logic lab=vss}
T {5 um} 3270 885 0 0 0.25 0.25 {}
C {capa.sym} 3450 900 0 0 {name=Cwire_pd2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3450 870 0 0 {name=l95 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 3450 930 0 0 {name=l96 sig_type=std_logic lab=vss}
T {5 um} 3520 885 0 0 0.25 0.25 {}
C {capa.sym} 2700 1150 0 0 {name=Cwire_bias_on_b m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 1120 0 0 {name=l97 sig_type=std_logic lab=bias_on_b}
C {lab_pin.sym} 2700 1180 0 0 {name=l98 sig_type=std_logic lab=vss}
T {80 um} 2770 1135 0 0 0.25 0.25 {}
C {capa.sym} 2950 1150 0 0 {name=Cwire_load_on_b m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2950 1120 0 0 {name=l99 sig_type=std_logic lab=load_on_b}
C {lab_pin.sym} 2950 1180 0 0 {name=l100 sig_type=std_logic lab=vss}
T {60 um} 3020 1135 0 0 0.25 0.25 {}
C {capa.sym} 3200 1150 0 0 {name=Cwire_iref_pair m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 1120 0 0 {name=l101 sig_type=std_logic lab=iref_pair}
C {lab_pin.sym} 3200 1180 0 0 {name=l102 sig_type=std_logic lab=vss}
T {30 um} 3270 1135 0 0 0.25 0.25 {}
