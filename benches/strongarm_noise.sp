* StrongARM input-referred noise at 0.30 V behind the mux, an estimate from .noise over the integration phase
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* both inputs at 0.30 V, one CLK pulse at 2 ns for the transient (held high for .noise)
vin1 in1src 0 dc 0.3 ac 1
vref vrefsrc 0 0.3
vclk clksrc 0 pulse(0 {vdd} 2n 1n 1n 10n 40n)

* source impedances: replica tail, rppd reference string, logic drivers
rin1 in1src in1 76
vin2 in2src 0 0.25
rin2 in2src in2 76
rref vrefsrc vref 3k
vsel selsrc 0 0
rsel selsrc sel 1k
vselb selbsrc 0 {vdd}
rselb selbsrc selb 1k
rclk clksrc clk 300

* mux set to stage 1, comparator, logic load
xmux in1 in2 vref sel selb vdd vss inp inn cmp_mux
xdut vdd vss clk inp inn q qb strongarm
xloadq qload q vdd vss sg13g2_inv_1
xloadqb qbload qb vdd vss sg13g2_inv_1

* Integration-phase holds, open in the transient. They are VCCS conductances, so they add no noise
* of their own, and 100 mS keeps the node poles far above the integration bandwidth.
vhold hold 0 {vdd/2}
gholdn xdut.xn hold xdut.xn hold 0
gholdp xdut.xp hold xdut.xp hold 0
goutn xdut.outn 0 xdut.outn 0 0
goutp xdut.outp 0 xdut.outp 0 0

* simulation temperature for kT
btemp celsius 0 v=temper

.control
set num_threads=1

* integration time: tail switch on until XN/XP pass half the supply, where the latch PMOS conducts
tran 2p 4n
let vhalf = v(vdd)[0] / 2
let xcm = (v(xdut.xn) + v(xdut.xp)) / 2
meas tran t_int trig v(xdut.clkb) val=$&vhalf fall=1 targ xcm val=$&vhalf rise=1
set t_int = $&t_int

* end of integration: CLK high, XN/XP held at VDD/2, OUTN/OUTP at ground
alter vclk dc = $&vhalf * 2
set ghold = 0.1
alter gholdn gain = $ghold
alter gholdp gain = $ghold
alter goutn gain = $ghold
alter goutp gain = $ghold
op
let hold_xn_v = v(xdut.xn)
let hold_tail_v = v(xdut.tail)
let kt = 1.380649e-23 * (v(celsius) + 273.15)
set hold_xn_v = $&hold_xn_v
set hold_tail_v = $&hold_tail_v
set kt = $&kt

* differential current into XN/XP, seen across the holds
noise v(xdut.xn, xdut.xp) vin1 dec 50 1 1e11 1
setplot noise1
let f = frequency
let points = length(f)
let gain_dc = onoise_spectrum[0] / inoise_spectrum[0]
let gm = gain_dc * $ghold

* An integrate-and-dump over t_int weights the spectrum by sinc^2(f t_int), whose noise bandwidth
* is 1/(2 t_int). Every part is referred through the DC gain because the trim compares DC levels.
let x = pi * f * $t_int
let weight = (sin(x) / x)^2 / gain_dc^2

* Below 1 MHz, about one search of 23 cycles, flicker noise holds still over the search and acts
* as offset, so it is summed apart. The comparator and mux are drawn, and their extracted devices
* carry no schematic names, so only the bench's own sources are split out.
let fast = f ge 1e6
let rms = onoise_spectrum^2 * fast
let source = (onoise_rin1^2 + onoise_rref^2) * fast
let slow = onoise_spectrum^2 * (1 - fast)

* weighted trapezoids on the log grid
let step = f[1, points - 1] - f[0, points - 2]
foreach part rms source slow
  let density = $part * weight
  let variance = mean((density[1, points - 1] + density[0, points - 2]) * step) * (points - 1) / 2
  let microvolts = sqrt(variance) * 1e6
  echo "noise_{$part}_uv = $&microvolts"
end

* the window alone must integrate to 1/(2 t_int)
let density = (sin(x) / x)^2 * fast
let variance = mean((density[1, points - 1] + density[0, points - 2]) * step) * (points - 1) / 2
let window_ratio = variance * 2 * $t_int
echo "window_ratio = $&window_ratio"

* hand figure: the pair with gamma 2/3
let hand_pair_uv = sqrt(4 * $kt * (2 / 3) / (gm * $t_int)) * 1e6
echo "hand_pair_uv = $&hand_pair_uv"

let t_int_ps = $t_int * 1e12
let gm_pair_us = gm * 1e6
echo "t_int_ps = $&t_int_ps"
echo "gm_pair_us = $&gm_pair_us"
echo "hold_xn_v = $hold_xn_v"
echo "hold_tail_v = $hold_tail_v"
.endc

.end
