* inverter delay at one point, for the datasheet cross-check

* The cell and its instance line are put in by tests/datasheet.test. The
* input ramp lasts slew / 0.6, so its 20% to 80% time is the table's slew.
.param slew=0.0966n load=23.4f
vdd vdd 0 {vdd}
vss vss 0 0
vin a 0 pwl(0 0 1n 0 {1n + slew / 0.6} {vdd} 6n {vdd} {6n + slew / 0.6} 0)
cload y 0 {load}
INSTANCE

.control
stop when time > 11n
tran 1p 100n 0 10p
let half = v(vdd)[0] / 2
meas tran fall_delay trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise_delay trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
let fall_ps = fall_delay * 1e12
let rise_ps = rise_delay * 1e12
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
.endc

.end
