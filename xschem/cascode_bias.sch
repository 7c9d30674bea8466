v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode base: tap of VDDH above two diodes, present whenever VDDH is} -600 -480 0 0 0.4 0.4 {}
T {RTOP and RBOTTOM put VCAS at 2 VBE plus 0.7 of the
rest of VDDH. There is no switch, so VCAS rises with
VDDH and the cascode never waits for the bias.} -420 -300 0 0 0.25 0.25 {}
T {Two VBE at the bottom track the
cascode's own VBE} -280 -80 0 0 0.25 0.25 {}
C {iopin.sym} -60 -380 0 1 {name=p1 lab=VDDH}
C {iopin.sym} -60 90 0 1 {name=p2 lab=VSS}
C {opin.sym} 80 -250 0 0 {name=p3 lab=VCAS}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=RTOP w=1e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RBOTTOM w=1e-6 l=9.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -20 -100 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -20 20 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 30 -100 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 30 20 0 1 {name=p5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 0 -150 0 0 {name=p6 sig_type=std_logic lab=D2}
C {lab_wire.sym} 0 -30 0 0 {name=p7 sig_type=std_logic lab=D1}
N 0 -350 0 -380 {lab=VDDH}
N 0 -380 -60 -380 {lab=VDDH}
N 0 -290 0 -250 {lab=VCAS}
N 0 -250 0 -230 {lab=VCAS}
N 0 -250 80 -250 {lab=VCAS}
N 0 -170 0 -150 {lab=D2}
N 0 -150 0 -130 {lab=D2}
N -40 -100 -40 -150 {lab=D2}
N -40 -150 0 -150 {lab=D2}
N 0 -100 30 -100 {lab=VSS}
N 0 -70 0 -30 {lab=D1}
N 0 -30 0 -10 {lab=D1}
N -40 20 -40 -30 {lab=D1}
N -40 -30 0 -30 {lab=D1}
N 0 20 30 20 {lab=VSS}
N 0 50 0 90 {lab=VSS}
N 0 90 -60 90 {lab=VSS}
