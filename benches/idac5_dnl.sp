* idac5 on its replica: step size over all 32 codes, half unit off
.options reltol=1e-5

* supplies, and IREF drawn out of its pin as on the chip bench
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
iref iref 0 100u
xref iref vref vdd vss iref_dist

* The code is a swept voltage and each active-low bit input is decoded from it, so one DC sweep
* covers every code.
vcode code 0 0
bb0 b0n 0 v = v(vdd) * (1 - (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25)))
bb1 b1n 0 v = v(vdd) * (1 - (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125)))
bb2 b2n 0 v = v(vdd) * (1 - (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625)))
bb3 b3n 0 v = v(vdd) * (1 - (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125)))
bb4 b4n 0 v = v(vdd) * (1 - floor(v(code) / 16 + 0.03125))

* DAC under test into the replica's turn-around, which sets OUT as on the chip. STBY at VSS,
* STBYB at VDD, HALFN at VDD.
xdac vdd vss iref b0n b1n b2n b3n b4n vdd out vss vdd idac5
vsense out idac 0
xrep vddh vss idac vb rt vss vddh bias_replica
xcas vddh vss vcas vb vss vss cascode_bias

.control
set num_threads=1
dc vcode 0 31 1
let idac = i(vsense)
let steps = idac[1,31] - idac[0,30]
let mean_step = (idac[31] - idac[0]) / 31
let lsb_ua = mean_step * 1e6
let dnl_lsb = vecmax(abs(steps / mean_step - 1))
let out_v = vecmax(v(out))
print lsb_ua dnl_lsb out_v
.endc

.end
