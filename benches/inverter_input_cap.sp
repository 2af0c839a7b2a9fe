* inverter input capacitance by constant-current charging

* A constant current charges the input of one copy from 0 to VDD and
* discharges another from VDD to 0, each with a 1 fF load. The charge to the
* crossing of the far rail, divided by VDD, is the pin capacitance of that
* edge. The test that runs this deck puts in the models, the cell and both
* instance lines.
.param current=10u start=0.1n load=1f
.csparam current={current} start={start}
vdd vdd 0 {vdd}
vss vss 0 0
irise 0 arise pwl(0 0 {start} 0 {start + 1p} {current})
ifall afall 0 pwl(0 0 {start} 0 {start + 1p} {current})
crise yrise 0 {load}
cfall yfall 0 {load}
.ic v(arise)=0 v(afall)={vdd}
RISE_INSTANCE
FALL_INSTANCE

.control
tran 1p 2n 0 5p
let top = v(vdd)[0]
meas tran rise_time when v(arise)=$&top rise=1
meas tran fall_time when v(afall)=0 fall=1
meas tran rise_level find v(yrise) when v(arise)=$&top rise=1
meas tran fall_level find v(yfall) when v(afall)=0 fall=1

* charge from the middle of the current step to the crossing
let rise_ff = current * (rise_time - start - 0.5p) / top * 1e15
let fall_ff = current * (fall_time - start - 0.5p) / top * 1e15
echo "rise_ff = $&rise_ff"
echo "fall_ff = $&fall_ff"
echo "rise_out = $&rise_level"
echo "fall_out = $&fall_level"
.endc

.end
