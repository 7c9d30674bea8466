v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/leaves.py; edit that file, not this one} -400 -460 0 0 0.25 0.25 {}
T {Replica bias: DAC current turned around on VDDH into four diode instances} -400 -420 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDH}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=IDAC}
C {opin.sym} -400 -180 0 0 {name=p4 lab=VB}
C {opin.sym} -400 -140 0 0 {name=p5 lab=RTAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNDIODE w=40e-6 l=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p6 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} -20 0 0 0 {name=p7 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 20 30 0 0 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=p9 sig_type=std_logic lab=VSS}
T {Takes the DAC current near 0.55 V, so the DAC keeps 0.5 V of headroom} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNMIRROR w=40e-6 l=1e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p10 sig_type=std_logic lab=PG}
C {lab_pin.sym} 580 0 0 0 {name=p11 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 620 30 0 0 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=p13 sig_type=std_logic lab=VSS}
T {Gain 4: 400 uA in the PMOS diode keeps its pole under 2 ns} 660 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPDIODE w=40e-6 l=0.5e-6 ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=p14 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 0 0 0 {name=p15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 -30 0 0 {name=p16 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1220 0 0 0 {name=p17 sig_type=std_logic lab=VDDH}
T {100 uA per unit, about 0.35 V of overdrive} 1260 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPOUT w=40e-6 l=0.5e-6 ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p18 sig_type=std_logic lab=VB}
C {lab_pin.sym} -20 200 0 0 {name=p19 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 170 0 0 {name=p20 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 200 0 0 {name=p21 sig_type=std_logic lab=VDDH}
T {4 mA into the replica. Keeps more than 1 V across it at VDDH 2.375 V} 60 140 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QREP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=p22 sig_type=std_logic lab=VB}
C {lab_pin.sym} 580 200 0 0 {name=p23 sig_type=std_logic lab=VB}
C {lab_pin.sym} 620 230 0 0 {name=p24 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 620 200 0 0 {name=p25 sig_type=std_logic lab=VSS}
T {Half of the pair: four Nx=1 instances at 1 mA} 660 140 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QREP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 0 {name=p26 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1180 200 0 0 {name=p27 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 230 0 0 {name=p28 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 1220 200 0 0 {name=p29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QREP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=p30 sig_type=std_logic lab=VB}
C {lab_pin.sym} -20 400 0 0 {name=p31 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 430 0 0 {name=p32 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 20 400 0 0 {name=p33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QREP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=p34 sig_type=std_logic lab=VB}
C {lab_pin.sym} 580 400 0 0 {name=p35 sig_type=std_logic lab=VB}
C {lab_pin.sym} 620 430 0 0 {name=p36 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 620 400 0 0 {name=p37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RREP w=2e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1200 370 0 0 {name=p38 sig_type=std_logic lab=RTAIL}
C {lab_pin.sym} 1200 430 0 0 {name=p39 sig_type=std_logic lab=VSS}
T {8 units, twice the pair's tail: 300 mV at 4 mA} 1260 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RHOLD w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=p40 sig_type=std_logic lab=VB}
C {lab_pin.sym} 0 630 0 0 {name=p41 sig_type=std_logic lab=VSS}
T {About 10 kohm. Holds the stage bases low with no bias, so no device sees an open base. Its 2 % of the replica current is inside the trim} 60 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CVB1 model=cap_cmim w=31.57e-6 l=31.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=p42 sig_type=std_logic lab=VB}
C {lab_pin.sym} 600 630 0 0 {name=p43 sig_type=std_logic lab=VSS}
T {Base node decoupling, 3 pF in two plates} 660 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CVB2 model=cap_cmim w=31.57e-6 l=31.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=p44 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1200 630 0 0 {name=p45 sig_type=std_logic lab=VSS}
