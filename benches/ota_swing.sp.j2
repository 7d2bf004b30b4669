{{ cell }} small-signal differential gain with OUTP held 0.15 V under VDD and OUTN 0.15 V over ground
{% include "ota_dut.sp.j2" %}

* VCM pin moved by a second servo, within 0.1 V, so that the output common mode sits at VCM
Bcmread cmread 0 v = (v(outp) + v(outn)) / 2
Lcmread cmread cmreadf 1e12
Rcmread cmreadf 0 1 noisy=0
Bcmservo vcmin 0 v = v(vcm) + 0.1 * tanh((v(vcm) - v(cmreadf)) * 1e4)

* Start the operating point at the held outputs, because the servos also admit a state with both outputs past the rails
.nodeset v(outp)={vdd - 0.15} v(outn)=0.15

.control
set wr_singlescale
set wr_vecnames

* outputs at the swing, common mode at VCM
op
let outp_held = v(outp)
let outn_held = v(outn)
let hold = max(abs(v(outp) - v(vdd) + 0.15), abs(v(outn) - 0.15)) * 1e3
let shift = (v(vcmin) - v(vcm)) * 1e3
echo "swing_outp_v = $&outp_held"
echo "swing_outn_v = $&outn_held"
echo "swing_hold_mv = $&hold"
echo "swing_vcm_shift_mv = $&shift"

* differential response at the swing
ac dec 20 1 1k
let vod = v(outp) - v(outn)
wrdata {{ cell }}_swing.data vod
.endc
.end
