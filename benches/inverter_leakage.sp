* inverter leakage in both input states

* Each copy has a supply of its own, so one operating point gives the
* leakage of both states (VDD current times VDD). The test that runs this
* deck puts in the models, the cell and both instance lines.
vddlow vddlow 0 {vdd}
vddhigh vddhigh 0 {vdd}
vss vss 0 0
vinlow alow 0 0
vinhigh ahigh 0 {vdd}
LOW_INSTANCE
HIGH_INSTANCE

.control
op
let low_pw = -i(vddlow) * v(vddlow) * 1e12
let high_pw = -i(vddhigh) * v(vddhigh) * 1e12
echo "low_pw = $&low_pw"
echo "high_pw = $&high_pw"
.endc

.end
