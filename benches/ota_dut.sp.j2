* supplies, the DUT's own supply pin apart from the bias source
Vdd vdd 0 {vdd}
Vsupply vdd vdd_ota 0
Ibias vdd ibias {{ ibias }}
Vcm vcm 0 {vdd/2}

* servo holding the differential output at its DC target
* It reads the outputs through a low-pass, so it is quiet at signal frequencies and the inputs need no
* inductors, which next to the servo's gain leave ngspice's AC solution garbled above 100 MHz. It keeps
* the inputs within 0.1 V of each other, because with a wider range the operating point can settle with
* the outputs past the rails.
Eread read 0 outp outn 1
Lread read readf 1e12
Rread readf 0 1 noisy=0
Bservo servo 0 v = 0.1 * tanh(({{ target }} - v(readf)) * 1e4)

* inputs about VCM, the servo's DC plus the differential drive
Vid vid 0 dc 0 ac 1
Binp inp 0 v = v(vcm) + (v(servo) + v(vid)) / 2
Binn inn 0 v = v(vcm) - (v(servo) + v(vid)) / 2

Xdut inp inn outp outn vcmin ibias vdd_ota 0 {{ cell }}
{% for side in ("p", "n") %}

* load of out{{ side }}: parked units to VCM, feedback units in series with the summing node, next stage input
{% for unit in range(1, load.parked + 1) %}
Xpark{{ side }}{{ unit }} out{{ side }} vcm {{ load.mim }} {{ load.mim_size }}
{% endfor %}
{% for unit in range(1, load.feedback + 1) %}
Xfb{{ side }}{{ unit }} out{{ side }} sum{{ side }} {{ load.mim }} {{ load.mim_size }}
{% endfor %}
Csum{{ side }} sum{{ side }} 0 {{ load.summing }}
Rsum{{ side }} sum{{ side }} vcm 1e12 noisy=0
{% for unit in range(1, load.resistors + 1) %}
{% set start = "out" ~ side if unit == 1 else "next" ~ side ~ (unit - 1) %}
{% set end = "vcm" if unit == load.resistors else "next" ~ side ~ unit %}
Xnext{{ side }}{{ unit }} {{ start }} {{ end }} 0 {{ load.res }} {{ load.res_size }}
{% endfor %}
{% if load.next_c %}
Cnext{{ side }} out{{ side }} 0 {{ load.next_c }}
{% endif %}
{% endfor %}

* clamps on the load chains, far outside their working range
* The SKY130 xhigh_po resistance turns negative past some 90 V a unit, so without them the operating
* point can settle with a load chain at kilovolts and the outputs past the rails.
{% for side in ("p", "n") %}
{% for unit in range(1, load.resistors) %}
Dup{{ side }}{{ unit }} next{{ side }}{{ unit }} vcm clamp
Ddown{{ side }}{{ unit }} vcm next{{ side }}{{ unit }} clamp
{% endfor %}
{% endfor %}
.model clamp d is=1e-15 n=40
