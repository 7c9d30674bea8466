Fogwend calibration controller through d_cosim, smoke test

* Controller
* The test replaces $ROOT with the repository path in its own copy.
.model fogcal d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/fogwend_cal_cosim.vvp"]
acal [stby cmp en clk] [fault ready half sel c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0] fogcal

* Clock, enable and standby
* Rising clock edges at 25 ns + k 50 ns. EN rises mid-cycle, 15 ns before the edge at 225 ns, for
* the first search, falls at 2.0 us and rises again at 2.21 us, 15 ns before the edge at 2.225 us,
* for the second. STBY is high from 1.61 us to 1.72 us, after the first search's ready, and from
* 2.41 us to 2.51 us in the second search: it rises after that search's edge 4 and falls after
* its edge 6, so the search starts again at edge 9 and ready rises at edge 31 instead of 24.
vclk clk_a 0 pulse(0 1.2 25n 1n 1n 24n 50n)
ven en_a 0 pwl(0 0 210n 0 211n 1.2 2u 1.2 2.001u 0 2.21u 0 2.211u 1.2)
vstby stby_a 0 pwl(0 0 1.61u 0 1.611u 1.2 1.72u 1.2 1.721u 0 2.41u 0 2.411u 1.2 2.51u 1.2 2.511u 0)
ain [clk_a en_a stby_a] [clk en stby] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p

* Codes back to analog
aout [fault ready sel c1_4 c1_3 c1_2 c1_1 c1_0 c2_4 c2_3 c2_2 c2_1 c2_0]
+ [fault_a ready_a sel_a b1_4 b1_3 b1_2 b1_1 b1_0 b2_4 b2_3 b2_2 b2_1 b2_0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bcode1 code1 0 v = 16*v(b1_4) + 8*v(b1_3) + 4*v(b1_2) + 2*v(b1_1) + v(b1_0)
bcode2 code2 0 v = 16*v(b2_4) + 8*v(b2_3) + 4*v(b2_2) + 2*v(b2_1) + v(b2_0)
bcode code 0 v = (1 - v(sel_a))*v(code1) + v(sel_a)*v(code2)

* Comparator
* Thresholds of 9.5 and 20.5 should give code1 = 9 and code2 = 20 in the first search. In the
* second, from 2 us, stage 2's threshold is 32.5, beyond the range, so code2 = 31 and FAULT rises.
bthreshold threshold 0 v = 9.5 + 11*v(sel_a) + 12*v(sel_a)*u(time - 2u)
acmp [%vd(code threshold)] [cmp] compare
.model compare adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p

.control
set num_threads=1
tran 0.5n 4u
meas tran t_en when v(en_a)=0.6 rise=1
meas tran t_ready when v(ready_a)=0.5 rise=1
meas tran code_idle find v(code) at=150n
meas tran code1_end find v(code1) at=1.55u
meas tran code2_end find v(code2) at=1.55u
meas tran fault_end find v(fault_a) at=1.55u
meas tran code1_stby find v(code1) at=1.9u
meas tran code2_stby find v(code2) at=1.9u
meas tran ready_stby find v(ready_a) at=1.9u
meas tran t_en2 when v(en_a)=0.6 rise=2
meas tran t_ready2 when v(ready_a)=0.5 rise=2
meas tran code1_end2 find v(code1) at=3.9u
meas tran code2_end2 find v(code2) at=3.9u
meas tran fault_end2 find v(fault_a) at=3.9u

* EN is placed mid-cycle, so the whole periods from EN to ready count
* the clock edges before the one that raised ready.
let ready_cycles = floor((t_ready - t_en)/50n) + 1
let idle_code = floor(code_idle + 0.5)
let code1_final = floor(code1_end + 0.5)
let code2_final = floor(code2_end + 0.5)
let fault_final = floor(fault_end + 0.5)
let code1_after_stby = floor(code1_stby + 0.5)
let code2_after_stby = floor(code2_stby + 0.5)
let ready_after_stby = floor(ready_stby + 0.5)
let ready_cycles_stby = floor((t_ready2 - t_en2)/50n) + 1
let code1_final_stby = floor(code1_end2 + 0.5)
let code2_final_stby = floor(code2_end2 + 0.5)
let fault_final_stby = floor(fault_end2 + 0.5)
echo "ready_cycles = $&ready_cycles"
echo "idle_code = $&idle_code"
echo "code1 = $&code1_final"
echo "code2 = $&code2_final"
echo "fault = $&fault_final"
echo "code1_after_stby = $&code1_after_stby"
echo "code2_after_stby = $&code2_after_stby"
echo "ready_after_stby = $&ready_after_stby"
echo "ready_cycles_stby = $&ready_cycles_stby"
echo "code1_stby = $&code1_final_stby"
echo "code2_stby = $&code2_final_stby"
echo "fault_stby = $&fault_final_stby"
.endc

.end
