* StrongARM comparator behind the input mux: decisions at +/-2.4 mV around 0.30, 0.33 and 0.27 V
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* one decision per 200 ns slot: inputs change at the slot start, CLK is high from 100 to 125 ns,
* Q is read at 150 ns, one 20 MHz cycle after the strobe
* slot 0 presets the latch with -20 mV, then +/-2.4 mV at 0.30, 0.33 and 0.27 V
vin1 in1src 0 pwl(0 0.290 200n 0.290 201n 0.3012 400n 0.3012 401n 0.2988 600n 0.2988 601n 0.3312
+ 800n 0.3312 801n 0.3288 1000n 0.3288 1001n 0.2712 1200n 0.2712 1201n 0.2688)
vref vrefsrc 0 pwl(0 0.310 200n 0.310 201n 0.2988 400n 0.2988 401n 0.3012 600n 0.3012 601n 0.3288
+ 800n 0.3288 801n 0.3312 1000n 0.3312 1001n 0.2688 1200n 0.2688 1201n 0.2712)
vclk clksrc 0 pulse(0 {vdd} 100n 1n 1n 24n 200n)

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

.tran 0.1n 1400n

.control
set num_threads=1
run

meas tran vdd_read find v(vdd) at=150n
meas tran q_preset find v(q) at=150n
meas tran q_pos find v(q) at=350n
meas tran q_neg find v(q) at=550n
meas tran q_pos_hi find v(q) at=750n
meas tran q_neg_hi find v(q) at=950n
meas tran q_pos_lo find v(q) at=1150n
meas tran q_neg_lo find v(q) at=1350n

let q_preset_frac = q_preset / vdd_read
let q_pos_frac = q_pos / vdd_read
let q_neg_frac = q_neg / vdd_read
let q_pos_frac_cm_high = q_pos_hi / vdd_read
let q_neg_frac_cm_high = q_neg_hi / vdd_read
let q_pos_frac_cm_low = q_pos_lo / vdd_read
let q_neg_frac_cm_low = q_neg_lo / vdd_read
print q_preset_frac
print q_pos_frac q_neg_frac
print q_pos_frac_cm_high q_neg_frac_cm_high
print q_pos_frac_cm_low q_neg_frac_cm_low

* decision time of the first +2.4 mV strobe, CLK at half supply to Q at half supply
let vhalf = vdd_read / 2
* a comparator that never decides keeps 1 us here, so its q figures still print and fail
let t_decide = 1e-6
meas tran t_decide trig v(clk) val=$&vhalf td=290n rise=1 targ v(q) val=$&vhalf td=290n rise=1
let t_decide_ns = t_decide * 1e9
print t_decide_ns
.endc

.end
