v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -100 0 0 {name=p6 lab=Q}
C {opin.sym} -400 -60 0 0 {name=p7 lab=QB}
T {PMOS-input StrongARM with NOR set-reset latch} -400 -420 0 0 0.25 0.25 {}
T {Evaluates while CLK is high. OUTP rises when INP is above INN} -400 -460 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 400 0 0 {name=XCLKINV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -240 400 0 0 {name=p8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -160 400 0 0 {name=p9 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MTAIL w=4u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=p10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 -300 0 0 {name=p11 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 320 -330 0 0 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=p13 sig_type=std_logic lab=VDD}
T {Moderate tail current stretches the integration phase, so latch mismatch is divided by more gain} 410 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MINP w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p14 sig_type=std_logic lab=XN}
C {lab_pin.sym} -20 0 0 0 {name=p15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -30 0 0 {name=p16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=p17 sig_type=std_logic lab=VDD}
T {4 um2 per side, about 1.6 mV of the offset sigma from the pair} 110 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MINN w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=p18 sig_type=std_logic lab=XP}
C {lab_pin.sym} 580 0 0 0 {name=p19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -30 0 0 {name=p20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=p21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MLATPN w=4u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=p22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 250 0 0 {name=p23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 220 0 0 {name=p24 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 250 0 0 {name=p25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MLATPP w=4u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=p26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 250 0 0 {name=p27 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 220 0 0 {name=p28 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 250 0 0 {name=p29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MLATNN w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=p30 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 500 0 0 {name=p31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 530 0 0 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=p33 sig_type=std_logic lab=VSS}
T {Long NMOS pair, the worst-matched devices of the latch} 110 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MLATNP w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=p34 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 500 0 0 {name=p35 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 530 0 0 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=p37 sig_type=std_logic lab=VSS}
T {Reset to VSS while CLK is low} 1000 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MRSTXN w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=p38 sig_type=std_logic lab=XN}
C {lab_pin.sym} 980 200 0 0 {name=p39 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1020 230 0 0 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=p41 sig_type=std_logic lab=VSS}
T {Long reset switches. They still conduct as the tail turns on, so their mismatch adds offset} 1110 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=MRSTXP w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=p42 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1230 200 0 0 {name=p43 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1270 230 0 0 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 200 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MRSTOUTN w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=p46 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 200 0 0 {name=p47 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1520 230 0 0 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=p49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=MRSTOUTP w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 0 {name=p50 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1730 200 0 0 {name=p51 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1770 230 0 0 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 200 0 0 {name=p53 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 800 0 0 {name=XNORQ VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 780 0 0 {name=p54 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 820 0 0 {name=p55 sig_type=std_logic lab=QB}
C {lab_pin.sym} 360 800 0 0 {name=p56 sig_type=std_logic lab=Q}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 800 0 0 {name=XNORQB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640 780 0 0 {name=p57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 820 0 0 {name=p58 sig_type=std_logic lab=Q}
C {lab_pin.sym} 760 800 0 0 {name=p59 sig_type=std_logic lab=QB}
T {Both latch nodes see one NOR input, so the load is balanced} 810 760 0 0 0.25 0.25 {}
