switchquad_m on-resistance of each path at mid supply, phase P then phase N
Vdd vdd 0 {vdd}
Vp p 0 {vdd}
Vn n 0 0
Vpb pb 0 0
Vnb nb 0 {vdd}
Va a 0 {vdd/2 + 0.005}
Vb b 0 {vdd/2 + 0.005}
Vx x 0 {vdd/2 - 0.005}
Vy y 0 {vdd/2 - 0.005}
X1 a b x y p n pb nb 0 vdd switchquad_m
.control
op
let ax = 0.01 / abs(i(Vx))
let by = 0.01 / abs(i(Vy))
let high = v(vdd)

* swap the phases
alter Vp dc = 0
alter Vn dc = $&high
alter Vpb dc = $&high
alter Vnb dc = 0
op
let ay = 0.01 / abs(i(Vy))
let bx = 0.01 / abs(i(Vx))
let p_diff = 100 * abs(op1.ax - op1.by) / (op1.ax + op1.by) * 2
let n_diff = 100 * abs(ay - bx) / (ay + bx) * 2
let worst = max(max(op1.ax, op1.by), max(ay, bx))
let spread = max(p_diff, n_diff)
echo "ron_p_ax_ohm = $&op1.ax"
echo "ron_p_by_ohm = $&op1.by"
echo "ron_n_ay_ohm = $&ay"
echo "ron_n_bx_ohm = $&bx"
echo "ron_ohm = $&worst"
echo "path_diff_pct = $&spread"
.endc
.end
