* Fogwend standby: the amplifier at fixed codes through one standby cycle, gain before and after
.include $ROOT/spice/fogwend_lna.spice
.options method=gear reltol=1e-4

* timing
* STBY rises at tsb and falls at twake. Each run ends with its own tone window, since the tone's
* 0.5 ps pieces would otherwise set the step of everything after it. tone sets which window.
.param tsb=100n
.param twake=400n
.param tgain={twake+100n}
.param tone=3
.param tsettle=0.5n
.param fin=83.5e9
.param tslice={1/(24*fin)}
.param deg15={3.14159265358979/12}
.param twindow={40/fin}
.param ttone={tone == 1 ? tsb - tsettle - twindow : tone == 2 ? twake - tsettle - twindow : tgain - tsettle}
* -40 dBm available from the 50 ohm source
.param atone=6.325m

* supplies, reference current drawn out of the pin
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
iref iref 0 100u
rirefsink iref 0 1meg
cirefpin iref 0 1p
xref iref vref vdd vss iref_dist

* STBY through 50 ohm with 200 ps edges, into the macro's input buffer and inverter
vstby stbysrc 0 pwl(0 0 {tsb} 0 {tsb+200p} {vdd} {twake} {vdd} {twake+200p} 0)
rstby stbysrc stby 50
xbufstby stbyi stby vdd vss sg13g2_buf_1
xinvstby stbyb stbyi vdd vss sg13g2_inv_1

* codes 16 with the half units on, gated as in the macro
vcodeon codeon 0 {vdd}
vcodeoff codeoff 0 0
xnandd1n4 d1n4 codeon stbyb vdd vss sg13g2_nand2_1
xnandd1n3 d1n3 codeoff stbyb vdd vss sg13g2_nand2_1
xnandd1n2 d1n2 codeoff stbyb vdd vss sg13g2_nand2_1
xnandd1n1 d1n1 codeoff stbyb vdd vss sg13g2_nand2_1
xnandd1n0 d1n0 codeoff stbyb vdd vss sg13g2_nand2_1
xnandd2n4 d2n4 codeon stbyb vdd vss sg13g2_nand2_1
xnandd2n3 d2n3 codeoff stbyb vdd vss sg13g2_nand2_1
xnandd2n2 d2n2 codeoff stbyb vdd vss sg13g2_nand2_1
xnandd2n1 d2n1 codeoff stbyb vdd vss sg13g2_nand2_1
xnandd2n0 d2n0 codeoff stbyb vdd vss sg13g2_nand2_1
xnandh1n h1n codeon stbyb vdd vss sg13g2_nand2_1
xnandh2n h2n codeon stbyb vdd vss sg13g2_nand2_1

* RF tone: one period in 24 straight pieces, repeated to the end of the run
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

xlna rfin rfoutp rfoutn vdd vddh vss iref d1n0 d1n1 d1n2 d1n3 d1n4 h1n
+ d2n0 d2n1 d2n2 d2n3 d2n4 h2n rt1 rt2 stbyi stbyb fogwend_lna

.save v(vdd) v(vddh) i(vdd) i(vddh) v(stby) v(tone) v(rfoutp) v(rfoutn)
.save i(l.xlna.xinter.lp1) i(l.xlna.xinter.lp2) i(l.xlna.xinter.ls1) i(l.xlna.xinter.ls2)
.save i(l.xlna.xle2p.l1) i(l.xlna.xle2n.l1)
.save v(xlna.c2ps) v(xlna.c2ns) v(xlna.xstage2.xp) v(xlna.xstage2.xn) v(xlna.e2ps) v(xlna.e2ns)
.save v(xlna.vcas) v(xlna.vb1) v(xlna.vb2)
.csparam tsb={tsb}
.csparam twake={twake}
.csparam tgain={tgain}
.csparam twindow={twindow}
.csparam fin={fin}

.control
set num_threads=1

* 1: before standby, 2: in standby, 3: 100 ns after wake
foreach window 1 2 3
  alterparam tone = $window
  reset
  if $window = 1
    let tstop = tsb
  end
  if $window = 2
    let tstop = twake
  end
  if $window = 3
    let tstop = tgain + twindow
  end
  tran 1n $&tstop 0 1n

  * tone at the source and the output projected on the same cosine and sine
  let tstart = tstop - twindow
  let phase = 2 * pi * fin * time
  let out_cos = v(rfoutp, rfoutn) * cos(phase)
  let out_sin = v(rfoutp, rfoutn) * sin(phase)
  let src_cos = v(tone) * cos(phase)
  let src_sin = v(tone) * sin(phase)
  meas tran out_c integ out_cos from=$&tstart to=$&tstop
  meas tran out_s integ out_sin from=$&tstart to=$&tstop
  meas tran src_c integ src_cos from=$&tstart to=$&tstop
  meas tran src_s integ src_sin from=$&tstart to=$&tstop
  let gain = 10 * log10(2 * (out_c^2 + out_s^2) / (src_c^2 + src_s^2))
  set gain$window = $&gain
end

* stage currents from the coils, as in the chip bench
let ic1 = i(l.xlna.xinter.lp2) - i(l.xlna.xinter.lp1)
let ic2 = i(l.xlna.xle2p.l1) + i(l.xlna.xle2n.l1) + i(l.xlna.xinter.ls1) - i(l.xlna.xinter.ls2)
let t_before = tsb - 50n
let t_before_end = tsb - 10n
meas tran ic1_before avg ic1 from=$&t_before to=$&t_before_end
meas tran ic2_before avg ic2 from=$&t_before to=$&t_before_end

* wake: the last time either current is 1 % off, before the tone
* A current still off at the end of the window gives the window's length.
let tquiet = tgain - 1n
let off = max(abs(ic1 / ic1_before - 1), abs(ic2 / ic2_before - 1))
meas tran off_end find off at=$&tquiet
meas tran t_settled when off=0.01 cross=last from=$&twake to=$&tquiet
let wake_ns = (t_settled - twake) * 1e9
if off_end ge 0.01
  let wake_ns = (tquiet - twake) * 1e9
end

* standby: supply power and both cascode VCE over the last 50 ns
let t_standby = twake - 50n
let supply_power = -v(vdd) * i(vdd) - v(vddh) * i(vddh)
meas tran power_standby avg supply_power from=$&t_standby to=$&twake
let power_uw = power_standby * 1e6
let vce_cb = max(v(xlna.c2ps) - v(xlna.xstage2.xp), v(xlna.c2ns) - v(xlna.xstage2.xn))
let vce_ce = max(v(xlna.xstage2.xp) - v(xlna.e2ps), v(xlna.xstage2.xn) - v(xlna.e2ns))
meas tran vce_cb_standby max vce_cb from=$&t_standby to=$&twake
meas tran vce_ce_standby max vce_ce from=$&t_standby to=$&twake

* both VCE through the cycle while stage 2 carries more than 1 mA
let conducting = ic2 gt 1m
let vce_cb_on = vce_cb * conducting
let vce_ce_on = vce_ce * conducting
meas tran vce_cb_cycle max vce_cb_on from=$&tsb to=$&tquiet
meas tran vce_ce_cycle max vce_ce_on from=$&tsb to=$&tquiet

let ic1_ma = ic1_before * 1e3
let ic2_ma = ic2_before * 1e3
let gain_delta = abs($gain3 - $gain1)
echo "gain_before_db = $gain1"
echo "s21_standby_db = $gain2"
echo "gain_wake_db = $gain3"
echo "gain_wake_delta_db = $&gain_delta"
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
echo "wake_ns = $&wake_ns"
echo "power_amp_standby_uw = $&power_uw"
echo "vce_cb_standby_v = $&vce_cb_standby"
echo "vce_ce_standby_v = $&vce_ce_standby"
echo "vce_cb_cycle_v = $&vce_cb_cycle"
echo "vce_ce_cycle_v = $&vce_ce_cycle"
let points = length(time)
echo "time_points = $&points"

set wr_singlescale
set wr_vecnames
linearize ic1 ic2 v(stby) v(xlna.vcas) v(xlna.vb1) v(xlna.vb2) supply_power vce_cb vce_ce
wrdata standby.dat ic1 ic2 v(stby) v(xlna.vcas) v(xlna.vb1) v(xlna.vb2) supply_power vce_cb vce_ce
.endc

.end
