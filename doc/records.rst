Records
=======

Runs kept outside CI, and the attempts made on rows that are still open. Every figure is from the
schematic with estimated wire loads. ``bench`` runs are ``signoff sim`` on signoff/gotab.toml at
the corner named, and ``signoff run`` is the whole configuration.

Drive window
------------

The fixed drive must sit between the drive at which slow_hot gives 11 dBm and the drive at which
fast_cold reaches 1 dB of compression or 2.2 V of peak Vce. We ran rf_hi at each edge with only the
available power changed.

.. list-table::
   :header-rows: 1

   * - Drive
     - Corner
     - Output
     - Peak Vce
     - compression_db
   * - -13.5 dBm
     - slow_hot
     - 11.29 dBm
     - 1.79 V
     - -7.27 dB
   * - -12 dBm (fixed)
     - slow_hot
     - 12.74 dBm
     - 1.91 V
     - -7.22 dB
   * - -12 dBm (fixed)
     - fast_cold
     - 13.05 dBm
     - 2.01 V
     - -5.15 dB
   * - -10 dBm
     - fast_cold
     - 14.80 dBm
     - 2.19 V
     - -4.90 dB

The window runs from about -13.8 dBm to just above -10 dBm, so it is about 3.8 dB wide, and the
fixed drive of -12 dBm leaves 1.8 dB below it and 2 dB above it. The -12 dBm rows come from
signoff run, the others from rf_hi with only the available power changed. Compression stays negative over
the whole window because the output stage expands, so peak Vce sets the upper edge.

Low-range overdrive
-------------------

``make overdrive`` applies the fixed drive in the low range at fast_cold (bench overdrive_lo).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Output
     - 9.28 dBm
   * - Peak Vce of any output finger
     - 1.82 V
   * - Mean base current of a group B finger
     - -0.13 uA
   * - Mean base current of a group A finger
     - 2.1 uA

Group B's fingers are off, and their bases leak a small reverse current that the 2 kohm pull-down
carries with under 1 mV of drop, so they stay well away from breakdown.

Attempts on open rows
---------------------

boost_settle (at most 10 ns)
   1. The second pole's resistor went from 4.1 kohm to 290 ohm, since the mirror gates add about
      3 pF. rf_hi at tt went from 26.7 ns to 13.5 ns.
   2. The sense-node capacitor went from 3 pF to 1.35 pF. rf_hi at tt read 12.8 ns. After the
      fast first step, v(avg) still creeps by about 10 mV over 10 to 25 ns.
   3. We looked for the creep. A run with the npn13G2 self-heating switched off (selft = 0 on
      every instance) settled no faster (12.7 ns at tt), nor did one with the package removed
      (13.3 ns) or with 30 pF from the reference gate line to vcc (11.3 ns). With the later
      stability fixes signoff run read 11.7 ns at tt, 9.9 ns at slow_cold, 16.0 ns at slow_hot and
      8.2 ns at fast_cold.
   4. With the boost held by 10 nF the supply current still crept, so the creep came from the
      signal path. The driver's feedback capacitor went from 2 pF to 0.49 pF, which cut its
      recharge time constant from 2.6 ns to 0.6 ns. signoff run reads 7.0 ns at tt, 5.3 ns at
      slow_cold, 8.9 ns at slow_hot and 5.8 ns at fast_cold, so the row is met.

gain_lo (at least 10 dB)
   1. The input match and the driver's feedback resistor were swept together for the best
      low-range gain with K above 1 in both ranges (first cut at tt: 11.2 dB).
   2. The driver keeps nearly its high-range current in the low range (1.4 mA against the
      0.8 mA first budgeted), which is worth about 3 dB of low-range gain at 0.35 mA of iq_lo.
   3. Group A's low-range current was raised by 0.38 mA. sparam at slow_hot read 9.45 dB against
      8.10 dB, but iq_lo at tt would exceed 4 mA, so the change was not kept. Taking the same
      current from the driver instead lost gain (7.93 dB at slow_hot).
   signoff run now reads 8.04 dB at slow_hot and 10.73 dB at tt.
