* Standby level shifter: SH and SHB against the VDDH and VSS rails in both states of STBY, and the delays
.options method=gear reltol=1e-4

vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
vss vss 0 0

* STBY from VDD logic: low, high from 100 to 300 ns, low again, with STBYB from an inverter
vstby stby 0 pulse(0 {vdd} 100n 0.2n 0.2n 200n 1u)
xinv stbyb stby vdd vss sg13g2_inv_1
xdut vddh vss stby stbyb sh shb stby_shift

* SH drives the gates of MPTOP and MPBOTTOM, SHB those of the two MPHOLD switches
xloadtop vddh sh vddh vddh sg13_hv_pmos w=100e-6 l=0.5e-6 ng=4 m=1
xloadbottom vddh sh vddh vddh sg13_hv_pmos w=100e-6 l=0.5e-6 ng=4 m=1
xloadhold1 vddh shb vddh vddh sg13_hv_pmos w=1e-6 l=0.5e-6 ng=1 m=1
xloadhold2 vddh shb vddh vddh sg13_hv_pmos w=1e-6 l=0.5e-6 ng=1 m=1

.tran 0.05n 500n

.control
set num_threads=1
run

* levels at the end of each state: operating (SH low, SHB high) and standby (SH high, SHB low)
meas tran rail find v(vddh) at=95n
meas tran supply find v(vdd) at=95n
meas tran sh_on find v(sh) at=95n
meas tran shb_on find v(shb) at=95n
meas tran sh_standby find v(sh) at=295n
meas tran shb_standby find v(shb) at=295n
meas tran sh_wake find v(sh) at=495n
meas tran shb_wake find v(shb) at=495n
let error_on = max(sh_on, rail - shb_on)
let error_standby = max(rail - sh_standby, shb_standby)
let error_wake = max(sh_wake, rail - shb_wake)
let rail_error_pct = max(max(error_on, error_standby), error_wake) / rail * 100
print rail_error_pct

* delays from STBY at half VDD to SH at half VDDH, into standby and out of it
let stby_half = supply / 2
let sh_half = rail / 2
meas tran delay_enter trig v(stby) val=$&stby_half rise=1 targ v(sh) val=$&sh_half rise=1
meas tran delay_leave trig v(stby) val=$&stby_half fall=1 targ v(sh) val=$&sh_half fall=1
let delay_enter_ns = delay_enter * 1e9
let delay_leave_ns = delay_leave * 1e9
print delay_enter_ns delay_leave_ns
.endc

.end
