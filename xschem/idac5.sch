v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=PBIAS}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=B0N}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=B1N}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=B2N}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=B3N}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=B4N}
C {ipin.sym} -400 20 0 0 {name=p9 lab=HALFN}
C {opin.sym} -400 60 0 0 {name=p10 lab=OUT}
T {Five-bit PMOS current DAC with a half-LSB trim} -400 -420 0 0 0.25 0.25 {}
T {Every source is a multiple of the 2u/4u unit of the IREF diode (0.8 uA). Switches scale with the source, so every branch sees the same drop} -400 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSRCFIX w=2u l=4u ng=1 m=94 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p11 sig_type=std_logic lab=NFIX}
C {lab_pin.sym} -20 0 0 0 {name=p12 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=p14 sig_type=std_logic lab=VDD}
T {94 units give the 47 LSB offset of the range} 110 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MSWFIX w=0.5u l=0.13u ng=1 m=94 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=p17 sig_type=std_logic lab=NFIX}
C {lab_pin.sym} 20 200 0 0 {name=p18 sig_type=std_logic lab=VDD}
T {Always on, matches the bit switches} 110 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MSRCB0 w=2u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=p19 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 280 0 0 0 {name=p20 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 320 -30 0 0 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=p22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MSWB0 w=0.5u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=p23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 200 0 0 {name=p24 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 320 170 0 0 {name=p25 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 320 200 0 0 {name=p26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MDUMPB0 w=0.5u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=p28 sig_type=std_logic lab=B0}
C {lab_pin.sym} 320 370 0 0 {name=p29 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 320 400 0 0 {name=p30 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 600 0 0 {name=XINVB0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 600 0 0 {name=p31 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 340 600 0 0 {name=p32 sig_type=std_logic lab=B0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSRCB1 w=2u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=p33 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 580 0 0 0 {name=p34 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 620 -30 0 0 {name=p35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=p36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MSWB1 w=0.5u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=p37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 200 0 0 {name=p38 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 620 170 0 0 {name=p39 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 620 200 0 0 {name=p40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MDUMPB1 w=0.5u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=p41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=p42 sig_type=std_logic lab=B1}
C {lab_pin.sym} 620 370 0 0 {name=p43 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 620 400 0 0 {name=p44 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 600 0 0 {name=XINVB1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 600 0 0 {name=p45 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 640 600 0 0 {name=p46 sig_type=std_logic lab=B1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MSRCB2 w=2u l=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=p47 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 880 0 0 0 {name=p48 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 920 -30 0 0 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=p50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MSWB2 w=0.5u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=p51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 200 0 0 {name=p52 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 920 170 0 0 {name=p53 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 920 200 0 0 {name=p54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MDUMPB2 w=0.5u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=p56 sig_type=std_logic lab=B2}
C {lab_pin.sym} 920 370 0 0 {name=p57 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 920 400 0 0 {name=p58 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 600 0 0 {name=XINVB2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 600 0 0 {name=p59 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 940 600 0 0 {name=p60 sig_type=std_logic lab=B2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSRCB3 w=2u l=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=p61 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1180 0 0 0 {name=p62 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 -30 0 0 {name=p63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=p64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MSWB3 w=0.5u l=0.13u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=p65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 200 0 0 {name=p66 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 1220 170 0 0 {name=p67 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1220 200 0 0 {name=p68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MDUMPB3 w=0.5u l=0.13u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=p69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=p70 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1220 370 0 0 {name=p71 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 1220 400 0 0 {name=p72 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 600 0 0 {name=XINVB3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 600 0 0 {name=p73 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 1240 600 0 0 {name=p74 sig_type=std_logic lab=B3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MSRCB4 w=2u l=4u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=p75 sig_type=std_logic lab=NB4}
C {lab_pin.sym} 1480 0 0 0 {name=p76 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1520 -30 0 0 {name=p77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=p78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MSWB4 w=0.5u l=0.13u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=p79 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 200 0 0 {name=p80 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 1520 170 0 0 {name=p81 sig_type=std_logic lab=NB4}
C {lab_pin.sym} 1520 200 0 0 {name=p82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MDUMPB4 w=0.5u l=0.13u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=p83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=p84 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1520 370 0 0 {name=p85 sig_type=std_logic lab=NB4}
C {lab_pin.sym} 1520 400 0 0 {name=p86 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 600 0 0 {name=XINVB4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1460 600 0 0 {name=p87 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 1540 600 0 0 {name=p88 sig_type=std_logic lab=B4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MSRCHALF w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=p89 sig_type=std_logic lab=NHALF}
C {lab_pin.sym} 1780 0 0 0 {name=p90 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1820 -30 0 0 {name=p91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=p92 sig_type=std_logic lab=VDD}
T {One unit is half an LSB} 1910 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MSWHALF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=p93 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 200 0 0 {name=p94 sig_type=std_logic lab=HALFN}
C {lab_pin.sym} 1820 170 0 0 {name=p95 sig_type=std_logic lab=NHALF}
C {lab_pin.sym} 1820 200 0 0 {name=p96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MDUMPHALF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=p97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=p98 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 1820 370 0 0 {name=p99 sig_type=std_logic lab=NHALF}
C {lab_pin.sym} 1820 400 0 0 {name=p100 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 600 0 0 {name=XINVHALF VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 600 0 0 {name=p101 sig_type=std_logic lab=HALFN}
C {lab_pin.sym} 1840 600 0 0 {name=p102 sig_type=std_logic lab=HALF}
T {An idle source is steered to VSS rather than left floating. A floating source drops into triode and its channel charge kicks PBIAS, which then takes tens of ns to recover} 0 700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=CWIRE model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=p103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2200 230 0 0 {name=p104 sig_type=std_logic lab=VSS}
T {Wire load of OUT, minimum MIM (about 2 fF)} 2310 160 0 0 0.25 0.25 {}
