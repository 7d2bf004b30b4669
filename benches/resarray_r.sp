resarray_s resistance of each resistor with 10 mV across it at mid supply
Vdd vdd 0 {vdd}
Va1 a1 0 {vdd/2 + 0.01}
Va2 a2 0 {vdd/2}
Vb1 b1 0 {vdd/2 + 0.01}
Vb2 b2 0 {vdd/2}
X1 a1 a2 b1 b2 0 resarray_s
.control
op
let ra = 0.01 / abs(i(Va1)) / 1000
let rb = 0.01 / abs(i(Vb1)) / 1000
let ratio = rb / ra
echo "ra_kohm = $&ra"
echo "rb_kohm = $&rb"
echo "ratio = $&ratio"
.endc
.end
