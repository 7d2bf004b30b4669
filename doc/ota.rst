Two-stage OTA
=============

Each integrator of the modulator is built around a fully differential two-stage Miller OTA. OTA1 drives integrator 1 and is sized for gain and noise, and OTA2 drives integrator 2 and is sized for bandwidth. Both are composed of the library's primitives alone and are signed off after extraction in ``signoff/dsm_sky130.toml`` and ``signoff/dsm_sg13g2.toml``. The sizing is ``giaprimlib/sizing/ota.py``, the layout and schematic are ``giaprimlib/blocks/ota.py``, and the testbenches are ``benches/ota_ac.sp.j2`` and ``benches/ota_swing.sp.j2`` with the post script ``giaprimlib/measure/ota.py``.

Circuit
-------

The NMOS input pair (M1A, M1B) is fed by the tail MT and loaded by the PMOS sources MLA and MLB, whose gates are driven by the common-mode loop at NC. The second stage is a PMOS common-source pair (MPA, MPB) with NMOS current sinks (MSA, MSB). Each Miller capacitor runs from a first-stage output (XA, XB) through a nulling resistor (RZA, RZB) to its output. The output common mode is sensed by two resistors to CM and compared with VCM by the NMOS pair MQA, MQB on its own tail MTC, whose diode load MD sets NC. The reference MR takes the bias current from the IBIAS pin, and MT, MTC, MSA and MSB mirror it.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - INP, INN
     - differential input, at VCM
   * - OUTP, OUTN
     - differential output
   * - VCM
     - common-mode reference for the output
   * - IBIAS
     - bias current input, 1 uA into the drain of MR
   * - VDD, VSS
     - supply and ground, VSS also on the guard ring

The input pair is NMOS on both kits, because a PMOS pair has no headroom at VCM at the lowest supply. The noise budget is mostly flicker, so the pair is bought with gate area. The output stage carries what gm2 = 2 pi 1.73 f_u C_L needs at the design unity-gain frequency, where C_L is the integrator's feedback units in series with the summing node, all 31 trim units parked, and the next stage's input. The Miller capacitor is set by a design frequency gm1 / 2 pi Cc, and the nulling resistor is k / gm2.

The nulling resistor is not a unit of the modulator's resistor. With one unit (100 kOhm on SKY130) gm1 RZ reaches about 1 at the cold corners, the gain above the zero flattens near unity, and the crossing runs out past the second pole. The first extracted OTAs showed phase margins of 13 to 36 degrees at ff for this reason. Each OTA therefore holds a second resistor array of two strips at a length of their own.

Sizes
-----

The entries in ``design/dsm.yaml`` (``kits.KIT.ota1`` and ``ota2``) set the design frequencies, the nulling-resistor factor k, the sense resistors in units, and each role's length, gm/Id and least finger width. The sizes below are written by ``make`` into ``build/KIT/sizing.json`` (key ``ota``). Widths are per finger.

.. list-table::
   :header-rows: 1

   * - Quantity
     - SKY130 ota1
     - SKY130 ota2
     - SG13G2 ota1
     - SG13G2 ota2
   * - load C_L (pF)
     - 2.64
     - 0.69
     - 6.47
     - 1.53
   * - design unity-gain frequency of the output stage (MHz)
     - 3.5
     - 22
     - 2.15
     - 14
   * - gm1 / 2 pi Cc (MHz)
     - 3.2
     - 9.2
     - 2.5
     - 7.35
   * - Cc (fF) in units
     - 448 in 4
     - 156 in 2
     - 573 in 4
     - 195 in 2
   * - RZ (kOhm), k
     - 49.8, 5
     - 36.4, 6
     - 46.3, 7
     - 30.1, 7
   * - sense resistors (kOhm each)
     - 1000
     - 400
     - 500
     - 500
   * - input pair W/L x fingers (um)
     - 4/4 x 4
     - 2/2 x 4
     - 4/4 x 4
     - 2/4 x 4
   * - loads W/L x fingers (um)
     - 3/4 x 2
     - 0.52/4 x 2
     - 0.45/4 x 2
     - 0.45/4 x 2
   * - bias row W/L x fingers (um)
     - 0.45/2 x 2
     - 0.45/2 x 2
     - 0.35/4 x 2
     - 0.35/4 x 2
   * - output sinks W/L x fingers (um)
     - 7.53/2 x 1
     - 12.37/2 x 1
     - 7.06/4 x 1
     - 5.43/4 x 2
   * - output devices W/L x fingers (um)
     - 12.16/1 x 1
     - 9.99/1 x 2
     - 5.5/0.5 x 2
     - 8.45/0.5 x 2
   * - design supply current (uA)
     - 18.7
     - 29.5
     - 22.2
     - 33.0

A finger is at most 13 um wide on SKY130, because LU.3 holds every P-diffusion within 15 um of an n-tap and a PMOS row's tap lies 1.72 um past its diffusion. On SG13G2 the limit is 10 um, past which the models scale wrongly.

Layout
------

The OTA is placed by the block floorplanner (Block floorplanner). Its rows stack left of the trunk channel in this order, NMOS below PMOS: the input pair with a dummy at each end, the output sinks, the bias row (MR, MT, MTC), the CMFB pair, the output pair, and the loads with the CMFB diode. Only the input pair is matched with dummies. It carries the text "matched" for the layout check, and no other part's branch crosses it. The nulling resistors, the sense resistors and the Miller capacitors go where the floorplanner finds the smallest ring, beside the rows or right of the channel. The Miller array is offered in its own shape only, because its other common-centroid shape (one column of eight units on OTA1) adds eight dummy units. One substrate guard ring encloses the OTA and is tied to the VSS trunk, and every port is a trunk that runs to the ring's top or bottom edge.

In all four OTAs the floorplanner puts every part left of the channel, so the channel runs along the ring's right side, and the output pair is the only row that may stand beside another:

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows running straight into the channel
     - Rows beside another row, branching over it
   * - SKY130 ota1, SG13G2 ota1
     - pair, sinks, bias, CMFB, loads
     - output pair
   * - SKY130 ota2, SG13G2 ota2
     - all six
     - none

Results
-------

Every figure below comes from the extracted cells in ``signoff run`` on both dsm configurations at 2a85a64, with the OTA2s as drawn for the fitted OTAs (section Two-pole fit and the loop). The SKY130 figures are taken in ngspice with the resistors flat over temperature, because ngspice leaves out xhigh_po's declared coefficient (Modulator sizing). The gain, unity-gain frequency and phase margin are read from the open-loop differential response of ``ota_ac``, which holds the outputs at VCM by a servo that is open at signal frequencies and loads each output as in its integrator. The CMFB margin is read from the common-mode loop broken at NC. The noise is the input-referred density averaged over 1.25 to 20 kHz. The swing gain is the differential gain of ``ota_swing`` with each output 0.15 V from its rail at the corner's supply. Values are tt / ss_hot_rcmin / ff_cold_rcmax.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - SKY130 ota1
     - SKY130 ota2
   * - DC gain (dB)
     - 70 / 60
     - 78.2 / 75.0 / 80.1
     - 73.5 / 70.5 / 75.4
   * - unity-gain frequency (MHz)
     - 2.5 / 7.5
     - 3.54 / 3.30 / 4.11
     - 10.4 / 9.57 / 12.4
   * - phase margin (deg)
     - 60
     - 66.2 / 62.5 / 69.4
     - 70.6 / 68.1 / 72.4
   * - CMFB phase margin (deg)
     - 45
     - 61.7 / 58.3 / 64.8
     - 57.7 / 53.6 / 61.0
   * - noise (nV/rtHz)
     - 130 / 200
     - 112.8 / 128.4 / 97.1
     - 172.9 / 191.8 / 155.2
   * - swing gain (dB)
     - 50 / 40
     - 59.7 / 51.9 / 67.3
     - 55.7 / 48.3 / 63.2
   * - input pair margin (mV)
     - 50
     - 284 / 195 / 366
     - 298 / 210 / 381
   * - tail margin (mV)
     - 50
     - 175 / 101 / 245
     - 161 / 86 / 232
   * - supply current (uA)
     - 30 / 50
     - 22.1 / 25.5 / 18.8
     - 35.3 / 41.1 / 29.7

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - SG13G2 ota1
     - SG13G2 ota2
   * - DC gain (dB)
     - 70 / 60
     - 58.5 / 53.7 / 63.4, missed
     - 59.6 / 55.2 / 64.1, missed at tt and ss
   * - unity-gain frequency (MHz)
     - 2.5 / 7.5
     - 3.25 / 2.75 / 4.94
     - 9.09 / 7.58 / 13.9
   * - phase margin (deg)
     - 60
     - 68.8 / 62.1 / 72.0
     - 67.5 / 63.3 / 65.1
   * - CMFB phase margin (deg)
     - 45
     - 73.2 / 70.2 / 76.9
     - 58.2 / 57.3 / 57.2
   * - noise (nV/rtHz)
     - 90 / 150
     - 97.8 / 119.0 / 74.5, missed
     - 111.5 / 135.6 / 85.5
   * - swing gain (dB)
     - 50 / 40
     - 46.6 / 40.1 / 55.7, missed
     - 47.6 / 41.2 / 56.5
   * - input pair margin (mV)
     - 50
     - 237 / 118 / 369
     - 268 / 153 / 394
   * - tail margin (mV)
     - 50
     - 192 / 112 / 269
     - 161 / 76 / 244
   * - supply current (uA)
     - 30 / 50
     - 28.0 / 29.5 / 26.0
     - 39.9 / 42.4 / 36.5

On SG13G2 two stages of low-voltage devices at 1.08 V do not reach the DC gain. Shorter and wider input devices were tried and gave 51.6 to 54.4 dB at ss. Cascodes on the first stage, at schematic level with an ideal gate voltage, gave 73 to 76 dB at 0.75 V, but 0.65 V and 0.85 V fail, and no bias that holds this window over the corners was built. The OTA1 noise was tried at L 2 um (117.1 nV/rtHz), at 8 um a finger (109.3, with the phase margin down to 58.4 degrees) and with the loads at gm/Id 5 (117.4). Each miss is listed in ``signoff/pending`` with its best figure. Placed again by the floorplanner, every OTA met and missed the same rows as in its first layout. Its DC gain, noise, swing gain, saturation margins and current did not change to the precision of these tables, its unity-gain frequency moved by under 2%, and its phase margin rose by 0.8 to 5.1 degrees, because its wiring carries about a fifth less capacitance. The common-mode margin of the SG13G2 ota2 rose by 4.8 to 6.7 degrees, and that of the SKY130 ota2 moved by under 0.5 degrees. That comparison is of the OTA2s before their redraw.

Area, device count and simulation cost
--------------------------------------

The areas are signoff's figures, the outer edge of the guard ring, and the utilization is the layout report's (the area of the placed instances over the area inside the ring). The first four columns compare the layout placed by the block floorplanner with the first layout (a613fd2), whose area is the issue's reference: each OTA must stay within 0.6 of it. Every finger and dummy of the extracted OTA is a device that every modulator run pays for, and the architecture budgets 30 MOS devices for each OTA. The placement changes no device.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area at a613fd2 (um2)
     - Area now (um2)
     - Ratio
     - Utilization
     - MOS devices
     - All devices
     - Wiring (fF), a613fd2 / now
   * - SKY130 ota1
     - 11,331
     - 3,298
     - 0.29
     - 0.682
     - 28
     - 72
     - 389 / 318
   * - SKY130 ota2
     - 7,611
     - 2,123
     - 0.28
     - 0.628
     - 30
     - 58
     - 262 / 214
   * - SG13G2 ota1
     - 13,273
     - 4,948
     - 0.37
     - 0.685
     - 30
     - 74
     - 475 / 379
   * - SG13G2 ota2
     - 10,539
     - 3,605
     - 0.34
     - 0.702
     - 32
     - 72
     - 440 / 345

The cost is measured by ``scripts/block_cost.py KIT CELL``, which runs the extracted OTA as an integrator with the kit's R1, driven by an NRZ square wave at half the clock, for 256 periods at tt (16.9 points a period). A figure a point holds only for the machine that made it: at the OTAs' first commit these cells read 0.563, 0.358, 0.457 and 0.512 ms a point on another machine. The table gives the median of three runs of each layout on one machine, made one at a time and alternating between a worktree of a613fd2 and the commit that placed the OTAs with the floorplanner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Parasitic capacitors, a613fd2 / now
     - Cost a point at a613fd2 (ms)
     - Cost a point now (ms)
     - Change
   * - SKY130 ota1
     - 152 / 199
     - 0.807
     - 0.855
     - +6%
   * - SKY130 ota2
     - 107 / 137
     - 0.499
     - 0.544
     - +9%
   * - SG13G2 ota1
     - 305 / 371
     - 0.507
     - 0.617
     - +22%
   * - SG13G2 ota2
     - 303 / 365
     - 0.577
     - 0.674
     - +17%

The sizing with the fitted OTAs drew both OTA2s again for their smaller C2 (section Two-pole fit and the loop). The SKY130 ota2 is now 2,153 um2 at a utilization of 0.629, with 30 MOS of 58 devices and 0.550 ms a point, and the SG13G2 ota2 3,544 um2 at 0.710, with 32 MOS of 72 devices and 0.710 ms a point, each from one run of ``scripts/block_cost.py`` at the commit that brought in the fitted OTAs. The tables above are of the OTA2s before that change, and the OTA1s are unchanged.

The placed OTAs carry about a fifth less wiring capacitance but 20 to 31% more parasitic capacitors, because branches now pass over parts and couple to the rails under them, and each capacitor is one more element at every time point. The cost of the extracted modulator rises with them, and the loop issue's cost table must be measured on these cells. The SG13G2 ota2 is two devices over its budget, because its output sinks need two fingers under the 10 um limit.

Two-pole fit and the loop
-------------------------

``scripts/ota_fit.py`` fits A(s) = A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)) to each extracted OTA's differential response at each corner, from the lowest frequency up to three times its unity-gain frequency. It then runs the behavioural loop with both OTAs replaced by their fits at one corner, at the sized DAC2 weight and with DAC2 re-tuned, and compares the expected worst of ten starts with the ideal-OTA loop. A negative zero lies in the right half-plane. The figures below are from that script at the commit that added the OTAs.

.. list-table::
   :header-rows: 1

   * - OTA and corner
     - A0 (dB)
     - p1 (Hz)
     - p2 (MHz)
     - z (MHz)
     - fit error
   * - SKY130 ota1 tt / ss / ff
     - 78.2 / 75.0 / 80.1
     - 439 / 607 / 383
     - 15.1 / 11.1 / 25.4
     - -17.1 / -16.9 / -15.0
     - 1.3 / 2.7 / 12.0 %
   * - SKY130 ota2 tt / ss / ff
     - 72.1 / 69.1 / 74.1
     - 2476 / 3305 / 2143
     - 40.4 / 34.2 / 47.3
     - -42.4 / -44.0 / -40.4
     - 19.0 / 8.9 / 31.9 %
   * - SG13G2 ota1 tt / ss / ff
     - 58.5 / 53.7 / 63.4
     - 4288 / 6659 / 3006
     - 7.99 / 4.74 / 17.7
     - -1340 / +94.0 / -30.0
     - 4.6 / 5.9 / 18.3 %
   * - SG13G2 ota2 tt / ss / ff
     - 60.1 / 55.8 / 64.4
     - 9150 / 13280 / 6798
     - 27.6 / 18.4 / 42.5
     - -59.7 / -64.8 / -48.1
     - 4.3 / 0.7 / 27.3 %

Five of the twelve fits are poor (over 10 %), because the extracted response has more than two poles near its crossing. Their unity-gain frequencies and phase margins are rough, and so is the loop built on them. Expected worst of ten starts, 16 sets of ten, in dB against the ideal-OTA loop with the same DAC2 treatment:

.. list-table::
   :header-rows: 1

   * - Kit
     - ideal OTAs, sized / re-tuned
     - fitted tt
     - fitted ss_hot_rcmin
     - fitted ff_cold_rcmax
   * - SKY130
     - 71.53 / 71.57
     - -1.01 / -0.21
     - -0.96 / -0.88
     - -1.08 / -0.26
   * - SG13G2
     - 71.48 / 71.71
     - -1.91 / -0.12
     - -1.79 / -0.48
     - -1.07 / -0.50

With DAC2 re-tuned (to 1.8 to 2.0 c) the fitted OTAs keep the expected worst of ten within 0.5 dB of the ideal loop at every corner except SKY130 at ss_hot_rcmin, where they lose 0.88 dB. At the sized weight of 1.5 c they lose about 1 dB on SKY130 and up to 1.9 dB on SG13G2.

The sizing now runs the loop with these fits. ``make ota-fits`` writes each corner's fit to ``design/ota_fits.yaml`` from the last signoff runs, and the sizing judges the loop by the worst of fifty starts with them (Modulator sizing, section Worst of fifty starts). The fits name the OTAs that they came from, so a sizing that redraws an OTA is caught. Moving DAC2 to 24/13 c and the noise zero to 13 kHz raised c, which makes C2 smaller, so OTA2 was drawn again on both kits. C2 is now 0.57 pF on SKY130 and 1.18 pF on SG13G2, against 0.63 and 1.36 pF before. The SKY130 OTA2's design frequency of its output stage went from 16 to 22 MHz, because at an intermediate sizing with C2 of 0.44 pF its output current fell and its phase margin at ff_cold_rcmax fell to 57.8 degrees. The fit table above is of the OTAs before that change.

OTA2's bandwidth was chosen with the same model before layout (``scripts/ota_bandwidth.py``): with DAC2 re-tuned, the expected worst of ten stays within 0.5 dB of the ideal loop from an OTA2 unity-gain frequency of about 7.5 to 10 MHz on, so the row asks for 7.5 MHz rather than the 20 MHz first planned.

Crossings
---------

The ac bench was run at the crossings of the specification's ranges. The results and the misses are in Runs at the crossings, section OTA.
