diffpair_m drain current at half supply
Vdd vdd 0 {vdd}
Vg g 0 {vdd/2}
Vd1 d1 vdd 0
Vd2 d2 vdd 0
X1 d1 d2 g g 0 0 diffpair_m
.control
op
let id1 = i(Vd1) * -1e6
let id2 = i(Vd2) * -1e6
let mismatch = 100 * abs(id1 - id2) / (id1 + id2)
echo "id_ua = $&id1"
echo "id2_ua = $&id2"
echo "imbalance_pct = $&mismatch"
.endc
.end
