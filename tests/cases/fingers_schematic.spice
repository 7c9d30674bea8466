* the schematic of the fingers case: one device on IN, and OUT held by two units on VSS
.subckt pair OUT IN VDD VSS
XMAIN OUT IN VDD VDD sg13_lv_pmos w=6u l=4u ng=3 m=1
XHOLD[1] VDD VSS OUT VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XHOLD[0] OUT VSS VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XR OUT VSS VSS rppd w=2e-6 l=4.4e-6 m=1 b=0
.ends
