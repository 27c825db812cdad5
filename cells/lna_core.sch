v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
lna_core.sch  cascode core of the 5.2 GHz LNA
--------------------------------------------------------} 0 -220 0 0 0.40 0.40 {}
T {input} 240 280 0 0 0.45 0.45 {}
T {cascode} 640 280 0 0 0.45 0.45 {}
T {load tank and output} 1040 280 0 0 0.45 0.45 {}
C {ipin.sym} 20 0 0 0 {name=p1 lab=in}
C {iopin.sym} 20 30 0 0 {name=p2 lab=emit}
C {iopin.sym} 20 60 0 0 {name=p3 lab=cas}
C {iopin.sym} 20 90 0 0 {name=p4 lab=col}
C {opin.sym} 20 120 0 0 {name=p5 lab=out}
C {ipin.sym} 20 150 0 0 {name=p6 lab=bias_q1}
C {ipin.sym} 20 180 0 0 {name=p7 lab=bias_q2}
C {iopin.sym} 20 210 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=Cdc model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 300 430 0 0 {name=l2 sig_type=std_logic lab=bias_q1}
T {1.9 pF, 16 Ohm at 5.2 GHz,
taken up by LB} 370 355 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 650 0 0 {name=Cbe model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 620 0 0 {name=l3 sig_type=std_logic lab=bias_q1}
C {lab_pin.sym} 300 680 0 0 {name=l4 sig_type=std_logic lab=emit}
T {0.22 pF, omega_T,eff near
12 omega0 for noise} 370 605 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 700 650 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 720 620 0 1 {name=l5 sig_type=std_logic lab=cas}
C {lab_pin.sym} 680 650 0 0 {name=l6 sig_type=std_logic lab=bias_q1}
C {lab_pin.sym} 720 680 0 1 {name=l7 sig_type=std_logic lab=emit}
C {lab_pin.sym} 720 650 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Nx=10, low rb noise,
0.6 mA per emitter} 770 605 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 700 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 720 370 0 1 {name=l9 sig_type=std_logic lab=col}
C {lab_pin.sym} 680 400 0 0 {name=l10 sig_type=std_logic lab=base_q2}
C {lab_pin.sym} 720 430 0 1 {name=l11 sig_type=std_logic lab=cas}
C {lab_pin.sym} 720 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Nx=5, cascode node
near 10 Ohm} 770 355 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=Ctank model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l13 sig_type=std_logic lab=col}
C {lab_pin.sym} 1100 430 0 0 {name=l14 sig_type=std_logic lab=vss}
T {1.28 pF, tunes 0.6 nH load
to 5.2 GHz with the drawn wiring} 1170 355 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 650 0 0 {name=Cout model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 620 0 0 {name=l15 sig_type=std_logic lab=col}
C {lab_pin.sym} 1100 680 0 0 {name=l16 sig_type=std_logic lab=out}
T {1.9 pF, 0.8 dB loss
into 200 fF mixer} 1170 605 0 0 0.25 0.25 {}
T {Q2 base AC ground} 1440 280 0 0 0.45 0.45 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=Cq2 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l17 sig_type=std_logic lab=base_q2}
C {lab_pin.sym} 1500 430 0 0 {name=l18 sig_type=std_logic lab=vss}
T {3 pF beside Q2: all of the base
decoupling, none at the far end} 1570 355 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 650 0 0 {name=Rfeed w=10e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 620 0 0 {name=l19 sig_type=std_logic lab=bias_q2}
C {lab_pin.sym} 1500 680 0 0 {name=l20 sig_type=std_logic lab=base_q2}
T {20 Ohm, above sqrt(L/C) of the
feed route and 3 pF: damps it} 1570 605 0 0 0.25 0.25 {}
