v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=IN2}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=SEL}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=SELB}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
C {opin.sym} -400 -20 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 20 0 0 {name=p9 lab=OUTN}
T {Comparator input mux} -400 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p10 sig_type=std_logic lab=IN1}
C {lab_pin.sym} -20 0 0 0 {name=p11 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 20 30 0 0 {name=p12 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 0 0 0 {name=p13 sig_type=std_logic lab=VSS}
T {Inputs sit near 0.3 V, so NMOS alone passes them} 110 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p14 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 280 0 0 0 {name=p15 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 320 30 0 0 {name=p16 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 0 0 0 {name=p17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MREF w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p18 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 0 0 0 {name=p19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=p20 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 0 0 0 {name=p21 sig_type=std_logic lab=VSS}
T {Always on, the same switch as the input side} 710 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MDUMMY w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p22 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 880 0 0 0 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 30 0 0 {name=p24 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 0 0 0 {name=p25 sig_type=std_logic lab=VSS}
T {Always off. OUTN carries the same two junctions as OUTP} 1010 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CHOLDP model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=p26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 330 0 0 {name=p27 sig_type=std_logic lab=VSS}
T {340 fF on each comparator input soaks up the StrongARM kickback. VREF comes from 3 kohm and IN1 from 76 ohm, so without it the kick alone decides at 2.4 mV} 110 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CHOLDN model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=p28 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 300 330 0 0 {name=p29 sig_type=std_logic lab=VSS}
