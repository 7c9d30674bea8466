* iref_dist alone: VREF with 100 uA drawn out of IREF, against the string's own resistance
vdd vdd 0 {vdd}
iref iref 0 100u
xdut iref vref vdd 0 iref_dist

* one string unit on its own at the string's current, for the design resistance at this corner
iunit 0 unit 100u
xunit unit 0 0 rppd w=2e-6 l=4.4e-6 m=1 b=0

.control
set num_threads=1
op
let vref_mv = v(vref) * 1e3
let string_mv = 5 * v(unit) * 1e3
let vref_ratio = v(vref) / (5 * v(unit))
print vref_mv string_mv vref_ratio
.endc

.end
