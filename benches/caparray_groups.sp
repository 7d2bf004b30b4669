caparray_m capacitance of each trim group at 1 MHz, and what each group's switch-side net and the common plate see besides it
Vdd vdd 0 {vdd}
Vtop top 0 dc {vdd/2} ac 1
Vb0 b0 0 dc {vdd/2} ac 0
Vb1 b1 0 dc {vdd/2} ac 0
Vb2 b2 0 dc {vdd/2} ac 0
Vb4 b4 0 dc {vdd/2} ac 0
Vb8 b8 0 dc {vdd/2} ac 0
Vb16 b16 0 dc {vdd/2} ac 0
X1 top b0 b1 b2 b4 b8 b16 0 caparray_m
.control
* drive the common plate, every switch-side net held
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let c0 = abs(i(Vb0)) * scale
let c1 = abs(i(Vb1)) * scale
let c2 = abs(i(Vb2)) * scale
let c4 = abs(i(Vb4)) * scale
let c8 = abs(i(Vb8)) * scale
let c16 = abs(i(Vb16)) * scale
let top = abs(i(Vtop)) * scale - c0 - c1 - c2 - c4 - c8 - c16
echo "cap_c0_ff = $&c0"
echo "cap_c1_ff = $&c1"
echo "cap_c2_ff = $&c2"
echo "cap_c4_ff = $&c4"
echo "cap_c8_ff = $&c8"
echo "cap_c16_ff = $&c16"
echo "parasitic_top_ff = $&top"

* drive each switch-side net alone
alter Vtop ac = 0
alter Vb0 ac = 1
ac lin 1 1meg 1meg
let p0 = abs(i(Vb0)) * ac1.scale - ac1.c0
echo "parasitic_c0_ff = $&p0"
alter Vb0 ac = 0
alter Vb1 ac = 1
ac lin 1 1meg 1meg
let p1 = abs(i(Vb1)) * ac1.scale - ac1.c1
echo "parasitic_c1_ff = $&p1"
alter Vb1 ac = 0
alter Vb2 ac = 1
ac lin 1 1meg 1meg
let p2 = abs(i(Vb2)) * ac1.scale - ac1.c2
echo "parasitic_c2_ff = $&p2"
alter Vb2 ac = 0
alter Vb4 ac = 1
ac lin 1 1meg 1meg
let p4 = abs(i(Vb4)) * ac1.scale - ac1.c4
echo "parasitic_c4_ff = $&p4"
alter Vb4 ac = 0
alter Vb8 ac = 1
ac lin 1 1meg 1meg
let p8 = abs(i(Vb8)) * ac1.scale - ac1.c8
echo "parasitic_c8_ff = $&p8"
alter Vb8 ac = 0
alter Vb16 ac = 1
ac lin 1 1meg 1meg
let p16 = abs(i(Vb16)) * ac1.scale - ac1.c16
echo "parasitic_c16_ff = $&p16"
.endc
.end
