v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/leaves.py; edit that file, not this one} -400 -460 0 0 0.25 0.25 {}
T {Cascode stage: neutralized common-emitter pair under a common-base pair} -400 -420 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=BP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=BN}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=CP}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=CN}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=EP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=EN}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=TAIL}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=BCT}
C {ipin.sym} -400 20 0 0 {name=p9 lab=VB}
C {ipin.sym} -400 60 0 0 {name=p10 lab=VCAS}
C {iopin.sym} -400 100 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=p12 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=p13 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 30 0 0 {name=p14 sig_type=std_logic lab=EP}
C {lab_pin.sym} 20 0 0 0 {name=p15 sig_type=std_logic lab=VSS}
T {Four Nx=1 instances at 1 mA each, the peak of fT. Repeated instances keep their own area draws} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QAP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=p16 sig_type=std_logic lab=XP}
C {lab_pin.sym} 580 0 0 0 {name=p17 sig_type=std_logic lab=BP}
C {lab_pin.sym} 620 30 0 0 {name=p18 sig_type=std_logic lab=EP}
C {lab_pin.sym} 620 0 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QAP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=p20 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1180 0 0 0 {name=p21 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1220 30 0 0 {name=p22 sig_type=std_logic lab=EP}
C {lab_pin.sym} 1220 0 0 0 {name=p23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QAP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=p24 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 200 0 0 {name=p25 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 230 0 0 {name=p26 sig_type=std_logic lab=EP}
C {lab_pin.sym} 20 200 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QAN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=p28 sig_type=std_logic lab=XN}
C {lab_pin.sym} 580 200 0 0 {name=p29 sig_type=std_logic lab=BN}
C {lab_pin.sym} 620 230 0 0 {name=p30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 200 0 0 {name=p31 sig_type=std_logic lab=VSS}
T {Four Nx=1 instances at 1 mA each, the peak of fT. Repeated instances keep their own area draws} 660 140 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QAN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 0 {name=p32 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1180 200 0 0 {name=p33 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1220 230 0 0 {name=p34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 200 0 0 {name=p35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QAN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=p36 sig_type=std_logic lab=XN}
C {lab_pin.sym} -20 400 0 0 {name=p37 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 430 0 0 {name=p38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 400 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QAN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=p40 sig_type=std_logic lab=XN}
C {lab_pin.sym} 580 400 0 0 {name=p41 sig_type=std_logic lab=BN}
C {lab_pin.sym} 620 430 0 0 {name=p42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 400 0 0 {name=p43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QCP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 0 {name=p44 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1180 400 0 0 {name=p45 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1220 430 0 0 {name=p46 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1220 400 0 0 {name=p47 sig_type=std_logic lab=VSS}
T {Four Nx=1 instances at 1 mA each, the peak of fT. Repeated instances keep their own area draws} 1260 340 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QCP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=p48 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 600 0 0 {name=p49 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 630 0 0 {name=p50 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 600 0 0 {name=p51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QCP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 0 {name=p52 sig_type=std_logic lab=CP}
C {lab_pin.sym} 580 600 0 0 {name=p53 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 620 630 0 0 {name=p54 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 600 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QCP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 0 {name=p56 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1180 600 0 0 {name=p57 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1220 630 0 0 {name=p58 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1220 600 0 0 {name=p59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QCN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 0 {name=p60 sig_type=std_logic lab=CN}
C {lab_pin.sym} -20 800 0 0 {name=p61 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 830 0 0 {name=p62 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 800 0 0 {name=p63 sig_type=std_logic lab=VSS}
T {Four Nx=1 instances at 1 mA each, the peak of fT. Repeated instances keep their own area draws} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QCN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 0 {name=p64 sig_type=std_logic lab=CN}
C {lab_pin.sym} 580 800 0 0 {name=p65 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 620 830 0 0 {name=p66 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 800 0 0 {name=p67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QCN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 770 0 0 {name=p68 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1180 800 0 0 {name=p69 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1220 830 0 0 {name=p70 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1220 800 0 0 {name=p71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QCN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 0 {name=p72 sig_type=std_logic lab=CN}
C {lab_pin.sym} -20 1000 0 0 {name=p73 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 1030 0 0 {name=p74 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 1000 0 0 {name=p75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CNEUTP model=cap_cmim w=1.31e-6 l=1.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=p76 sig_type=std_logic lab=XP}
C {lab_pin.sym} 600 1030 0 0 {name=p77 sig_type=std_logic lab=BN}
T {Smaller than stage 1: the cascode holds the lower collector nearly still} 660 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CNEUTN model=cap_cmim w=1.31e-6 l=1.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=p78 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1200 1030 0 0 {name=p79 sig_type=std_logic lab=BP}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CCAS1 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=p80 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 0 1230 0 0 {name=p81 sig_type=std_logic lab=VSS}
T {Cascode base decoupling, 2 pF in two plates next to each side} 60 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CCAS2 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=p82 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 600 1230 0 0 {name=p83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RTAIL w=2e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1200 1170 0 0 {name=p84 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1200 1230 0 0 {name=p85 sig_type=std_logic lab=VSS}
T {Tail: 16 units of 606 ohm, 300 mV at 8 mA. Same unit as the replica tail} 1260 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RBASE w=4e-6 l=1.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=p86 sig_type=std_logic lab=VB}
C {lab_pin.sym} 0 1430 0 0 {name=p87 sig_type=std_logic lab=BCT}
T {About 95 ohm. Base current drops under 2 mV and it damps the common mode} 60 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CWBP model=cap_cmim w=1.36e-6 l=1.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=p88 sig_type=std_logic lab=BP}
C {lab_pin.sym} 600 1430 0 0 {name=p89 sig_type=std_logic lab=VSS}
T {Wire loads, estimated from the floor plan} 660 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=CWBN model=cap_cmim w=1.36e-6 l=1.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=p90 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1200 1430 0 0 {name=p91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CWXP model=cap_cmim w=1.1e-6 l=1.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=p92 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 1630 0 0 {name=p93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CWXN model=cap_cmim w=1.1e-6 l=1.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=p94 sig_type=std_logic lab=XN}
C {lab_pin.sym} 600 1630 0 0 {name=p95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CWCP model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=p96 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1200 1630 0 0 {name=p97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CWCN model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=p98 sig_type=std_logic lab=CN}
C {lab_pin.sym} 0 1830 0 0 {name=p99 sig_type=std_logic lab=VSS}
