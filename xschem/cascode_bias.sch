v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode base: VB2 plus one VBE, plus 0.48 of the rest of VDDH} -260 -380 0 0 0.3 0.3 {}
T {The tap rides on the stage-2 replica's base, so the node between the stage-2 devices
stays near the middle of VDDH and the tail at every bias current, IREF absent included} -260 -350 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDDH}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=VSS}
C {opin.sym} 200 -150 0 0 {name=p3 lab=VCAS}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=VB}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=STBY}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=SH}

T {Divider} -20 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -230 0 0 {name=MPTOP w=100e-6 l=0.5e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {75 ohm on, taken off RTOP} 30 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -260 0 1 {name=p8 lab=VDDH}
C {lab_pin.sym} 0 -230 0 1 {name=p9 lab=VDDH}
C {lab_pin.sym} -40 -230 0 0 {name=p10 lab=SH}
C {sg13g2_pr/rppd.sym} 0 -170 0 0 {name=RTOP w=1e-6 l=9.72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2.6 kohm with the switch: the cascode base current
drops less than 30 mV across the divider} 30 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -140 0 1 {name=p11 lab=VCAS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RBOTTOM w=1e-6 l=9.04e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
T {0.48 of the span balances both VCE, with the
95 ohm switch below; 75 to 150 uA flows on into the replica} 30 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -130 0 1 {name=p12 lab=VCAS}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -40 0 0 {name=MPBOTTOM w=100e-6 l=0.5e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -70 0 1 {name=p13 lab=LOW}
C {lab_pin.sym} 0 -40 0 1 {name=p14 lab=VDDH}
C {lab_pin.sym} -40 -40 0 0 {name=p15 lab=SH}
C {lab_pin.sym} 0 -10 0 1 {name=p16 lab=N}
C {sg13g2_pr/npn13G2.sym} -20 30 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
T {one VBE for the cascode
device's own} 50 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 0 0 1 {name=p17 lab=N}
C {lab_pin.sym} -40 30 0 0 {name=p18 lab=N}
C {lab_pin.sym} 0 60 0 1 {name=p19 lab=VB}
C {lab_pin.sym} 0 30 0 1 {name=p20 lab=VSS}

T {Standby} -420 60 0 0 0.25 0.25 {}
T {Both switches open, so the divider draws nothing. RHOLDTOP and RHOLDBOTTOM hold the
cascode bases at 0.62 of VDDH with 2.5 uA, where the divider would put them with VB at 0,
and CCOMP carries VB's steps into VCAS at about the divider's ratio. The bases then follow
VB on entry and on wake, when VB moves in a few ns and the divider alone lags by 3 ns.} -420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 -60 0 0 {name=RHOLDTOP w=0.5e-6 l=137e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -90 0 1 {name=p21 lab=VDDH}
C {lab_pin.sym} 260 -30 0 1 {name=p22 lab=VCAS}
C {sg13g2_pr/rhigh.sym} 260 40 0 0 {name=RHOLDBOTTOM w=0.5e-6 l=223e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 10 0 1 {name=p23 lab=VCAS}
C {lab_pin.sym} 260 70 0 1 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 30 0 0 {name=MNHOLD w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds QD's base} 460 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 0 0 1 {name=p25 lab=N}
C {lab_pin.sym} 400 30 0 0 {name=p26 lab=STBY}
C {lab_pin.sym} 440 30 0 1 {name=p27 lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=p28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=CCOMP model=cap_cmim w=32.0e-6 l=32.0e-6 m=1 spiceprefix=X}
T {1.5 pF against about 2.5 pF at VCAS} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -90 0 1 {name=p29 lab=VCAS}
C {lab_pin.sym} 600 -30 0 1 {name=p30 lab=VB}
