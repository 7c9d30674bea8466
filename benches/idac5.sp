* idac5 on its replica: output compliance at code 31 and settling after 8-LSB code steps
.options method=gear reltol=1e-4

* supplies, and IREF drawn out of its pin as on the chip bench
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
iref iref 0 100u
rirefsink iref 0 1meg
cirefpin iref 0 1p
xref iref vref vdd vss iref_dist

* code bits as logic levels, through inverters like the top level's drivers
* 31 with the half unit until 1 us, then 16, 24, 16, 8 and 16 every 500 ns
vb0 b0src 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
vb1 b1src 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
vb2 b2src 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
vb3 b3src 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 1.5u 0 1.5002u {vdd} 2u {vdd} 2.0002u 0
+ 2.5u 0 2.5002u {vdd} 3u {vdd} 3.0002u 0)
vb4 b4src 0 pwl(0 {vdd} 2.5u {vdd} 2.5002u 0 3u 0 3.0002u {vdd})
vhalf halfsrc 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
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

* DAC under test on its own turn-around; vshift raises OUT above the turn-around for the compliance sweep
* Standby is off: STBY at VSS, STBYB at VDD, SHB at VDDH.
xdac1 vdd vss iref b0n b1n b2n b3n b4n halfn out1 vss vdd idac5
vshift out1 idac1 0
xrep1 vddh vss idac1 vb1 rt1 vss vddh bias_replica
* the cascode base divider and its plates, as stage 2's replica carries them (CCOMP couples VCAS to VB)
xcas vddh vss vcas vb1 vss vss cascode_bias
xccas1 vcas vss cap_cmim w=25.77e-6 l=25.77e-6 m=1
xccas2 vcas vss cap_cmim w=25.77e-6 l=25.77e-6 m=1

* the other stage's DAC on the same PBIAS, at code 16 as during the first search
xdac2 vdd vss iref vdd vdd vdd vdd vss vdd out2 vss vdd idac5
xrep2 vddh vss out2 vb2 rt2 vss vddh bias_replica

.save v(rt1) i(vshift)
.tran 0.1n 3.5u 0 0.5n

.control
set num_threads=1

* compliance: how far OUT can rise at code 31 with the half unit before the DAC loses 1 % of its current
dc vshift 0 0.3 2m
let idac = i(vshift)
let idac_code31h_ua = idac[0] * 1e6
let idac_floor = 0.99 * idac[0]
meas dc shift_at_1pct when i(vshift)=$&idac_floor fall=1
let headroom_mv = shift_at_1pct * 1e3
print idac_code31h_ua headroom_mv

* settling of the replica tail after 8-LSB steps (16 to 24, 24 to 16, 16 to 8, 8 to 16)
* The time constant is read twice, as the time to 1/e and as a quarter of the time from 1/e to e^-5,
* and the larger counts. The second reading catches a slow tail that the first would miss.
run
let settle_tau_ns = 0
let settle50_pct = 0
foreach edge 1.5u 2u 2.5u 3u
  let t0 = $edge
  let t_before = t0 - 10n
  let t_final = t0 + 450n
  let t_50ns = t0 + 50n
  meas tran v_before find v(rt1) at=$&t_before
  meas tran v_final find v(rt1) at=$&t_final
  meas tran v_50ns find v(rt1) at=$&t_50ns
  let step = v_final - v_before
  let rest = abs((v_final - v(rt1)) / step)
  meas tran t_e1 when rest=0.36788 fall=last from=$&t0 to=$&t_final
  meas tran t_e5 when rest=0.0067379 fall=last from=$&t0 to=$&t_final
  let tau_first = (t_e1 - t0) * 1e9
  let tau_tail = (t_e5 - t_e1) * 1e9 / 4
  let tau = tau_first
  if tau_tail > tau
    let tau = tau_tail
  end
  let residual = 100 * abs((v_final - v_50ns) / step)
  echo "step at $edge: tau_first $&tau_first ns, tau_tail $&tau_tail ns, left at 50 ns $&residual %"
  if tau > settle_tau_ns
    let settle_tau_ns = tau
  end
  if residual > settle50_pct
    let settle50_pct = residual
  end
end
print settle_tau_ns settle50_pct
.endc

.end
