v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -260 0 0 {name=p2 lab=VREF}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
T {Bias distribution and comparator reference} -400 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDIODE w=2u l=4u ng=1 m=125 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=p6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -30 0 0 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=p8 sig_type=std_logic lab=VDD}
T {125 units of 2u/4u, the same unit as the DACs. 0.8 uA per unit, Vsg near 0.53 V} 110 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MCOPY w=2u l=4u ng=1 m=125 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=p9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 480 0 0 0 {name=p10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 520 -30 0 0 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=p12 sig_type=std_logic lab=VDD}
T {1:1 copy of IREF. It sits at Vsd 0.9 V against 0.53 V on the diode, which puts VREF slightly high} 610 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RREF1 w=2e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=p13 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 500 230 0 0 {name=p14 sig_type=std_logic lab=S1}
T {Same rppd unit as the replica tail (8 in parallel there), so VREF tracks it at 40:1} 610 160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=RREF2 w=2e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=p15 sig_type=std_logic lab=S1}
C {lab_pin.sym} 500 330 0 0 {name=p16 sig_type=std_logic lab=S2}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RREF3 w=2e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=p17 sig_type=std_logic lab=S2}
C {lab_pin.sym} 500 430 0 0 {name=p18 sig_type=std_logic lab=S3}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=RREF4 w=2e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 0 {name=p19 sig_type=std_logic lab=S3}
C {lab_pin.sym} 500 530 0 0 {name=p20 sig_type=std_logic lab=S4}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=RREF5 w=2e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=p21 sig_type=std_logic lab=S4}
C {lab_pin.sym} 500 630 0 0 {name=p22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CWIRE model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=p23 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 900 230 0 0 {name=p24 sig_type=std_logic lab=VSS}
T {Wire load of the VREF route to the mux, minimum MIM (about 2 fF)} 1010 160 0 0 0.25 0.25 {}
