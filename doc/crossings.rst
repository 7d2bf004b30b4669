Runs at the crossings
=====================

Each block's shortest bench is run once, outside CI, at every crossing of the specification's ranges: the three process corners of the configuration, each at both supply limits and at -40 C and 85 C. The runs use the extracted netlists that ``make check`` signs off, and the command is given with each table so that you can repeat it.

Diff pair
---------

``signoff sim signoff/primitives_sky130.toml diffpair_id --at vdd=1.62,1.98 --at temp=-40,85`` and the same on ``primitives_sg13g2.toml`` with ``--at vdd=1.08,1.32``, run at the commit that added the SG13G2 primitives.

.. list-table::
   :header-rows: 1

   * - Kit
     - diffpair_m_current (uA)
     - Row
     - diffpair_m_imbalance (%)
     - Row
   * - SKY130
     - 35.0 to 195.8
     - 39 to 245, missed at ss, -40 C, 1.62 V
     - 0.094 to 0.251
     - at most 0.4, met
   * - SG13G2
     - 85.4 to 362.7
     - 74 to 496, met
     - 0.041 to 0.129
     - at most 0.2, met

The SKY130 current row is set from the square-law estimate at the three corners of the configuration, where ss is hot. At ss with -40 C and 1.62 V the threshold is higher and the gate sits at 0.81 V, so the current falls to 35.0 uA. The kit tables hold no sweep at that crossing, so the row is not widened. The case is listed in ``signoff/pending`` under ``crossings:sky130``.

Mirror
------

``signoff sim signoff/primitives_sky130.toml mirror_ratio --at vdd=1.62,1.98 --at temp=-40,85`` and the same on ``primitives_sg13g2.toml`` with ``--at vdd=1.08,1.32``, run at the commit that added the mirror.

.. list-table::
   :header-rows: 1

   * - Kit
     - mirror_m_ratio
     - Row
   * - SKY130
     - 4.0015 to 4.0021
     - 3.96 to 4.04, met
   * - SG13G2
     - 4.0001 to 4.0003
     - 3.96 to 4.04, met

Cap array
---------

``signoff sim signoff/primitives_sky130.toml caparray_c --at vdd=1.62,1.98 --at temp=-40,85`` and the same on ``primitives_sg13g2.toml`` with ``--at vdd=1.08,1.32``, run at the commit that added the cap array.

.. list-table::
   :header-rows: 1

   * - Kit
     - caparray_s_ratio
     - caparray_s_a_value and b_value (fF)
     - Rows
   * - SKY130
     - 0.99941 to 0.99955
     - 273.9 to 360.9
     - 0.995 to 1.005 and 261 to 369, met
   * - SG13G2
     - 0.9994 to 0.9995
     - 719.2 to 877.3
     - 0.995 to 1.005 and 715 to 925, met

Resistor array and switch quad
------------------------------

``signoff sim signoff/primitives_sky130.toml resarray_r --at vdd=1.62,1.98 --at temp=-40,85``, the same for ``switchquad_ron``, and both on ``primitives_sg13g2.toml`` with ``--at vdd=1.08,1.32``, run at the commit that added them.

.. list-table::
   :header-rows: 1

   * - Kit
     - resarray_s values (kOhm)
     - switchquad_m_ron (Ohm)
     - switchquad_m_path_difference (%)
   * - SKY130
     - 339.75 to 459.7, met
     - 653 to 53,330, missed at ss and at tt with -40 C and 1.62 V (19,176 at tt, 53,330 at ss, past 8,700)
     - 0.054 to 2.85, met
   * - SG13G2
     - 131.35 to 290.56, met
     - 467 to 14,263, missed at ss with -40 C and 1.08 V (past 4,500)
     - 0.0057 to 0.125, met

The resistor ratio read 1 at every crossing on both kits. The quad is complementary. An NMOS-only quad read 54.7 kOhm (SKY130) and 22.8 kOhm (SG13G2) at the same crossings, and the complementary one still has too little overdrive there, because both of its devices sit near threshold at VCM with the lowest supply and -40 C. The case is listed in ``signoff/pending``.

OTA
---

``signoff sim signoff/dsm_sky130.toml ota1_ac --at vdd=1.62,1.98 --at temp=-40,85``, the same for ``ota2_ac``, and both on ``dsm_sg13g2.toml`` with ``--at vdd=1.08,1.32``, each with ``--out`` into a folder of ``build/xc/``, run on the OTAs placed by the block floorplanner. The same runs were repeated on a configuration copied into ``build/xc/`` whose two extremes swap their RC corners, so that ss runs with the highest RC and ff with the lowest. Each table gives the range over the twelve crossings of a set and, for a missed row, where the worst one lies.

The three corners with both supply limits and both temperature ends:

.. list-table::
   :header-rows: 1

   * - Kit and OTA
     - gain (dB)
     - unity-gain frequency (MHz)
     - phase margin (deg)
     - supply current (uA)
   * - SKY130 ota1
     - 74.9 to 80.1, met
     - 2.62 to 4.95, met
     - 62.5 to 69.4, met
     - 18.4 to 26.5, met
   * - SKY130 ota2
     - 70.5 to 75.4, met
     - 7.85 to 13.25, met
     - 67.9 to 72.6, met
     - 29.2 to 42.2, met
   * - SKY130 ota2 at ss, -40 C, 1.98 V
     - no value, false operating point
     - no value
     - no value
     - no value
   * - SG13G2 ota1
     - 53.7 to 63.4, missed everywhere
     - 2.42 to 4.94, missed at ff, 85 C, 1.08 V
     - 62.1 to 73.3, met
     - 23.0 to 36.9, missed at ss, -40 C, 1.32 V
   * - SG13G2 ota2
     - 55.2 to 64.1, missed at 85 C
     - 6.91 to 13.91, missed at 85 C, worst at ff and 1.08 V
     - 63.3 to 69.1, met
     - 32.8 to 52.3, missed at ss, -40 C, 1.32 V

ss with the highest RC and ff with the lowest, at both supply limits and both temperature ends:

.. list-table::
   :header-rows: 1

   * - Kit and OTA
     - gain (dB)
     - unity-gain frequency (MHz)
     - phase margin (deg)
     - supply current (uA)
   * - SKY130 ota1
     - 74.7 to 80.9, met
     - 2.70 to 4.76, met
     - 56.9 to 75.6, missed at ff, 85 C, 1.62 V
     - 18.4 to 26.4, met
   * - SKY130 ota2
     - 69.8 to 76.3, met
     - 7.84 to 14.10, met
     - 62.4 to 79.8, met
     - 29.2 to 42.8, met
   * - SG13G2 ota1
     - 53.9 to 62.7, missed everywhere
     - 2.47 to 5.57, missed at ss, 85 C, 1.08 V
     - 57.6 to 77.2, missed at ff, 85 C, 1.08 V
     - 23.0 to 36.8, missed at ss, -40 C, 1.32 V
   * - SG13G2 ota2
     - 55.4 to 63.4, missed at 85 C
     - 6.84 to 14.89, missed at 85 C, worst at ss and 1.08 V
     - 59.0 to 73.1, missed at ff, 85 C, 1.08 V
     - 32.8 to 52.2, missed at ss, -40 C, 1.32 V

The ota2 rows are of the OTA2s drawn again by the sizing with the fitted OTAs (Modulator sizing), with C2 at 0.57 pF on SKY130 and 1.18 pF on SG13G2, run again in the same way at the commit that made that sizing. The SKY130 ota2, whose output stage is now designed for 22 MHz, meets every row where it settles, including the phase margin at ff with the lowest RC, which read 59.3 degrees before. At ss, -40 C and 1.98 V its ac bench settles at a false operating point (supply current reversed, output common mode at 2.13 V), and the bench's check refuses to read the figures there, so that crossing gives no value. The ota1 rows are unchanged, because neither OTA1 was drawn again.

The first OTA layouts (a613fd2) gave the same rows met and missed at every crossing. The placed OTAs carry less wiring capacitance, so every phase margin at ff with the lowest RC rose, by 0.9 to 2.6 degrees, though none reaches 60.

The common-mode phase margin, the noise and the saturation margins held their rows at every crossing, except the SG13G2 ota1 noise, which is listed at the corners too.

The first crossings found the unity-gain frequency short at ff with 85 C on both SKY130 OTAs (2.29 and 6.79 MHz), because the input pair sits in weak inversion, where gm1 falls with temperature, while the configured ff corner is cold. The OTAs were mended by a larger design frequency of gm1 over Cc, with a larger nulling resistor on OTA1 and a larger output stage and a lower sense resistance on OTA2 to keep the phase and common-mode margins. The tables above are of the mended OTAs. The phase margin at ff with the lowest RC then falls under 60 degrees, because Cc is smallest there while gm1 is largest. On the first layouts a larger nulling resistor lifted SKY130 ota1 to 59.5 degrees there but took ota2 to 47.8 degrees, so it was not kept.

On SG13G2 the supply current rises to 1.6 times its design at ss and -40 C, because the bias row's fingers are 0.35 um wide and the output sinks 6 um, so the narrow-width shift of the threshold sets the mirror ratio high. Wider bias fingers were tried and raised the current further, since the sizing then draws more sink fingers. Every case here is listed in ``signoff/pending`` under ``crossings:sky130`` and ``crossings:sg13g2``.

The first ff run at 85 C and 1.98 V of the SKY130 ota2 settled at a false operating point, with the supply current reversed. The ac bench now starts its outputs at VCM with a ``.nodeset``, and the swing bench, which settles wrongly with it, has none.
