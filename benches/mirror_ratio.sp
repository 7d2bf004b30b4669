mirror_m_ring output-to-reference current ratio with the output drain at the reference drain voltage
Vdd vdd 0 {vdd}
Iref vdd ref 10u
Vref ref dr 0
Eout d1 0 dr 0 1
X1 dr d1 dr 0 0 mirror_m_ring
.control
op
let reference = abs(i(Vref)) * 1e6
let output = abs(i(Eout)) * 1e6
let ratio = output / reference
let drain = v(dr)
echo "ratio = $&ratio"
echo "reference_ua = $&reference"
echo "drain_v = $&drain"
.endc
.end
