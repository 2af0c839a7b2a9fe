* aoi21 delay from B at one point, in each side state that lets B switch Y

* The test that runs this deck puts in the models, the cell and one instance
* line for each side state, named by the levels of A1 and A2 (INSTANCE_01 has
* A1 low and A2 high). All three share the ramp on B and each has its own
* output and load. The input ramp lasts slew / 0.6, so its 20% to 80% time is
* the table's slew. B rises at 1 ns and falls at 10 ns, and the outputs are
* read on the second edge, when B falls and Y rises.
.param slew=2.5074n load=64.8f
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0
vb b 0 pwl(0 0 1n 0 {1n + slew / 0.6} {vdd} 10n {vdd} {10n + slew / 0.6} 0)
cload00 y00 0 {load}
cload01 y01 0 {load}
cload10 y10 0 {load}
INSTANCE_00
INSTANCE_01
INSTANCE_10

.tran 1p 20n 0 10p

* rise delays, 50% to 50%
.measure tran rise_delay_00 trig v(b) val={vdd / 2} fall=1 targ v(y00) val={vdd / 2} rise=1
.measure tran rise_delay_01 trig v(b) val={vdd / 2} fall=1 targ v(y01) val={vdd / 2} rise=1
.measure tran rise_delay_10 trig v(b) val={vdd / 2} fall=1 targ v(y10) val={vdd / 2} rise=1

.end
