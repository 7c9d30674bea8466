* bias_replica alone at code 16: the DAC's code-16 current with the half unit (102.94 uA at typ,
* idac5 on its schematic) into IDAC, standby off
vddh vddh 0 {vddh}
iidac 0 idac 102.94u
xdut vddh 0 idac vb rtail 0 vddh bias_replica

* one tail unit on its own at a tail unit's current, for the tail's resistance at this corner
iunit 0 unit 0.5m
xunit unit 0 0 rppd w=2e-6 l=4.4e-6 m=1 b=0

.control
set num_threads=1
op
let vb_v = v(vb)
let rtail_mv = v(rtail) * 1e3
let tail_ma = v(rtail) / (v(unit) / 0.5e-3 / 8) * 1e3
let tail_gain = tail_ma * 1e-3 / 102.94e-6
print vb_v rtail_mv tail_ma tail_gain
.endc

.end
