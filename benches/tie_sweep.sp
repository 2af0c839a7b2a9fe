* tie cell output level against load current

* The tie-high copy sources a swept current and the tie-low copy sinks one,
* each from a supply of its own. The level is read at 10 uA, and the supply
* current at no load gives the leakage. The test that runs this deck puts in
* the models, the cells and both instance lines.
vddhi vddhi 0 {vdd}
vddlo vddlo 0 {vdd}
vss vss 0 0
ihi hi vss 0
ilo vddlo lo 0
HIGH_INSTANCE
LOW_INSTANCE

.control
* tie-high, sourcing
dc ihi 0 20u 1u
meas dc hi_level find v(hi) at=10u
meas dc hi_supply find i(vddhi) at=0
let hi_drop_mv = (v(vddhi)[0] - hi_level) * 1000
let hi_leak_pw = -hi_supply * v(vddhi)[0] * 1e12
echo "hi_drop_mv = $&hi_drop_mv"
echo "hi_leak_pw = $&hi_leak_pw"

* tie-low, sinking
dc ilo 0 20u 1u
meas dc lo_level find v(lo) at=10u
meas dc lo_supply find i(vddlo) at=0
let lo_rise_mv = lo_level * 1000
let lo_leak_pw = -lo_supply * v(vddlo)[0] * 1e12
echo "lo_rise_mv = $&lo_rise_mv"
echo "lo_leak_pw = $&lo_leak_pw"
.endc

.end
