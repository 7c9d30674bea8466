* idac5 with iref_dist: output current at codes 0, 16, 31 and 16 with the half step
.options method=gear reltol=1e-4

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 100u

* bias block, VREF loaded by the comparator mux
xbias iref vref vdd vss iref_dist
vin1 in1src 0 0.3
rin1 in1src in1 76
vin2 in2src 0 0.3
rin2 in2src in2 76
vsel selsrc 0 0
rsel selsrc sel 1k
vselb selbsrc 0 {vdd}
rselb selbsrc selb 1k
xmux in1 in2 vref sel selb vdd vss muxp muxn cmp_mux

* code drivers: logic bits through the standard-cell inverters of the top level
* code 0 until 1 us, 16 until 2 us, 31 until 3 us, then 16 with the half step
vb0 b0src 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
vb1 b1src 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
vb2 b2src 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
vb3 b3src 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
vb4 b4src 0 pwl(0 0 1u 0 1.001u {vdd})
vhalf halfsrc 0 pwl(0 0 3u 0 3.001u {vdd})
rb0 b0src b0 300
rb1 b1src b1 300
rb2 b2src b2 300
rb3 b3src b3 300
rb4 b4src b4 300
rhalf halfsrc half 300
xinvb0 b0n b0 vdd vss sg13g2_inv_1
xinvb1 b1n b1 vdd vss sg13g2_inv_1
xinvb2 b2n b2 vdd vss sg13g2_inv_1
xinvb3 b3n b3 vdd vss sg13g2_inv_1
xinvb4 b4n b4 vdd vss sg13g2_inv_1
xinvhalf halfn half vdd vss sg13g2_inv_1

* DAC under test, OUT held at 0.6 V
xdac vdd vss iref b0n b1n b2n b3n b4n halfn out idac5
rout out outsrc 10
vout outsrc 0 0.6

* second DAC on the same PBIAS at mid code
xdac2 vdd vss iref vss vss vss vss vdd vdd out2 idac5
rout2 out2 out2src 10
vout2 out2src 0 0.6

.tran 0.2n 4u

.control
set num_threads=1
run

meas tran idac_code0 avg i(vout) from=0.8u to=1u
meas tran idac_code16 avg i(vout) from=1.8u to=2u
meas tran idac_code31 avg i(vout) from=2.8u to=3u
meas tran idac_half avg i(vout) from=3.8u to=4u
meas tran vref_avg avg v(vref) from=0.8u to=1u
let idac_code0_ua = idac_code0 * 1e6
let idac_code16_ua = idac_code16 * 1e6
let idac_code31_ua = idac_code31 * 1e6
let idac_half_ua = idac_half * 1e6
let vref_mv = vref_avg * 1e3
print idac_code0_ua idac_code16_ua idac_code31_ua idac_half_ua vref_mv

* step from code 16 to 31: error left 50 ns after the bit edges, in percent of the step
meas tran idac_at_50ns find i(vout) at=2.051u
let idac_settle50_pct = 100 * (idac_at_50ns - idac_code31) / (idac_code31 - idac_code16)
print idac_settle50_pct
.endc

.end
