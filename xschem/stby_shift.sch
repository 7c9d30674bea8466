v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Standby level shifter: STBY (VDD logic) to SH and SHB on VDDH} -400 -420 0 0 0.4 0.4 {}
T {A cross-coupled pair, with a weak pull-up on N and a weak pull-down on M so that with VDD
absent both sides settle to the amplifier's on state. The loads (2 and 8 uA) flow only in standby.} -400 -370 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDDH}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=STBY}
C {ipin.sym} -400 -160 0 0 {name=p30 lab=STBYB}
C {opin.sym} 400 -300 0 0 {name=p4 lab=SH}
C {opin.sym} 400 -260 0 0 {name=p5 lab=SHB}

T {Level shift} -600 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -40 0 0 {name=MPLOAD w=0.5e-6 l=10e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -70 0 1 {name=p6 lab=VDDH}
C {lab_pin.sym} -180 -40 0 1 {name=p7 lab=VDDH}
C {lab_pin.sym} -220 -40 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} -180 -10 0 1 {name=p9 lab=N}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -40 0 0 {name=MPN w=0.5e-6 l=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -70 0 1 {name=p31 lab=VDDH}
C {lab_pin.sym} -380 -40 0 1 {name=p32 lab=VDDH}
C {lab_pin.sym} -420 -40 0 0 {name=p33 lab=M}
C {lab_pin.sym} -380 -10 0 1 {name=p34 lab=N}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -40 0 0 {name=MPM w=0.5e-6 l=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -70 0 1 {name=p35 lab=VDDH}
C {lab_pin.sym} -580 -40 0 1 {name=p36 lab=VDDH}
C {lab_pin.sym} -620 -40 0 0 {name=p37 lab=N}
C {lab_pin.sym} -580 -10 0 1 {name=p38 lab=M}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 80 0 0 {name=MNN w=4e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about ten times the cross pair at VDD 1.14 V} -380 130 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 50 0 1 {name=p10 lab=N}
C {lab_pin.sym} -420 80 0 0 {name=p11 lab=STBY}
C {lab_pin.sym} -380 80 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} -380 110 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 80 0 0 {name=MNM w=4e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 50 0 1 {name=p39 lab=M}
C {lab_pin.sym} -620 80 0 0 {name=p40 lab=STBYB}
C {lab_pin.sym} -580 80 0 1 {name=p41 lab=VSS}
C {lab_pin.sym} -580 110 0 1 {name=p42 lab=VSS}

T {Output inverters} 100 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -40 0 0 {name=MPINV1 w=2e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=p14 lab=VDDH}
C {lab_pin.sym} 220 -40 0 1 {name=p15 lab=VDDH}
C {lab_pin.sym} 180 -40 0 0 {name=p16 lab=N}
C {lab_pin.sym} 220 -10 0 1 {name=p17 lab=SH}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MNINV1 w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=p18 lab=SH}
C {lab_pin.sym} 180 80 0 0 {name=p19 lab=N}
C {lab_pin.sym} 220 80 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 220 110 0 1 {name=p21 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -40 0 0 {name=MPINV2 w=2e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=p22 lab=VDDH}
C {lab_pin.sym} 420 -40 0 1 {name=p23 lab=VDDH}
C {lab_pin.sym} 380 -40 0 0 {name=p24 lab=SH}
C {lab_pin.sym} 420 -10 0 1 {name=p25 lab=SHB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MNINV2 w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=p26 lab=SHB}
C {lab_pin.sym} 380 80 0 0 {name=p27 lab=SH}
C {lab_pin.sym} 420 80 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 420 110 0 1 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 80 0 0 {name=MNLOAD w=0.5e-6 l=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 50 0 1 {name=p43 lab=M}
C {lab_pin.sym} -820 80 0 0 {name=p44 lab=VDDH}
C {lab_pin.sym} -780 80 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} -780 110 0 1 {name=p46 lab=VSS}
T {0.5u/2u: 12 uA against MNN's 140 uA at VDD 1.14 V, so the NMOS wins} -640 -110 0 0 0.2 0.2 {}
T {0.5u/10u, about 8 uA, holds M low with VDD absent} -840 130 0 0 0.2 0.2 {}
T {2u/1u inverters: SH drives the 200 um of MPTOP and MPBOTTOM gate} 100 -160 0 0 0.2 0.2 {}
