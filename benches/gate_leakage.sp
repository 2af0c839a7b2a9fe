* gate leakage in every input vector

* Each copy of the cell has a supply of its own, so one operating point gives
* the leakage of up to eight input vectors (VDD current times VDD). The test
* that runs this deck puts in the models, the cell and one instance line for
* each vector, with its inputs on high or low, and turns the lines that it
* does not use into comments.
vhigh high 0 {vdd}
vlow low 0 0
vss vss 0 0
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd5 vdd5 0 {vdd}
vdd6 vdd6 0 {vdd}
vdd7 vdd7 0 {vdd}
INSTANCE_0
INSTANCE_1
INSTANCE_2
INSTANCE_3
INSTANCE_4
INSTANCE_5
INSTANCE_6
INSTANCE_7

.control
op
let leak0_pw = -i(vdd0) * v(vdd0) * 1e12
let leak1_pw = -i(vdd1) * v(vdd1) * 1e12
let leak2_pw = -i(vdd2) * v(vdd2) * 1e12
let leak3_pw = -i(vdd3) * v(vdd3) * 1e12
let leak4_pw = -i(vdd4) * v(vdd4) * 1e12
let leak5_pw = -i(vdd5) * v(vdd5) * 1e12
let leak6_pw = -i(vdd6) * v(vdd6) * 1e12
let leak7_pw = -i(vdd7) * v(vdd7) * 1e12
echo "leak0_pw = $&leak0_pw"
echo "leak1_pw = $&leak1_pw"
echo "leak2_pw = $&leak2_pw"
echo "leak3_pw = $&leak3_pw"
echo "leak4_pw = $&leak4_pw"
echo "leak5_pw = $&leak5_pw"
echo "leak6_pw = $&leak6_pw"
echo "leak7_pw = $&leak7_pw"
.endc

.end
