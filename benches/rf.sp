* Fogwend RF: bias trim by bit search, then noise and S-parameters
.include $ROOT/benches/lna_fixture.spice
.options method=gear reltol=1e-4
* device currents for the trimmed operating point's record
.options savecurrents

* S-parameter ports: 50 ohm at RFIN, 100 ohm across the outputs. Their resistances are noiseless
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfoutp rfoutn dc 0 portnum 2 z0 100

.control
set num_threads=1
* KLU refuses noise analysis
option sparse
set wr_singlescale
set wr_vecnames
option numdgt=12

* vectors die with their plot, so the levels and codes are kept as variables
op
let vdd_read = v(vdd)
set high = $&vdd_read
set low = 0

* extreme codes first: 0 and 31 on both stages
alter vd1n4 dc = $high
alter vd2n4 dc = $high
sp lin 200 1e9 200e9
wrdata code0.dat s_1_1 s_2_1 s_1_2 s_2_2
alter vd1n0 dc = $low
alter vd1n1 dc = $low
alter vd1n2 dc = $low
alter vd1n3 dc = $low
alter vd1n4 dc = $low
alter vd2n0 dc = $low
alter vd2n1 dc = $low
alter vd2n2 dc = $low
alter vd2n3 dc = $low
alter vd2n4 dc = $low
sp lin 200 1e9 200e9
wrdata code31.dat s_1_1 s_2_1 s_1_2 s_2_2

* bit search, most significant bit first, as the logic does: set the bit, keep it
* unless the replica tail is above VREF
foreach stage 1 2
  foreach bit 0 1 2 3 4
    alter vd{$stage}n{$bit} dc = $high
  end
  set code = 0
  foreach bit 4 3 2 1 0
    alter vd{$stage}n{$bit} dc = $low
    op
    let above = v(rt$stage) - v(vref)
    if above > 0
      alter vd{$stage}n{$bit} dc = $high
    else
      let sum = $code + 2^$bit
      set code = $&sum
    end
  end
  echo "code{$stage} = $code"
end
alter vh1n dc = $low
alter vh2n dc = $low
op
let vrt1_mv = v(rt1) * 1000
let vrt2_mv = v(rt2) * 1000
let vref_mv = v(vref) * 1000
echo "vrt1_mv = $&vrt1_mv"
echo "vrt2_mv = $&vrt2_mv"
echo "vref_mv = $&vref_mv"

* the trimmed point with every device current, for the self-heating and current-split figures
set filetype=ascii
op
write trimmed_op.raw
set filetype=binary

* trimmed: noise first, since every later analysis renames the noise plots
noise v(rfoutp, rfoutn) vp1 lin 21 81e9 86e9
* the spectrum is the plot before the integrated totals
setplot previous
unset wr_vecnames
wrdata trimmed.noise inoise_spectrum
set wr_vecnames

sp lin 200 1e9 200e9
wrdata trimmed.dat s_1_1 s_2_1 s_1_2 s_2_2
let s21_mag = db(s_2_1)
let s11_mag = db(s_1_1)
meas sp s21_db find s21_mag at=83.5e9
meas sp s11_max_db max s11_mag from=81e9 to=86e9
let s22_mag = db(s_2_2)
meas sp s22_max_db max s22_mag from=81e9 to=86e9
.endc

.end
