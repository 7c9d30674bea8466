* Comparator mux: resistance from each source to its hold capacitor at 0.30 V, IN1 and IN2 paths against the VREF path
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* Sources at 0.30 V through their own impedances: the replica tails' 76 ohm, and for VREF the
* five rppd units of the reference string, which track the mux resistors over the corners.
vin1 in1src 0 0.3
rin1 in1src in1 76
vin2 in2src 0 0.3
rin2 in2src in2 76
vref vrefsrc 0 0.3
xstring1 vref s1 vss rppd w=2e-6 l=4.4e-6 m=1 b=0
xstring2 s1 s2 vss rppd w=2e-6 l=4.4e-6 m=1 b=0
xstring3 s2 s3 vss rppd w=2e-6 l=4.4e-6 m=1 b=0
xstring4 s3 s4 vss rppd w=2e-6 l=4.4e-6 m=1 b=0
xstring5 s4 vrefsrc vss rppd w=2e-6 l=4.4e-6 m=1 b=0
vsel sel 0 0
vselb selb 0 {vdd}

* test currents into the hold capacitor nodes
itestp 0 inp 0
itestn 0 inn 0
xmux in1 in2 vref sel selb vdd vss inp inn cmp_mux

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply

* each path's resistance from +/-1 uA into its output, IN1 selected and then IN2
foreach path in1 in2
  if $path eq in2
    alter vsel dc = $supply
    alter vselb dc = 0
  end
  alter itestp dc = 1u
  alter itestn dc = 1u
  op
  let vp_high = v(inp)
  let vn_high = v(inn)
  set vp_high = $&vp_high
  set vn_high = $&vn_high
  alter itestp dc = -1u
  alter itestn dc = -1u
  op
  let r_out = ($vp_high - v(inp)) / 2u
  let r_ref = ($vn_high - v(inn)) / 2u
  set r_$path = $&r_out
  set r_vref_$path = $&r_ref
end

let ron_in1_ohm = $r_in1
let ron_in2_ohm = $r_in2
let ron_vref_ohm = $r_vref_in1
let diff_in1 = abs($r_in1 - $r_vref_in1) / $r_vref_in1 * 100
let diff_in2 = abs($r_in2 - $r_vref_in2) / $r_vref_in2 * 100
let ron_mismatch_pct = max(diff_in1, diff_in2)
print ron_in1_ohm ron_in2_ohm ron_vref_ohm
print ron_mismatch_pct
.endc

.end
