* nand2 delay from B at one point, with A held high

* The test that runs this deck puts in the models, the cell and its instance
* line. The input ramp lasts slew / 0.6, so its 20% to 80% time is the
* table's slew. B rises at 1 ns and falls at 10 ns, and the output is read on
* the second edge, when B falls and Y rises.
.param slew=2.5074n load=1f
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 {vdd}
vb b 0 pwl(0 0 1n 0 {1n + slew / 0.6} {vdd} 10n {vdd} {10n + slew / 0.6} 0)
cload y 0 {load}
INSTANCE

.tran 1p 20n 0 10p

* rise delay, 50% to 50%
.measure tran rise_delay trig v(b) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1

.end
