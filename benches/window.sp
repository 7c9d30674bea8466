* Fogwend trim window: stage currents at DAC codes 0, 16 with the half unit, and 31
.include $ROOT/benches/lna_fixture.spice
.options method=gear reltol=1e-4

rsource rfin 0 50
rload rfoutp rfoutn 100

.control
set num_threads=1

op
let vdd_read = v(vdd)
set high = $&vdd_read
set low = 0

* the fixture starts at code 16 with the half units off
alter vd1n4 dc = $high
alter vd2n4 dc = $high
set name = code0
op
let ic1 = i(l.xlna.xinter.lp2) - i(l.xlna.xinter.lp1)
let ic2 = i(l.xlna.xle2p.l1) + i(l.xlna.xle2n.l1) + i(l.xlna.xinter.ls1) - i(l.xlna.xinter.ls2)
let ic1_code0_pct = 100 * (ic1 - 8m) / 8m
let ic2_code0_pct = 100 * (ic2 - 8m) / 8m
echo "ic1_code0_pct = $&ic1_code0_pct"
echo "ic2_code0_pct = $&ic2_code0_pct"

alter vd1n4 dc = $low
alter vd2n4 dc = $low
alter vh1n dc = $low
alter vh2n dc = $low
op
let ic1 = i(l.xlna.xinter.lp2) - i(l.xlna.xinter.lp1)
let ic2 = i(l.xlna.xle2p.l1) + i(l.xlna.xle2n.l1) + i(l.xlna.xinter.ls1) - i(l.xlna.xinter.ls2)
let ic1_code16h_pct = 100 * (ic1 - 8m) / 8m
let ic2_code16h_pct = 100 * (ic2 - 8m) / 8m
echo "ic1_code16h_pct = $&ic1_code16h_pct"
echo "ic2_code16h_pct = $&ic2_code16h_pct"

alter vh1n dc = $high
alter vh2n dc = $high
alter vd1n0 dc = $low
alter vd1n1 dc = $low
alter vd1n2 dc = $low
alter vd1n3 dc = $low
alter vd2n0 dc = $low
alter vd2n1 dc = $low
alter vd2n2 dc = $low
alter vd2n3 dc = $low
op
let ic1 = i(l.xlna.xinter.lp2) - i(l.xlna.xinter.lp1)
let ic2 = i(l.xlna.xle2p.l1) + i(l.xlna.xle2n.l1) + i(l.xlna.xinter.ls1) - i(l.xlna.xinter.ls2)
let ic1_code31_pct = 100 * (ic1 - 8m) / 8m
let ic2_code31_pct = 100 * (ic2 - 8m) / 8m
echo "ic1_code31_pct = $&ic1_code31_pct"
echo "ic2_code31_pct = $&ic2_code31_pct"
.endc

.end
