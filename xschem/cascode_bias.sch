v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode base: VB2 plus one VBE, plus 0.48 of the rest of VDDH} -260 -380 0 0 0.3 0.3 {}
T {The tap rides on the stage-2 replica's base, so the node between the stage-2 devices
stays near the middle of VDDH and the tail at every bias current, IREF absent included} -260 -350 0 0 0.2 0.2 {}
N 0 -280 0 -230 {lab=VDDH}
N 0 -170 0 -130 {lab=VCAS}
N 0 -150 120 -150 {lab=VCAS}
N 0 -70 0 -50 {lab=N}
N 0 -50 0 -30 {lab=N}
N -40 0 -40 -50 {lab=N}
N -40 -50 0 -50 {lab=N}
N 0 30 0 80 {lab=VB}
N 0 0 40 0 {lab=VSS}
C {iopin.sym} 0 -280 3 0 {name=p1 lab=VDDH}
C {iopin.sym} -200 -280 0 1 {name=p2 lab=VSS}
C {opin.sym} 120 -150 0 0 {name=p3 lab=VCAS}
C {ipin.sym} 0 80 1 0 {name=p4 lab=VB}
C {lab_pin.sym} 40 0 0 1 {name=p5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RTOP w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 3.5 kohm: the cascode base current
drops less than 30 mV across the divider} 30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RBOTTOM w=1e-6 l=9.4e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
T {0.48 of the span balances both VCE;
75 to 150 uA flows on into the replica} 30 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
T {one VBE for the cascode
device's own} 50 20 0 0 0.2 0.2 {}
