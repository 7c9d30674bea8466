Fogwend calibration controller through d_cosim, smoke test

* Controller
* The test replaces $ROOT with the repository path in its own copy.
.model fogcal d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/fogwend_cal_cosim.vvp"]
acal [cmp en clk] [ready half sel c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0] fogcal

* Clock and enable
* EN rises mid-cycle, 15 ns before the clock edge at 225 ns.
vclk clk_a 0 pulse(0 1.2 25n 1n 1n 24n 50n)
ven en_a 0 pulse(0 1.2 210n 1n 1n 10u 20u)
ain [clk_a en_a] [clk en] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p

* Codes back to analog
aout [ready sel c1_4 c1_3 c1_2 c1_1 c1_0 c2_4 c2_3 c2_2 c2_1 c2_0]
+ [ready_a sel_a b1_4 b1_3 b1_2 b1_1 b1_0 b2_4 b2_3 b2_2 b2_1 b2_0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bcode1 code1 0 v = 16*v(b1_4) + 8*v(b1_3) + 4*v(b1_2) + 2*v(b1_1) + v(b1_0)
bcode2 code2 0 v = 16*v(b2_4) + 8*v(b2_3) + 4*v(b2_2) + 2*v(b2_1) + v(b2_0)
bcode code 0 v = (1 - v(sel_a))*v(code1) + v(sel_a)*v(code2)

* Comparator
* Thresholds of 9.5 and 20.5 should give code1 = 9 and code2 = 20.
bthreshold threshold 0 v = 9.5 + 11*v(sel_a)
acmp [%vd(code threshold)] [cmp] compare
.model compare adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p

.control
set num_threads=1
tran 0.5n 1.6u
meas tran t_en when v(en_a)=0.6 rise=1
meas tran t_ready when v(ready_a)=0.5 rise=1
meas tran code_idle find v(code) at=150n
meas tran code1_end find v(code1) at=1.55u
meas tran code2_end find v(code2) at=1.55u

* EN is placed mid-cycle, so the whole periods from EN to ready count
* the clock edges before the one that raised ready.
let ready_cycles = floor((t_ready - t_en)/50n) + 1
let idle_code = floor(code_idle + 0.5)
let code1_final = floor(code1_end + 0.5)
let code2_final = floor(code2_end + 0.5)
echo "ready_cycles = $&ready_cycles"
echo "idle_code = $&idle_code"
echo "code1 = $&code1_final"
echo "code2 = $&code2_final"
.endc

.end
