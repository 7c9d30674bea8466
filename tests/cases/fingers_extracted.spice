* three fingers of one device, one with drain and source the other way round and a wider drain
* end, two more on another gate, one on a gate that the schematic lacks, and a resistor
.subckt pair OUT IN VDD VSS
X0 OUT IN VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X1 VDD IN OUT VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X2 OUT IN VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X3 OUT VSS VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X5 VDD VSS OUT VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X6 VDD VDD VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X7 VDD VDD VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X4 OUT VSS VSS rppd l=4.4u w=2u
C0 OUT VSS 1.5f
.ends pair
