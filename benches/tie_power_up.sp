* tie cell output level after power-up, 10 uA load

* VDD ramps from 0 in 100 ps at 1 ns. The tie-high sources 10 uA and the
* tie-low sinks 10 uA from the start, as in benches/tie_level.sp. The
* largest step is 0.1 ns: from 1 ns to 0.1 ns the 20 ns figures moved by up
* to 5.1 mV, and from 0.1 ns to 0.02 ns by less than 0.01 mV.
vdd vdd 0 pwl(0 0 1n 0 1.1n {vdd})
vss vss 0 0
xhi hi vdd vss rb_tiehi
xlo lo vdd vss rb_tielo
ihi hi vss 10u
ilo vdd lo 10u

.control
tran 0.1n 2.001u 0 0.1n
meas tran hi_20ns find v(hi) at=21n
meas tran vdd_20ns find v(vdd) at=21n
meas tran hi_200ns find v(hi) at=201n
meas tran hi_2us find v(hi) at=2.001u
meas tran lo_20ns find v(lo) at=21n
meas tran lo_2us find v(lo) at=2.001u
let hi_drop_20ns_mv = (vdd_20ns - hi_20ns) * 1000
let hi_drop_200ns_mv = (vdd_20ns - hi_200ns) * 1000
let hi_drop_2us_mv = (vdd_20ns - hi_2us) * 1000
let lo_rise_20ns_mv = lo_20ns * 1000
let lo_rise_2us_mv = lo_2us * 1000
echo "hi_drop_20ns_mv = $&hi_drop_20ns_mv"
echo "hi_drop_200ns_mv = $&hi_drop_200ns_mv"
echo "hi_drop_2us_mv = $&hi_drop_2us_mv"
echo "lo_rise_20ns_mv = $&lo_rise_20ns_mv"
echo "lo_rise_2us_mv = $&lo_rise_2us_mv"
.endc

.end
