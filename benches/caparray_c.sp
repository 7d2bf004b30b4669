caparray_s capacitance of each capacitor at 1 MHz, and what each plate of A sees besides A
Vdd vdd 0 {vdd}
Vta ta 0 dc {vdd/2} ac 1
Vtb tb 0 dc {vdd/2} ac 0
Vba ba 0 dc 0 ac 0
Vbb bb 0 dc 0 ac 0
X1 ta tb ba bb 0 caparray_s
.control
* drive the top plate of A
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let ca = abs(i(Vba)) * scale
let top_extra = abs(i(Vta)) * scale - ca
echo "ca_ff = $&ca"
echo "top_extra_ff = $&top_extra"

* drive the top plate of B
alter Vta ac = 0
alter Vtb ac = 1
ac lin 1 1meg 1meg
let cb = abs(i(Vbb)) * ac1.scale
let ratio = cb / ac1.ca
echo "cb_ff = $&cb"
echo "ratio = $&ratio"

* drive the bottom plate of A
alter Vtb ac = 0
alter Vba ac = 1
ac lin 1 1meg 1meg
let bottom_extra = (abs(i(Vba)) - abs(i(Vta))) * ac1.scale
echo "bottom_extra_ff = $&bottom_extra"
.endc
.end
