diffpair_m drain currents at half supply, then with the second gate 100 mV lower
Vdd vdd 0 {vdd}
Vg1 g1 0 {vdd/2}
Vg2 g2 0 {vdd/2}
Vd1 d1 vdd 0
Vd2 d2 vdd 0
X1 d1 d2 g1 g2 0 0 diffpair_m
.control
op
let id1 = i(Vd1) * -1e6
let id2 = i(Vd2) * -1e6
let mismatch = 100 * abs(id1 - id2) / (id1 + id2)
echo "id_ua = $&id1"
echo "id2_ua = $&id2"
echo "imbalance_pct = $&mismatch"

* lower the second gate so that each drain shows which gate drives it
let low = v(g2) - 0.1
alter Vg2 dc = $&low
op
let split1 = i(Vd1) * -1e6
let split2 = i(Vd2) * -1e6
echo "id_split1_ua = $&split1"
echo "id_split2_ua = $&split2"
.endc
.end
