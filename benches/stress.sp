* Fogwend stage-2 VCE at VDDH 2.625 V: codes 0, 16 and 31, IREF from 0 to 100 uA, and VDDH without VDD
.include $ROOT/benches/lna_fixture.spice
.options method=gear reltol=1e-4
* 1 Tohm from every node: the unbiased states leave nodes that only a junction leakage defines
.options rshunt=1e12

.control
set num_threads=1
op
let vdd_read = v(vdd)
set high = $&vdd_read
set low = 0
alter vddh dc = 2.625

* each state's largest VCE of both devices in both halves, kept in variables because vectors die
* with their plot; the arithmetic carries a NaN through

* code 16 with the half units off, as EN low leaves it
op
let vce = max(max(v(xlna.c2ps) - v(xlna.xstage2.xp), v(xlna.c2ns) - v(xlna.xstage2.xn)), max(v(xlna.xstage2.xp) - v(xlna.e2ps), v(xlna.xstage2.xn) - v(xlna.e2ns)))
let top = vce
set codes_max = $&top

* codes 0, 16 and 31 with the half units on, the ends of the search
* The operating points come before the IREF sweep: an op after that dc sweep read freed memory in
* ngspice (valgrind) and crashed at some corners.
alter vh1n dc = $low
alter vh2n dc = $low
foreach source vd1n0 vd1n1 vd1n2 vd1n3 vd1n4 vd2n0 vd2n1 vd2n2 vd2n3 vd2n4
  alter $source dc = $high
end
foreach code 0 16 31
  if $code = 16
    alter vd1n4 dc = $low
    alter vd2n4 dc = $low
  end
  if $code = 31
    foreach source vd1n0 vd1n1 vd1n2 vd1n3 vd2n0 vd2n1 vd2n2 vd2n3
      alter $source dc = $low
    end
  end
  op
  let vce = max(max(v(xlna.c2ps) - v(xlna.xstage2.xp), v(xlna.c2ns) - v(xlna.xstage2.xn)), max(v(xlna.xstage2.xp) - v(xlna.e2ps), v(xlna.xstage2.xn) - v(xlna.e2ns)))
  let top = $codes_max + (vce - $codes_max) * (vce gt $codes_max)
  set codes_max = $&top
end
echo "vce_codes_max_v = $codes_max"

* EN low again: code 16 with the half units off, IREF from 100 uA down to 0, since each point
* starts from the last and the unbiased mirrors give the operating point search nothing to hold on to.
* With the bus resistances in the netlist, 2 uA steps lost the point at IREF 0 (typ), 1 uA steps hold it.
foreach source vd1n0 vd1n1 vd1n2 vd1n3 vd2n0 vd2n1 vd2n2 vd2n3 vh1n vh2n
  alter $source dc = $high
end
* Each sweep's maximum is printed at once. A variable set from it read as a denormal by the end
* of the deck at typ once the cells were drawn, which ngspice's freed memory explains (see above).
dc iref 100u 0 -1u
let vce = max(max(v(xlna.c2ps) - v(xlna.xstage2.xp), v(xlna.c2ns) - v(xlna.xstage2.xn)), max(v(xlna.xstage2.xp) - v(xlna.e2ps), v(xlna.xstage2.xn) - v(xlna.e2ns)))
meas dc iref_top max vce
echo "vce_iref_max_v = $&iref_top"

* VDDH up before VDD: every low-voltage node at 0, IREF absent and present
alter vdd dc = 0
foreach source vd1n0 vd1n1 vd1n2 vd1n3 vd1n4 vh1n vd2n0 vd2n1 vd2n2 vd2n3 vd2n4 vh2n
  alter $source dc = 0
end
dc iref 100u 0 -50u
let vce = max(max(v(xlna.c2ps) - v(xlna.xstage2.xp), v(xlna.c2ns) - v(xlna.xstage2.xn)), max(v(xlna.xstage2.xp) - v(xlna.e2ps), v(xlna.xstage2.xn) - v(xlna.e2ns)))
meas dc vdd_off_top max vce
echo "vce_vdd_off_max_v = $&vdd_off_top"

* ngspice 45 can crash while it frees this circuit after the last alter, so leave before that
quit 0
.endc

.end
