* Fogwend chip: power-up, calibration with the logic in d_cosim, one standby cycle, then an 83.5 GHz tone
.include $ROOT/spice/fogwend.spice
.options method=gear reltol=1e-4

* timing
* CLK rises at 25 ns + k 50 ns. EN rises mid-cycle, 400 ns after the supply and IREF ramps end.
* Ready comes 24 edges after EN. STBY is high for 300 ns from 1.31 us after EN, and the tone
* starts 200 ns after the wake.
.param tramp=100n
.param ten=500n
.param tsb={ten+1310n}
.param twake={tsb+300n}
.param ttone={twake+200n}
* supply-order and IREF runs move these: VDD and IREF ramp starts, IREF level, start of the VCE window
.param tvdd=0
.param tiref=0
.param irefdc=100u
.param tvce={ten-300n}
.param fin=83.5e9
.param tslice={1/(24*fin)}
.param deg15={3.14159265358979/12}
* -40 dBm available from the 50 ohm source
.param atone=6.325m

* supplies
vdd vdd 0 pwl(0 0 {tramp} {vdd}) td={tvdd}
vddh vddh 0 pwl(0 0 {tramp} {vddh})
vss vss 0 0

* reference current sink: 100 uA with 1 Mohm and 1 pF at the pin
iref iref 0 pwl(0 0 {tiref+1p} 0 {tiref+tramp} {irefdc})
rirefsink iref 0 1meg
cirefpin iref 0 1p

* clock and enable through 50 ohm, 200 ps edges
vclk clksrc 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
ren ensrc en 50
vstby stbysrc 0 pwl(0 0 {tsb} 0 {tsb+200p} {vdd} {twake} {vdd} {twake+200p} 0)
rstby stbysrc stby 50

* RF tone: one period in 24 straight pieces, repeated
* Every corner of the PWL is a breakpoint, so the tone window runs at 0.5 ps steps while the
* calibration before it runs at the 1 ns limit.
vtone tone 0 pwl(0 0 {ttone} 0
+ {ttone+1*tslice} {atone*sin(1*deg15)} {ttone+2*tslice} {atone*sin(2*deg15)}
+ {ttone+3*tslice} {atone*sin(3*deg15)} {ttone+4*tslice} {atone*sin(4*deg15)}
+ {ttone+5*tslice} {atone*sin(5*deg15)} {ttone+6*tslice} {atone*sin(6*deg15)}
+ {ttone+7*tslice} {atone*sin(7*deg15)} {ttone+8*tslice} {atone*sin(8*deg15)}
+ {ttone+9*tslice} {atone*sin(9*deg15)} {ttone+10*tslice} {atone*sin(10*deg15)}
+ {ttone+11*tslice} {atone*sin(11*deg15)} {ttone+12*tslice} 0
+ {ttone+13*tslice} {atone*sin(13*deg15)} {ttone+14*tslice} {atone*sin(14*deg15)}
+ {ttone+15*tslice} {atone*sin(15*deg15)} {ttone+16*tslice} {atone*sin(16*deg15)}
+ {ttone+17*tslice} {atone*sin(17*deg15)} {ttone+18*tslice} {atone*sin(18*deg15)}
+ {ttone+19*tslice} {atone*sin(19*deg15)} {ttone+20*tslice} {atone*sin(20*deg15)}
+ {ttone+21*tslice} {atone*sin(21*deg15)} {ttone+22*tslice} {atone*sin(22*deg15)}
+ {ttone+23*tslice} {atone*sin(23*deg15)} {ttone+24*tslice} 0) r={ttone}
rsource tone rfin 50
rload rfoutp rfoutn 100

* pin loads of the test outputs
cready ready 0 50f
cfault fault 0 50f
ccode14 code1_4 0 50f
ccode13 code1_3 0 50f
ccode12 code1_2 0 50f
ccode11 code1_1 0 50f
ccode10 code1_0 0 50f
ccode24 code2_4 0 50f
ccode23 code2_3 0 50f
ccode22 code2_2 0 50f
ccode21 code2_1 0 50f
ccode20 code2_0 0 50f

xchip rfin rfoutp rfoutn vdd vddh vss iref clk en stby ready fault
+ code1_4 code1_3 code1_2 code1_1 code1_0 code2_4 code2_3 code2_2 code2_1 code2_0 fogwend

* stage currents from the coils
* Stage 1 collectors draw through the interstage primary. The cascode's common-emitter pair is its
* emitter coils less the base current through the interstage secondary.
.save v(vdd) v(vddh) i(vdd) i(vddh) v(en) v(stby) v(ready) v(fault) v(tone) v(rfoutp) v(rfoutn)
.save v(code1_4) v(code1_3) v(code1_2) v(code1_1) v(code1_0)
.save v(code2_4) v(code2_3) v(code2_2) v(code2_1) v(code2_0)
.save i(l.xchip.xlna.xinter.lp1) i(l.xchip.xlna.xinter.lp2)
.save i(l.xchip.xlna.xinter.ls1) i(l.xchip.xlna.xinter.ls2)
.save i(l.xchip.xlna.xle2p.l1) i(l.xchip.xlna.xle2n.l1)
.save v(xchip.xlna.c2ps) v(xchip.xlna.c2ns) v(xchip.xlna.xstage2.xp) v(xchip.xlna.xstage2.xn)
.save v(xchip.xlna.e2ps) v(xchip.xlna.e2ns)

.tran 1n {ttone+1.2n} 0 1n
.csparam ten={ten}
.csparam tsb={tsb}
.csparam twake={twake}
.csparam ttone={ttone}
.csparam tvce={tvce}
.csparam fin={fin}

.control
set num_threads=1
run

let vdd_read = v(vdd)[length(v(vdd)) - 1]
let vhalf = vdd_read / 2
let target = 8m
let t_code16 = ten - 100n
let t_enable = ten - 10n
let t_after_wake = ttone - 100n

* enable to ready, in whole clock periods
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let ready_cycles = floor((t_ready - t_en) / 50n) + 1
echo "ready_cycles = $&ready_cycles"

* trimmed codes read from the pins, before standby and at the end
let code1 = 16*(v(code1_4) gt vhalf) + 8*(v(code1_3) gt vhalf) + 4*(v(code1_2) gt vhalf) + 2*(v(code1_1) gt vhalf) + (v(code1_0) gt vhalf)
let code2 = 16*(v(code2_4) gt vhalf) + 8*(v(code2_3) gt vhalf) + 4*(v(code2_2) gt vhalf) + 2*(v(code2_1) gt vhalf) + (v(code2_0) gt vhalf)
let code1_final = code1[length(code1) - 1]
let code2_final = code2[length(code2) - 1]
echo "code1 = $&code1_final"
echo "code2 = $&code2_final"
let t_codes = tsb - 10n
let bits_changed = 0
foreach pin code1_4 code1_3 code1_2 code1_1 code1_0 code2_4 code2_3 code2_2 code2_1 code2_0
  meas tran before_$pin find v($pin) at=$&t_codes
  let after = v($pin)[length(time) - 1]
  let bits_changed = bits_changed + ((before_$pin gt vhalf) ne (after gt vhalf))
end
echo "code_bits_changed = $&bits_changed"

* fault flag: its highest level from EN on, as a logic level
meas tran fault_max max v(fault) from=$&ten to=$&ttone
let fault_flag = fault_max gt vhalf
echo "fault = $&fault_flag"

* summed collector currents of each stage
let ic1 = i(l.xchip.xlna.xinter.lp2) - i(l.xchip.xlna.xinter.lp1)
let ic2 = i(l.xchip.xlna.xle2p.l1) + i(l.xchip.xlna.xle2n.l1) + i(l.xchip.xlna.xinter.ls1) - i(l.xchip.xlna.xinter.ls2)
meas tran ic1_code16 avg ic1 from=$&t_code16 to=$&t_enable
meas tran ic2_code16 avg ic2 from=$&t_code16 to=$&t_enable
meas tran ic1_trim avg ic1 from=$&t_after_wake to=$&ttone
meas tran ic2_trim avg ic2 from=$&t_after_wake to=$&ttone
let ic1_ma = ic1_trim * 1e3
let ic2_ma = ic2_trim * 1e3
let ic1_error_pct = 100 * abs(ic1_trim - target) / target
let ic2_error_pct = 100 * abs(ic2_trim - target) / target
let ic1_untrimmed_pct = 100 * abs(ic1_code16 - target) / target
let ic2_untrimmed_pct = 100 * abs(ic2_code16 - target) / target
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
echo "ic1_error_pct = $&ic1_error_pct"
echo "ic2_error_pct = $&ic2_error_pct"
echo "ic1_untrimmed_pct = $&ic1_untrimmed_pct"
echo "ic2_untrimmed_pct = $&ic2_untrimmed_pct"

* power of both supplies after the wake, before the tone, and over the last 100 ns of standby
let supply_power = -v(vdd) * i(vdd) - v(vddh) * i(vddh)
meas tran power_avg avg supply_power from=$&t_after_wake to=$&ttone
let power_mw = power_avg * 1e3
echo "power_mw = $&power_mw"
let t_standby = twake - 100n
meas tran standby_avg avg supply_power from=$&t_standby to=$&twake
let standby_power_mw = standby_avg * 1e3
echo "standby_power_mw = $&standby_power_mw"

* cascode voltages: with EN low, during the search, after ready and from 100 ns after the wake
let vce_cb = max(v(xchip.xlna.c2ps) - v(xchip.xlna.xstage2.xp), v(xchip.xlna.c2ns) - v(xchip.xlna.xstage2.xn))
let vce_ce = max(v(xchip.xlna.xstage2.xp) - v(xchip.xlna.e2ps), v(xchip.xlna.xstage2.xn) - v(xchip.xlna.e2ns))
let t_woken = twake + 100n
meas tran vce_cb_run max vce_cb from=$&tvce to=$&tsb
meas tran vce_ce_run max vce_ce from=$&tvce to=$&tsb
meas tran vce_cb_woken max vce_cb from=$&t_woken to=$&ttone
meas tran vce_ce_woken max vce_ce from=$&t_woken to=$&ttone
let vce_cb_max_v = max(vce_cb_run, vce_cb_woken)
let vce_ce_max_v = max(vce_ce_run, vce_ce_woken)
echo "vce_cb_max_v = $&vce_cb_max_v"
echo "vce_ce_max_v = $&vce_ce_max_v"

* on entry to standby and on wake, wherever stage 2 carries more than 1 mA, and at the end of standby
let conducting = ic2 gt 1m
let vce_cb_on = vce_cb * conducting
let vce_ce_on = vce_ce * conducting
meas tran vce_cb_cycle_v max vce_cb_on from=$&tsb to=$&t_woken
meas tran vce_ce_cycle_v max vce_ce_on from=$&tsb to=$&t_woken
meas tran vce_cb_standby_v find vce_cb at=$&twake
meas tran vce_ce_standby_v find vce_ce at=$&twake

* tone at the fundamental, over 40 periods after 0.5 ns of settling
* Both the source and the output are projected on the same cosine and sine, so the straight
* pieces of the source cost nothing in the ratio.
let tstart = ttone + 0.5n
let tstop = tstart + 40 / fin
let phase = 2 * pi * fin * time
let out_cos = v(rfoutp, rfoutn) * cos(phase)
let out_sin = v(rfoutp, rfoutn) * sin(phase)
let src_cos = v(tone) * cos(phase)
let src_sin = v(tone) * sin(phase)
meas tran out_c integ out_cos from=$&tstart to=$&tstop
meas tran out_s integ out_sin from=$&tstart to=$&tstop
meas tran src_c integ src_cos from=$&tstart to=$&tstop
meas tran src_s integ src_sin from=$&tstart to=$&tstop
* transducer gain into 100 ohm from 50 ohm: 2 (Vout / Vsource)^2
let gain_db = 10 * log10(2 * (out_c^2 + out_s^2) / (src_c^2 + src_s^2))
echo "gain_db = $&gain_db"
let points = length(time)
echo "time_points = $&points"

* calibration and standby waveforms for the datasheet plots
* linearize leaves its 1 ns grid as the current plot, so it must stay after every measurement.
let idd = -i(vdd)
let iddh = -i(vddh)
linearize code1 code2 v(en) v(ready) ic1 ic2 v(stby) idd iddh
set wr_singlescale
set wr_vecnames
wrdata calibration.dat code1 code2 v(en) v(ready) ic1 ic2 v(stby) idd iddh
.endc

.end
