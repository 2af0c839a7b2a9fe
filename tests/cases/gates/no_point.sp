* a bench without its point, a case for tests/gates.test
vdd vdd 0 {vdd}
.end
