* Amplifier between its supplies, with IREF and the DAC inputs as the rf and cmstab benches drive them
.include $ROOT/spice/fogwend_lna.spice

* supplies and reference current drawn out of the pin
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
iref iref 0 100u
xref iref vref vdd vss iref_dist

* DAC inputs, active low, start at code 16 with the half units off
* The benches set the code with alter on these sources.
vd1n0 d1n0 0 {vdd}
vd1n1 d1n1 0 {vdd}
vd1n2 d1n2 0 {vdd}
vd1n3 d1n3 0 {vdd}
vd1n4 d1n4 0 0
vh1n h1n 0 {vdd}
vd2n0 d2n0 0 {vdd}
vd2n1 d2n1 0 {vdd}
vd2n2 d2n2 0 {vdd}
vd2n3 d2n3 0 {vdd}
vd2n4 d2n4 0 0
vh2n h2n 0 {vdd}

* standby off, STBYB on the VDD source
vstby stby 0 0

xlna rfin rfoutp rfoutn vdd vddh vss iref d1n0 d1n1 d1n2 d1n3 d1n4 h1n
+ d2n0 d2n1 d2n2 d2n3 d2n4 h2n rt1 rt2 stby vdd fogwend_lna
