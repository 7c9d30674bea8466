* Fogwend stage currents at frozen codes, for their drift with temperature (make crossings)
.include $ROOT/benches/lna_fixture.spice
.options method=gear reltol=1e-4
.param code1=16
.param code2=14
.csparam code1={code1}
.csparam code2={code2}

rsource rfin 0 50
rload rfoutp rfoutn 100

.control
set num_threads=1
op
let vdd_read = v(vdd)
set high = $&vdd_read

* both codes with the half units on, as after ready
foreach bit 0 1 2 3 4
  let set1 = floor(code1 / 2^$bit) - 2 * floor(code1 / 2^($bit + 1))
  let set2 = floor(code2 / 2^$bit) - 2 * floor(code2 / 2^($bit + 1))
  let level1 = vdd_read * (1 - set1)
  let level2 = vdd_read * (1 - set2)
  alter vd1n$bit dc = $&level1
  alter vd2n$bit dc = $&level2
end
alter vh1n dc = 0
alter vh2n dc = 0
op

let ic1 = i(l.xlna.xinter.lp2) - i(l.xlna.xinter.lp1)
let ic2 = i(l.xlna.xle2p.l1) + i(l.xlna.xle2n.l1) + i(l.xlna.xinter.ls1) - i(l.xlna.xinter.ls2)
let ic1_ma = ic1 * 1e3
let ic2_ma = ic2 * 1e3
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
.endc

.end
