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
