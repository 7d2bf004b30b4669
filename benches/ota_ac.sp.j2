{{ cell }} open-loop differential response, common-mode loop, input noise, supply current and saturation margins at VCM
{% include "ota_dut.sp.j2" %}

* outputs start at VCM, and the first Newton pass is skipped
* Without the nodeset the SKY130 ota2 at ff, 85 C and 1.98 V settles at a false operating point, with the supply
* current reversed and the outputs past the rails. With it but without noopiter, the SKY130 ota2 drawn for a C2 of
* 0.57 pF does the same at tt.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.option noopiter

* VCM pin, driven for the common-mode loop
Vcmin vcmin vcm dc 0 ac 0

* common-mode current into both outputs
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* replicas of the input pair and the tail, each terminal set to the DUT's after its operating point
* Sources that follow the DUT's nets while it settles would keep its operating point from converging.
Vrga rga 0 0
Vrgb rgb 0 0
Vrda rda 0 0
Vrdb rdb 0 0
Vrt rt 0 0
Vrnb rnb 0 0
Xrpa rda rga rt 0 {{ replica.pair_a }}
Xrpb rdb rgb rt 0 {{ replica.pair_b }}
Xrt rt rnb 0 0 {{ replica.tail }}

.control
set wr_singlescale
set wr_vecnames

* operating point at VCM, then again with the replicas at the DUT's terminal voltages
op
let gate_a = v(inp)
let gate_b = v(inn)
let drain_a = v(xdut.xa)
let drain_b = v(xdut.xb)
let tail_node = v(xdut.t)
let tail_gate = v(ibias)
alter Vrga dc = $&gate_a
alter Vrgb dc = $&gate_b
alter Vrda dc = $&drain_a
alter Vrdb dc = $&drain_b
alter Vrt dc = $&tail_node
alter Vrnb dc = $&tail_gate
op
let supply = i(Vsupply) * 1e6
let offset = (v(outp) - v(outn)) * 1e3
let common = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let pair_a = (v(rda) - v(rt) - {{ replica.saturation_a }}) * 1e3
let pair_b = (v(rdb) - v(rt) - {{ replica.saturation_b }}) * 1e3
let tail = (v(rt) - {{ replica.saturation_tail }}) * 1e3
echo "supply_ua = $&supply"
echo "output_offset_mv = $&offset"
echo "output_cm_mv = $&common"
echo "margin_pair_a_mv = $&pair_a"
echo "margin_pair_b_mv = $&pair_b"
echo "margin_tail_mv = $&tail"

* open-loop differential response
ac dec 20 1 1g
let vod = v(outp) - v(outn)
wrdata {{ cell }}_dm.data vod

* common-mode loop driven from the VCM pin, which reaches the outputs only through NC
alter Vid ac = 0
alter Vcmin ac = 1
ac dec 20 1 1g
let output = (v(outp) + v(outn)) / 2
let control = v(xdut.nc)
wrdata {{ cell }}_cm.data output control

* return from the output common mode to NC, driven by a current into both outputs with VCM quiet
alter Vcmin ac = 0
alter Iinjp ac = 1
alter Iinjn ac = 1
ac dec 20 1 1g
let output = (v(outp) + v(outn)) / 2
let control = v(xdut.nc)
wrdata {{ cell }}_cm_return.data output control

* input-referred noise over the signal band
alter Iinjp ac = 0
alter Iinjn ac = 0
alter Vid ac = 1
noise v(outp,outn) Vid lin 376 1.25k 20k
setplot previous
wrdata {{ cell }}_noise.data inoise_spectrum
.endc
.end
