* tie level bench without its tie-high instance

vdd vdd 0 {vdd}
vss vss 0 0

* tie-high sources 10 uA, tie-low sinks 10 uA
xlo lo vdd vss rb_tielo
ihi hi vss 10u
ilo vdd lo 10u

.control
op
let hi_drop_mv = (v(vdd) - v(hi)) * 1000
let lo_rise_mv = v(lo) * 1000
echo "hi_drop_mv = $&hi_drop_mv"
echo "lo_rise_mv = $&lo_rise_mv"
.endc

.end
