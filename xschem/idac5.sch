v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five-bit PMOS current DAC with a half-LSB trim} -120 -320 0 0 0.4 0.4 {}
T {Every source finger is the IREF diode's 2u/4u unit at 0.8 uA (half an LSB). Each bank is its own device, and none has more than 16 fingers. The kit draws the width and length errors once per device, and a 32u device of 16 fingers has the same spread as 16 separate units. m= copies would share one threshold draw.} -120 -270 0 0 0.25 0.25 {}
T {Switches are m= of one 0.5u/0.13u device per unit. A switch in triode passes its unit's current whatever its own spread, so one draw serves.} -120 -240 0 0 0.25 0.25 {}
C {iopin.sym} -120 -160 0 1 {name=p2 lab=VDD}
C {iopin.sym} -120 -120 0 1 {name=p3 lab=VSS}
C {ipin.sym} -120 -80 0 0 {name=p1 lab=PBIAS}
C {ipin.sym} 1580 150 0 0 {name=p34 lab=B0N}
C {ipin.sym} 1260 150 0 0 {name=p28 lab=B1N}
C {ipin.sym} 940 150 0 0 {name=p22 lab=B2N}
C {ipin.sym} 620 150 0 0 {name=p16 lab=B3N}
C {ipin.sym} 300 150 0 0 {name=p10 lab=B4N}
C {ipin.sym} 1900 150 0 0 {name=p40 lab=HALFN}
C {opin.sym} 2480 260 0 0 {name=p44 lab=OUT}
N -120 -80 -20 -80 {lab=PBIAS}
N -20 -80 300 -80 {lab=PBIAS}
N 300 -80 620 -80 {lab=PBIAS}
N 620 -80 940 -80 {lab=PBIAS}
N 940 -80 1260 -80 {lab=PBIAS}
N 1260 -80 1580 -80 {lab=PBIAS}
N 1580 -80 1900 -80 {lab=PBIAS}

T {96 units in six devices, a 48-LSB floor: code 16 with the half unit gives 8 mA at typ, after the 3 % that RHOLD takes} -100 -40 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSRCFIX[5:0] w=32u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 0 -20 -80 {lab=PBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=p4 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=p5 lab=VDD}
N 20 30 20 120 {lab=NFIX}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MSWFIX w=0.5u l=0.13u ng=1 m=96 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=p6 lab=STBY}
C {lab_pin.sym} 20 150 0 1 {name=p7 lab=VDD}
T {On except in standby, so the floor sees the same switch drop as the bits} -100 190 0 1 0.25 0.25 {}
N 20 180 20 260 {lab=OUT}

C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MSRCB4[1:0] w=32u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 0 300 -80 {lab=PBIAS}
C {lab_pin.sym} 340 -30 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=p9 lab=VDD}
N 340 30 340 80 {lab=NB4}
N 340 80 340 120 {lab=NB4}
N 340 80 400 80 {lab=NB4}
N 400 80 400 120 {lab=NB4}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 150 0 0 {name=MSWB4 w=0.5u l=0.13u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 150 0 1 {name=p11 lab=VDD}
N 340 180 340 260 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 150 0 1 {name=MDUMPB4 w=0.5u l=0.13u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 150 0 0 {name=p12 lab=VDD}
N 400 180 400 300 {lab=DUMP}
N 440 150 480 150 {lab=B4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 150 0 1 {name=XINVB4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 150 0 1 {name=p13 lab=B4N}

C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MSRCB3 w=32u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 0 620 -80 {lab=PBIAS}
C {lab_pin.sym} 660 -30 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=p15 lab=VDD}
N 660 30 660 80 {lab=NB3}
N 660 80 660 120 {lab=NB3}
N 660 80 720 80 {lab=NB3}
N 720 80 720 120 {lab=NB3}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 150 0 0 {name=MSWB3 w=0.5u l=0.13u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=p17 lab=VDD}
N 660 180 660 260 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 150 0 1 {name=MDUMPB3 w=0.5u l=0.13u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 0 {name=p18 lab=VDD}
N 720 180 720 300 {lab=DUMP}
N 760 150 800 150 {lab=B3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 150 0 1 {name=XINVB3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 880 150 0 1 {name=p19 lab=B3N}

C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MSRCB2 w=16u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 0 940 -80 {lab=PBIAS}
C {lab_pin.sym} 980 -30 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=p21 lab=VDD}
N 980 30 980 80 {lab=NB2}
N 980 80 980 120 {lab=NB2}
N 980 80 1040 80 {lab=NB2}
N 1040 80 1040 120 {lab=NB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 150 0 0 {name=MSWB2 w=0.5u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=p23 lab=VDD}
N 980 180 980 260 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 150 0 1 {name=MDUMPB2 w=0.5u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 150 0 0 {name=p24 lab=VDD}
N 1040 180 1040 300 {lab=DUMP}
N 1080 150 1120 150 {lab=B2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1160 150 0 1 {name=XINVB2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1200 150 0 1 {name=p25 lab=B2N}

C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MSRCB1 w=8u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1260 0 1260 -80 {lab=PBIAS}
C {lab_pin.sym} 1300 -30 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=p27 lab=VDD}
N 1300 30 1300 80 {lab=NB1}
N 1300 80 1300 120 {lab=NB1}
N 1300 80 1360 80 {lab=NB1}
N 1360 80 1360 120 {lab=NB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 150 0 0 {name=MSWB1 w=0.5u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 150 0 1 {name=p29 lab=VDD}
N 1300 180 1300 260 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 150 0 1 {name=MDUMPB1 w=0.5u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 150 0 0 {name=p30 lab=VDD}
N 1360 180 1360 300 {lab=DUMP}
N 1400 150 1440 150 {lab=B1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1480 150 0 1 {name=XINVB1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 150 0 1 {name=p31 lab=B1N}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MSRCB0 w=4u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 0 1580 -80 {lab=PBIAS}
C {lab_pin.sym} 1620 -30 0 1 {name=p32 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=p33 lab=VDD}
N 1620 30 1620 80 {lab=NB0}
N 1620 80 1620 120 {lab=NB0}
N 1620 80 1680 80 {lab=NB0}
N 1680 80 1680 120 {lab=NB0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=MSWB0 w=0.5u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=p35 lab=VDD}
N 1620 180 1620 260 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 150 0 1 {name=MDUMPB0 w=0.5u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 150 0 0 {name=p36 lab=VDD}
N 1680 180 1680 300 {lab=DUMP}
N 1720 150 1760 150 {lab=B0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 150 0 1 {name=XINVB0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1840 150 0 1 {name=p37 lab=B0N}

T {One unit, half an LSB, switched on with READY} 1900 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MSRCHALF w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 0 1900 -80 {lab=PBIAS}
C {lab_pin.sym} 1940 -30 0 1 {name=p38 lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=p39 lab=VDD}
N 1940 30 1940 80 {lab=NHALF}
N 1940 80 1940 120 {lab=NHALF}
N 1940 80 2000 80 {lab=NHALF}
N 2000 80 2000 120 {lab=NHALF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 150 0 0 {name=MSWHALF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 150 0 1 {name=p41 lab=VDD}
N 1940 180 1940 260 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 150 0 1 {name=MDUMPHALF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 150 0 0 {name=p42 lab=VDD}
N 2000 180 2000 300 {lab=DUMP}
N 2040 150 2080 150 {lab=HALF}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2120 150 0 1 {name=XINVHALF VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2160 150 0 1 {name=p43 lab=HALFN}

N 20 260 340 260 {lab=OUT}
N 340 260 660 260 {lab=OUT}
N 660 260 980 260 {lab=OUT}
N 980 260 1300 260 {lab=OUT}
N 1300 260 1620 260 {lab=OUT}
N 1620 260 1940 260 {lab=OUT}
N 1940 260 2340 260 {lab=OUT}
N 2340 260 2480 260 {lab=OUT}

N 400 300 720 300 {lab=DUMP}
N 720 300 1040 300 {lab=DUMP}
N 1040 300 1360 300 {lab=DUMP}
N 1360 300 1680 300 {lab=DUMP}
N 1680 300 2000 300 {lab=DUMP}
N 2000 300 2220 300 {lab=DUMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 440 0 0 {name=MNDUMP w=20e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 2220 440 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} 2220 410 0 1 {name=p48 lab=DUMP}
C {lab_pin.sym} 2180 440 0 0 {name=p49 lab=DUMP}
C {lab_pin.sym} 2220 300 0 1 {name=p50 lab=DUMP}
T {Idle units are steered into MNDUMP, an hv diode at the turn-around's current density, rather than to VSS. The dump node then sits close to OUT, so a unit's drain hardly moves when it switches and PBIAS is not kicked.} 2000 500 0 0 0.25 0.25 {}

C {capa.sym} 2340 290 0 0 {name=CWIRE m=1 value=2.13f lvs_ignore=open}
C {lab_pin.sym} 2340 320 0 1 {name=p47 lab=VSS}
T {Wire-load estimate of OUT, 2.13 fF} 2360 340 0 0 0.25 0.25 {}
C {ipin.sym} -120 -240 0 0 {name=p53 lab=STBY}
C {ipin.sym} -120 -200 0 0 {name=p54 lab=STBYB}
C {lab_pin.sym} 20 120 0 0 {name=p51 lab=NFIX}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 150 0 0 {name=MDUMPFIX w=0.5u l=0.13u ng=1 m=96 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 120 0 1 {name=p52 lab=NFIX}
C {lab_pin.sym} 100 150 0 0 {name=p55 lab=STBYB}
C {lab_pin.sym} 140 150 0 1 {name=p56 lab=VDD}
C {lab_pin.sym} 140 180 0 1 {name=p57 lab=DUMP}
T {In standby every unit, the floor included, runs into the dump. The sources then keep their
drain voltage and PBIAS gets no kick on wake, which cost 30 % of overshoot when they were cut.} -100 230 0 1 0.25 0.25 {}
