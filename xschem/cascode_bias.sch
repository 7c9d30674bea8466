v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/leaves.py; edit that file, not this one} -400 -460 0 0 0.25 0.25 {}
T {Cascode base: tap of VDDH above two diodes, present whenever VDDH is} -400 -420 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDH}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -220 0 0 {name=p3 lab=VCAS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTOP w=1e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p4 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 30 0 0 {name=p5 sig_type=std_logic lab=VCAS}
T {RTOP and RBOTTOM put VCAS at 2 VBE plus 0.7 of the rest of VDDH. No switch, so VCAS rises with VDDH and the cascode never waits for the bias} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBOTTOM w=1e-6 l=9.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p6 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 600 30 0 0 {name=p7 sig_type=std_logic lab=D2}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=p8 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1180 0 0 0 {name=p9 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 30 0 0 {name=p10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1220 0 0 0 {name=p11 sig_type=std_logic lab=VSS}
T {Two VBE at the bottom track the cascode's own VBE} 1260 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=p12 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=p13 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 230 0 0 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=p15 sig_type=std_logic lab=VSS}
