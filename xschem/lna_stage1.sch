v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/leaves.py; edit that file, not this one} -400 -460 0 0 0.25 0.25 {}
T {Input stage: neutralized common-emitter pair} -400 -420 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=BP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=BN}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=CP}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=CN}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=EP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=EN}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=TAIL}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=BCT}
C {ipin.sym} -400 20 0 0 {name=p9 lab=VB}
C {iopin.sym} -400 60 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=p11 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 0 0 0 {name=p12 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 30 0 0 {name=p13 sig_type=std_logic lab=EP}
C {lab_pin.sym} 20 0 0 0 {name=p14 sig_type=std_logic lab=VSS}
T {Four Nx=1 instances at 1 mA each, the peak of fT. Repeated instances keep their own area draws} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=p15 sig_type=std_logic lab=CP}
C {lab_pin.sym} 580 0 0 0 {name=p16 sig_type=std_logic lab=BP}
C {lab_pin.sym} 620 30 0 0 {name=p17 sig_type=std_logic lab=EP}
C {lab_pin.sym} 620 0 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=p19 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1180 0 0 0 {name=p20 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1220 30 0 0 {name=p21 sig_type=std_logic lab=EP}
C {lab_pin.sym} 1220 0 0 0 {name=p22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=p23 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 200 0 0 {name=p24 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 230 0 0 {name=p25 sig_type=std_logic lab=EP}
C {lab_pin.sym} 20 200 0 0 {name=p26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=p27 sig_type=std_logic lab=CN}
C {lab_pin.sym} 580 200 0 0 {name=p28 sig_type=std_logic lab=BN}
C {lab_pin.sym} 620 230 0 0 {name=p29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 200 0 0 {name=p30 sig_type=std_logic lab=VSS}
T {Four Nx=1 instances at 1 mA each, the peak of fT. Repeated instances keep their own area draws} 660 140 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 0 {name=p31 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1180 200 0 0 {name=p32 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1220 230 0 0 {name=p33 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 200 0 0 {name=p34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=p35 sig_type=std_logic lab=CN}
C {lab_pin.sym} -20 400 0 0 {name=p36 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 430 0 0 {name=p37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 400 0 0 {name=p38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=p39 sig_type=std_logic lab=CN}
C {lab_pin.sym} 580 400 0 0 {name=p40 sig_type=std_logic lab=BN}
C {lab_pin.sym} 620 430 0 0 {name=p41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 400 0 0 {name=p42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CNEUTP model=cap_cmim w=1.95e-6 l=1.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=p43 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1200 430 0 0 {name=p44 sig_type=std_logic lab=BN}
T {Cross-coupled neutralization, about C_bc of four instances plus the base routing} 1260 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CNEUTN model=cap_cmim w=1.95e-6 l=1.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=p45 sig_type=std_logic lab=CN}
C {lab_pin.sym} 0 630 0 0 {name=p46 sig_type=std_logic lab=BP}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RTAIL w=2e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=16}
C {lab_pin.sym} 600 570 0 0 {name=p47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 630 0 0 {name=p48 sig_type=std_logic lab=VSS}
T {Tail: 16 units of 606 ohm, 300 mV at 8 mA. Same unit as the replica tail} 660 540 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RBASE w=4e-6 l=1.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=p49 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1200 630 0 0 {name=p50 sig_type=std_logic lab=BCT}
T {About 95 ohm. Base current drops under 2 mV and it damps the common mode} 1260 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CWBP model=cap_cmim w=1.36e-6 l=1.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=p51 sig_type=std_logic lab=BP}
C {lab_pin.sym} 0 830 0 0 {name=p52 sig_type=std_logic lab=VSS}
T {Wire loads, estimated from the floor plan} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CWBN model=cap_cmim w=1.36e-6 l=1.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=p53 sig_type=std_logic lab=BN}
C {lab_pin.sym} 600 830 0 0 {name=p54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CWCP model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=p55 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1200 830 0 0 {name=p56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CWCN model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=p57 sig_type=std_logic lab=CN}
C {lab_pin.sym} 0 1030 0 0 {name=p58 sig_type=std_logic lab=VSS}
