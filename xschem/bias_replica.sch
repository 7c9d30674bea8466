v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias: the DAC current is turned around on VDDH (gain 4, then 10) into four diode-connected HBTs} 160 -440 0 0 0.4 0.4 {}
T {Both mirrors are low-voltage cascodes: the diode and its copy sit under cascodes that share one gate, so both see the same drain voltage whatever VDDH does.} 160 -390 0 0 0.25 0.25 {}
T {Mirror devices, replica HBTs and the tail rppd are each their own instance so that every one gets its own mismatch draw. Cascodes and bias devices keep m=, since their spread only moves a drain voltage that the other side shares.} 160 -360 0 0 0.25 0.25 {}
C {iopin.sym} 160 -520 0 1 {name=p1 lab=VDDH}
C {iopin.sym} 160 -480 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1060 300 2 0 {name=p3 lab=IDAC}
C {opin.sym} 2200 -20 0 0 {name=p4 lab=VB}
C {opin.sym} 1760 290 0 0 {name=p5 lab=RTAIL}

T {Diode side} 100 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -200 0 1 {name=MPDIODE[3:0] w=40e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=p6 lab=VDDH}
C {lab_pin.sym} 300 -200 0 0 {name=p7 lab=VDDH}
T {400 uA, 100 uA per unit: its pole stays under 2 ns} 20 -180 0 0 0.25 0.25 {}
N 300 -170 300 -80 {lab=PX}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -50 0 1 {name=MPCASIN w=40e-6 l=0.5e-6 ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -50 0 0 {name=p8 lab=VDDH}
N 300 -20 300 100 {lab=PG}
N 300 100 300 370 {lab=PG}
N 200 100 300 100 {lab=PG}
N 200 -280 200 100 {lab=PG}
N 200 -280 600 -280 {lab=PG}
N 600 -280 600 -200 {lab=PG}
N 340 -200 600 -200 {lab=PG}
N 600 -200 860 -200 {lab=PG}

C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 0 {name=MPOUT[39:0] w=40e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=p9 lab=VDDH}
C {lab_pin.sym} 900 -200 0 1 {name=p10 lab=VDDH}
T {40 units, 4 mA into the replica} 960 -220 0 0 0.25 0.25 {}
N 900 -170 900 -80 {lab=PY}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -50 0 0 {name=MPCASOUT w=40e-6 l=0.5e-6 ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -50 0 1 {name=p11 lab=VDDH}
T {Output cascode: more than 0.6 V across it with VB at 1.34 V} 960 -70 0 0 0.25 0.25 {}

N 340 -50 460 -50 {lab=VCP}
N 460 -50 860 -50 {lab=VCP}
N 460 -50 460 180 {lab=VCP}
N 460 180 460 210 {lab=VCP}
N 460 180 700 180 {lab=VCP}
C {sg13g2_pr/rhigh.sym} 460 240 0 0 {name=RCP1 w=0.5e-6 l=24e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 270 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 30 0 0 {name=MPBIAS w=8e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 1 {name=p13 lab=VDDH}
C {lab_pin.sym} 700 30 0 1 {name=p14 lab=VDDH}
N 660 30 660 80 {lab=PB}
N 660 80 700 80 {lab=PB}
N 700 60 700 80 {lab=PB}
N 700 80 700 100 {lab=PB}
C {sg13g2_pr/rhigh.sym} 700 130 0 0 {name=RCP2 w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 160 700 180 {lab=VCP}
T {VCP: a VSG at the mirror's density plus about 0.5 V below VDDH} 480 200 0 0 0.25 0.25 {}

C {sg13g2_pr/rhigh.sym} 780 200 0 0 {name=RCN1 w=0.5e-6 l=24e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 1 {name=p15 lab=VDDH}
N 780 230 780 300 {lab=VCN}
N 780 300 780 400 {lab=VCN}
N 720 300 780 300 {lab=VCN}
C {sg13g2_pr/rhigh.sym} 690 300 1 0 {name=RCN2 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 640 300 660 300 {lab=NB}
N 600 300 640 300 {lab=NB}
N 600 300 600 330 {lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 330 0 0 {name=MNBIAS w=16e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 360 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 640 330 0 1 {name=p17 lab=VSS}
T {VCN: a VGS at the turn-around's density plus about 0.45 V} 500 270 0 1 0.25 0.25 {}
N 340 400 780 400 {lab=VCN}
N 780 400 860 400 {lab=VCN}

C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 1 {name=MNCASOUT w=40e-6 l=0.5e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 400 0 0 {name=p18 lab=VSS}
N 300 430 300 520 {lab=NY}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 550 0 1 {name=MNMIRROR[7:0] w=40e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 580 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 300 550 0 0 {name=p20 lab=VSS}
T {Gain 4} 160 490 0 0 0.25 0.25 {}
N 340 550 600 550 {lab=IDAC}
N 600 550 860 550 {lab=IDAC}

C {sg13g2_pr/sg13_hv_nmos.sym} 880 400 0 0 {name=MNCASIN w=40e-6 l=0.5e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 400 0 1 {name=p21 lab=VSS}
N 900 430 900 520 {lab=NX}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 550 0 0 {name=MNDIODE[1:0] w=40e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 580 0 1 {name=p22 lab=VSS}
C {lab_pin.sym} 900 550 0 1 {name=p23 lab=VSS}
T {Turn-around: 80u/0.5u takes the DAC current near 0.63 to 0.85 V, so each DAC source keeps 100 mV above saturation} 1000 470 0 0 0.25 0.25 {}
N 900 300 900 370 {lab=IDAC}
N 900 300 960 300 {lab=IDAC}
N 960 300 1060 300 {lab=IDAC}
N 960 300 960 640 {lab=IDAC}
N 600 640 960 640 {lab=IDAC}
N 600 550 600 640 {lab=IDAC}

N 900 -20 1080 -20 {lab=VB}
N 1080 -20 1200 -20 {lab=VB}
N 1200 -20 1360 -20 {lab=VB}
N 1360 -20 1520 -20 {lab=VB}
N 1520 -20 1680 -20 {lab=VB}
N 1680 -20 1840 -20 {lab=VB}
N 1840 -20 1960 -20 {lab=VB}
N 1960 -20 2080 -20 {lab=VB}
N 2080 -20 2200 -20 {lab=VB}

N 1080 -20 1080 0 {lab=VB}
C {sg13g2_pr/rppd.sym} 1080 30 0 0 {name=RBASE1 w=4e-6 l=1.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1080 90 0 0 {name=RBASE2 w=4e-6 l=1.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 120 0 0 {name=pb0 lab=BREP}
T {Two units of the stage's base feed in series: half the base current, the same drop} 900 150 0 0 0.25 0.25 {}
T {Four Nx=1 instances at 1 mA, half the stage's eight} 1140 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1180 100 0 0 {name=QREP1 model=npn13G2 spiceprefix=X Nx=1}
N 1200 30 1200 70 {lab=VB}
N 1200 -20 1200 30 {lab=VB}
C {lab_pin.sym} 1160 100 0 0 {name=pb1200 lab=BREP}
C {lab_pin.sym} 1200 100 0 1 {name=p24 lab=VSS}
N 1200 130 1200 180 {lab=REM}
C {sg13g2_pr/npn13G2.sym} 1340 100 0 0 {name=QREP2 model=npn13G2 spiceprefix=X Nx=1}
N 1360 30 1360 70 {lab=VB}
N 1360 -20 1360 30 {lab=VB}
C {lab_pin.sym} 1320 100 0 0 {name=pb1360 lab=BREP}
C {lab_pin.sym} 1360 100 0 1 {name=p25 lab=VSS}
N 1360 130 1360 180 {lab=REM}
C {sg13g2_pr/npn13G2.sym} 1500 100 0 0 {name=QREP3 model=npn13G2 spiceprefix=X Nx=1}
N 1520 30 1520 70 {lab=VB}
N 1520 -20 1520 30 {lab=VB}
C {lab_pin.sym} 1480 100 0 0 {name=pb1520 lab=BREP}
C {lab_pin.sym} 1520 100 0 1 {name=p26 lab=VSS}
N 1520 130 1520 180 {lab=REM}
C {sg13g2_pr/npn13G2.sym} 1660 100 0 0 {name=QREP4 model=npn13G2 spiceprefix=X Nx=1}
N 1680 30 1680 70 {lab=VB}
N 1680 -20 1680 30 {lab=VB}
C {lab_pin.sym} 1640 100 0 0 {name=pb1680 lab=BREP}
C {lab_pin.sym} 1680 100 0 1 {name=p27 lab=VSS}
N 1680 130 1680 180 {lab=REM}

N 1200 180 1360 180 {lab=REM}
N 1360 180 1520 180 {lab=REM}
N 1520 180 1600 180 {lab=REM}
N 1600 180 1680 180 {lab=REM}
N 1600 180 1600 210 {lab=REM}
C {sg13g2_pr/rsil.sym} 1600 240 0 0 {name=REMIT w=30e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {0.42 ohm, mostly contacts, for the stages' emitter and tail metal. rsil rises 3.1e-3/K, as the metal does} 1620 200 0 0 0.25 0.25 {}
N 1600 270 1600 310 {lab=RTAIL}
N 1600 290 1760 290 {lab=RTAIL}
C {sg13g2_pr/rppd.sym} 1600 340 0 0 {name=RREP[7:0] w=2e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=p28 lab=VSS}
T {Eight units in parallel, twice the pair's tail: 300 mV at 4 mA} 1440 400 0 0 0.25 0.25 {}

N 1840 -20 1840 10 {lab=VB}
C {sg13g2_pr/rppd.sym} 1840 40 0 0 {name=RHOLD w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 70 0 0 {name=p29 lab=VSS}
T {About 10 kohm. Holds the stage bases low with no bias, so no device sees an open base. Its 3 % of the replica current is inside the trim} 1800 100 0 0 0.25 0.25 {}
N 1960 -20 1960 -10 {lab=VB}
C {sg13g2_pr/cap_cmim.sym} 1960 20 0 0 {name=CVB1 model=cap_cmim w=31.57e-6 l=31.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 50 0 0 {name=p30 lab=VSS}
N 2080 -20 2080 -10 {lab=VB}
C {sg13g2_pr/cap_cmim.sym} 2080 20 0 0 {name=CVB2 model=cap_cmim w=31.57e-6 l=31.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 50 0 0 {name=p31 lab=VSS}
T {Base node decoupling, 3 pF in two plates} 1940 -70 0 0 0.25 0.25 {}
C {ipin.sym} 160 -600 0 0 {name=p40 lab=STBY}
C {ipin.sym} 160 -560 0 0 {name=p41 lab=SHB}

T {Standby} 1300 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=MNHOLD w=0.5e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the turn-around's gates low once the DAC is off} 1340 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 450 0 1 {name=p42 lab=IDAC}
C {lab_pin.sym} 1280 480 0 0 {name=p43 lab=STBY}
C {lab_pin.sym} 1320 480 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 1320 510 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 200 100 0 0 {name=p46 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 640 0 0 {name=MPHOLD w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pulls the output mirror's gates to VDDH in standby} 1340 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 610 0 1 {name=p47 lab=VDDH}
C {lab_pin.sym} 1320 640 0 1 {name=p48 lab=VDDH}
C {lab_pin.sym} 1280 640 0 0 {name=p49 lab=SHB}
C {lab_pin.sym} 1320 670 0 1 {name=p50 lab=PG}
