* StrongARM offset at 0.30 V behind the input mux, by a bisection over the input difference
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* the bisection sets IN1 and VREF about 0.30 V; CLK is high from 100 to 125 ns, Q is read at 150 ns
vin1 in1src 0 0.3
vref vrefsrc 0 0.3
vclk clksrc 0 pulse(0 {vdd} 100n 1n 1n 24n 200n)

* source impedances: replica tail, rppd reference string, logic drivers
rin1 in1src in1 76
vin2 in2src 0 0.25
rin2 in2src in2 76
rref vrefsrc vref 3k
vsel selsrc 0 0
rsel selsrc sel 1k
vselb selbsrc 0 {vdd}
rselb selbsrc selb 1k
rclk clksrc clk 300

* mux set to stage 1, comparator, logic load
xmux in1 in2 vref sel selb vdd vss inp inn cmp_mux
xdut vdd vss clk inp inn q qb strongarm
xloadq qload q vdd vss sg13g2_inv_1
xloadqb qbload qb vdd vss sg13g2_inv_1

.control
set num_threads=1
op
let vhalf = v(vdd) / 2
set half = $&vhalf

* twelve halvings of +/-20 mV leave 10 uV; Q high means IN1 read above VREF
set low = -0.02
set high = 0.02
repeat 12
  let middle = ($low + $high) / 2
  let level1 = 0.3 + middle / 2
  let level2 = 0.3 - middle / 2
  alter vin1 dc = $&level1
  alter vref dc = $&level2
  tran 0.1n 160n
  meas tran q_read find v(q) at=150n
  let step = ($low + $high) / 2
  if q_read gt $half
    set high = $&step
  else
    set low = $&step
  end
end
let offset = ($low + $high) / 2 * 1000
let offset_abs = abs(offset)
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
.endc

.end
