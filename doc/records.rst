Records
=======

Runs kept outside CI, and the attempts made on rows. Unless a section says otherwise, the figures
come from ``signoff sim signoff/gotab.toml BENCH --corner CORNER`` on the committed design, with
gotab_power and gotab_boost extracted (capacitance only) and the other cells schematic.

Drive window
------------

The fixed drive must sit between the drive at which slow_hot gives 11 dBm and the drive at which
fast_cold reaches 1 dB of compression or 2.2 V of peak Vce. ``make window`` runs rf_hi with only
the available power changed (bench rf_window).

.. list-table::
   :header-rows: 1

   * - Drive
     - Corner
     - Output
     - Peak Vce
     - compression_db
   * - -13.5 dBm
     - slow_hot
     - 10.47 dBm
     - 1.70 V
     - -7.76 dB
   * - -13 dBm
     - slow_hot
     - 11.20 dBm
     - 1.75 V
     - -7.99 dB
   * - -12 dBm (fixed)
     - slow_hot
     - 12.41 dBm
     - 1.84 V
     - -8.19 dB
   * - -12 dBm (fixed)
     - fast_cold
     - 12.50 dBm
     - 1.90 V
     - -6.47 dB
   * - -9.5 dBm
     - fast_cold
     - 15.01 dBm
     - 2.14 V
     - -6.48 dB
   * - -9 dBm
     - fast_cold
     - 15.34 dBm
     - 2.18 V
     - -6.30 dB
   * - -9 dBm
     - tt
     - 15.20 dBm
     - 2.13 V
     - -6.39 dB

With the four active cells drawn and the driver's feedback doubled (design of commit 4762320,
``signoff sim signoff/gotab.toml rf_window``), slow_hot reads 10.28 and 10.96 dBm at -14 and
-13.5 dBm, and 12.55 dBm at the fixed drive, and fast_cold reads 2.19 V and 2.22 V of peak Vce at
-10 and -9.5 dBm. The window now runs from about -13.45 to about -9.8 dBm, and the fixed drive of
-12 dBm stays 1.45 dB above its lower edge. The table above is the earlier design's, with
gotab_power and gotab_boost extracted.

The window runs from about -13.1 dBm to above -9 dBm, at least 4.1 dB wide. After the changes to
the replica bypass, the supply decoupling and the driver's bias its lower edge rose from about
-13.8 dBm, and the fixed drive of -12 dBm stays inside it, 1.1 dB above the lower edge. We kept
it frozen. Compression stays negative over the window because the output stage expands, so peak
Vce sets the upper edge.

Replica bypass and supply decoupling
------------------------------------

rf_hi at fast_cold and slow_hot and boost_cut at tt, before and after the bypass change. The first
cut's figures are on the schematic with estimated wire loads, the middle rows on the schematic, and
the last ones are the committed design with both drawn cells extracted.

.. list-table::
   :header-rows: 1

   * - Design
     - Output fast_cold / slow_hot
     - Peak Vce fast_cold / slow_hot
     - Settling fast_cold / slow_hot
     - Benefit at tt
   * - First cut (1.35 and 2.4 pF bypass, 17 pF on vcc)
     - 13.05 / 12.74 dBm
     - 2.01 / 1.91 V
     - 5.8 / 8.9 ns
     - 0.89 dB
   * - Eight times the bypass, first cut's vcc
     - 13.32 / 12.84 dBm
     - 2.01 / 1.91 V
     - 6.3 / 9.6 ns
     - 0.59 dB
   * - Committed (2.0 and 3.6 pF, 109 pF on vcc, driver at 1.25 mA)
     - 12.50 / 12.41 dBm
     - 1.90 / 1.84 V
     - 5.8 / 6.3 ns
     - 0.94 dB

With eight times the bypass the replica nodes carried 21 and 31 mV of carrier at fast_cold and sat
12 to 13 mV above idle at the drive, against 145 to 159 mV and a sag below idle in the first cut.
The committed design carries 60 to 95 mV on the replica nodes and 38 to 46 mV on vcc, and the
replica nodes sit 3 to 19 mV above idle at the drive.

Crossings
---------

Each block's shortest benches at the crossings of the specification's ranges, ``make crossings``.
slow_cold is a corner of signoff/gotab.toml; the others are in bench/crossings.toml (fast_low_hot:
ff at 1.14 V and 85 C with bcs passives; ss_passives_bcs: ss transistors with res, cap and hbt at
bcs; ff_passives_wcs: ff transistors with them at wcs, both at 1.2 V and 27 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_low_hot
     - ss_passives_bcs
     - ff_passives_wcs
   * - iq_hi / iq_lo (mA)
     - 7.87 / 3.63
     - 8.37 / 4.08
     - 8.30 / 3.64
     - 7.99 / 4.00
   * - Gain high / low (dB)
     - 18.99 / 13.36
     - 15.44 / 10.16
     - 16.81 / 10.54
     - 18.06 / 13.06
   * - K least, high / low
     - 2.37 / 1.60
     - 3.08 / 2.17
     - 3.13 / 2.35
     - 2.26 / 1.48
   * - Output (dBm)
     - 12.96
     - 13.00
     - 12.93
     - 13.19
   * - PAE (%)
     - 30.0
     - 30.9
     - 29.3
     - 29.4
   * - Peak Vce (V)
     - 1.87
     - 1.84
     - 1.90
     - 1.95
   * - Boost settling (ns)
     - 4.1
     - 8.6
     - 4.2
     - 8.4
   * - Carrier on vcc (mV)
     - 40
     - 48
     - 48
     - 41
   * - Headroom, mean / least (mV)
     - 69 / 22
     - 165 / 113
     - 180 / 127
     - 167 / 120

Every block works at every crossing, and every figure meets its row's limit. The thinnest case is
the low-range gain at fast_low_hot, 10.16 dB against 10 dB. There the bcs rppd lets the
temperature cell's resistor draw more, so the low-range driver current is lower than at slow_hot.
iq_lo is judged at tt only, where it reads 3.88 mA. Both passives crossings settle the boost
within 8.4 ns.

Low-range overdrive
-------------------

``make overdrive`` applies the fixed drive in the low range at fast_cold (bench overdrive_lo).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Output
     - 11.15 dBm
   * - Peak Vce of any output finger
     - 1.87 V
   * - Mean base current of a group B finger
     - -0.23 uA
   * - Mean base current of a group A finger
     - 3.5 uA

Group B's fingers are off, and their bases leak a small reverse current that the 2 kohm pull-down
carries with under 1 mV of drop, so they stay well away from breakdown.

Attempts on rows
----------------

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
   signoff run then read 8.04 dB at slow_hot and 10.73 dB at tt.
   4. The output stage's shunt feedback is switched off in the low range, and the low-range
      driver leg comes from a cell whose current rises with temperature (doc/failures.rst, Low-range
      gain lost when hot). sparam, drawn cells extracted, reads 11.18 dB at slow_hot and 12.33 dB
      at tt, so the row is met.

iq_lo margin (aim: 10% under the 4 mA limit, with gain_lo at least 10.3 dB at every corner)
   The low range's quiescent current is mostly group A (1.72 mA) and the driver (1.45 mA) at tt,
   and both set the low-range gain. Each attempt trades one against the other.

   1. Before the driver was drawn (schematic, ``--schematic``): the temperature cell steepened
      (RT 35 um, MTI 11 fingers), MDL 23 and MAL 3 fingers read iq_lo 3.66 mA but gain_lo
      10.24 dB at slow_hot. With MDL 25 alone, 3.73 mA and 10.68 dB at slow_hot, but 10.03 dB at
      fast_cold. With RT 30 um, MTI 12 and MDL 24, 10.44 dB at slow_hot and 8.74 dB at
      fast_cold. A steeper cell takes current from the cold corners.
   2. With the drawn core and the doubled driver feedback (bias cell as schematic, the other
      three extracted): MDL 23 read iq_lo 3.56 mA and gain_lo 10.46, 11.30 and 11.67 dB at
      slow_hot, fast_cold and tt. The bias cell's extraction costs about 0.3 dB, which leaves
      slow_hot under 10.3 dB.
   3. The same with RT 70 um and MDL 28: iq_lo 3.47 mA, 10.92 dB at slow_hot, but 9.35 dB at
      fast_cold.

   MDL 24 was kept: iq_lo 3.67 mA (8% margin) with 10.91 dB at slow_hot and 11.79 dB at
   fast_cold in the runs of attempt 2. The aim of 10% is not met.

Model sweeps
------------

``make sweeps`` runs the model bench at every corner (gotab_power and gotab_boost extracted) and
sweeps each fitted range from -30 to +5 dBm of available power. P1dB is read against the
small-signal gain and against the peak gain. AM-PM is against the small-signal phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range, boost
     - Small-signal gain
     - Peak gain (at drive)
     - P1dB, small-signal
     - P1dB, peak
     - AM-PM at -12 dBm
     - Output at -12 dBm
   * - tt
     - hi, on
     - 17.80 dB
     - 25.26 dB (-11.9 dBm)
     - 16.05 dBm
     - 15.29 dBm
     - -16.0 deg
     - 13.26 dBm
   * - tt
     - hi, held
     - 17.81 dB
     - 24.42 dB (-11.5 dBm)
     - 14.85 dBm
     - 14.46 dBm
     - -12.4 deg
     - 12.39 dBm
   * - tt
     - lo, on
     - 12.45 dB
     - 22.69 dB (-13.3 dBm)
     - 11.59 dBm
     - 11.05 dBm
     - -22.1 deg
     - 10.43 dBm
   * - tt
     - lo, held
     - 12.45 dB
     - 21.87 dB (-12.7 dBm)
     - 10.30 dBm
     - 10.20 dBm
     - -19.7 deg
     - 9.74 dBm
   * - slow_cold
     - hi, on
     - 19.03 dB
     - 24.79 dB (-12.0 dBm)
     - 15.46 dBm
     - 14.78 dBm
     - -12.3 deg
     - 12.79 dBm
   * - slow_cold
     - hi, held
     - 19.03 dB
     - 24.17 dB (-11.8 dBm)
     - 14.50 dBm
     - 14.09 dBm
     - -8.7 deg
     - 12.17 dBm
   * - slow_cold
     - lo, on
     - 13.41 dB
     - 21.69 dB (-13.3 dBm)
     - 10.88 dBm
     - 10.32 dBm
     - -16.2 deg
     - 9.50 dBm
   * - slow_cold
     - lo, held
     - 13.41 dB
     - 21.19 dB (-12.0 dBm)
     - 9.62 dBm
     - 9.62 dBm
     - -14.3 deg
     - 9.19 dBm
   * - slow_hot
     - hi, on
     - 16.21 dB
     - 24.26 dB (-12.0 dBm)
     - 14.43 dBm
     - 13.87 dBm
     - -15.8 deg
     - 12.26 dBm
   * - slow_hot
     - hi, held
     - 16.21 dB
     - 23.49 dB (-11.7 dBm)
     - 13.30 dBm
     - 13.06 dBm
     - -11.8 deg
     - 11.47 dBm
   * - slow_hot
     - lo, on
     - 11.27 dB
     - 20.35 dB (-12.9 dBm)
     - 9.32 dBm
     - 8.94 dBm
     - -15.5 deg
     - 8.21 dBm
   * - slow_hot
     - lo, held
     - 11.28 dB
     - 19.34 dB (-12.5 dBm)
     - 8.08 dBm
     - 7.95 dBm
     - -14.0 deg
     - 7.28 dBm
   * - fast_cold
     - hi, on
     - 18.03 dB
     - 24.60 dB (-10.5 dBm)
     - 17.15 dBm
     - 16.26 dBm
     - -10.3 deg
     - 12.41 dBm
   * - fast_cold
     - hi, held
     - 18.04 dB
     - 23.60 dB (-10.2 dBm)
     - 15.72 dBm
     - 15.24 dBm
     - -7.8 deg
     - 11.30 dBm
   * - fast_cold
     - lo, on
     - 11.91 dB
     - 23.08 dB (-12.6 dBm)
     - 13.45 dBm
     - 12.53 dBm
     - -22.9 deg
     - 11.04 dBm
   * - fast_cold
     - lo, held
     - 11.93 dB
     - 22.06 dB (-12.1 dBm)
     - 12.32 dBm
     - 11.75 dBm
     - -20.4 deg
     - 10.05 dBm

What the boost buys, boost on minus held, from the same runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at -12 dBm, high / low
     - P1dB, high / low
   * - tt
     - 0.87 / 0.69 dB
     - 1.20 / 1.29 dB
   * - slow_cold
     - 0.62 / 0.31 dB
     - 0.96 / 1.25 dB
   * - slow_hot
     - 0.79 / 0.92 dB
     - 1.13 / 1.24 dB
   * - fast_cold
     - 1.11 / 0.99 dB
     - 1.43 / 1.12 dB

The model's output at the fixed drive against the transistors' step there (agree_db) is 0.13 dB
at tt, 0.17 dB at slow_cold, 0.13 dB at slow_hot and 0.03 dB at fast_cold, the model low at every
corner. The largest AM-AM fit residual is 0.13 dB and the largest AM-PM residual 2.4 deg. The
model's AM-PM past P1dB turns back with the transistors' but is only good to a few degrees there.

Drive sweep against the model
-----------------------------

``make drive-sweep`` runs rf_hi at tt with only the available power changed (bench rf_window) and
compares it with the model of ``make sweeps`` at tt.

.. list-table::
   :header-rows: 1

   * - Drive
     - Output, transistors
     - Output, model
     - PAE, transistors
     - PAE, model
   * - -30 dBm
     - -11.66 dBm
     - -11.70 dBm
     - 0.62%
     - 0.54%
   * - -22 dBm
     - -1.52 dBm
     - -1.69 dBm
     - 4.06%
     - 3.74%
   * - -19 dBm
     - 3.05 dBm
     - 2.88 dBm
     - 8.07%
     - 7.92%
   * - -15 dBm
     - 9.33 dBm
     - 9.30 dBm
     - 18.49%
     - 18.98%
   * - -13 dBm
     - 12.25 dBm
     - 12.12 dBm
     - 26.46%
     - 25.98%
   * - -12 dBm
     - 13.42 dBm
     - 13.26 dBm
     - 30.34%
     - 29.13%
   * - -11 dBm
     - 14.21 dBm
     - 14.17 dBm
     - 33.04%
     - 31.73%
   * - -8 dBm
     - 15.47 dBm
     - 15.57 dBm
     - 36.46%
     - 35.89%
   * - -4 dBm
     - 15.85 dBm
     - 15.99 dBm
     - 36.43%
     - 36.96%

Over the 14 drives run (-30 to -4 dBm) the output differs by at most 0.17 dB (at -19 dBm) and the
PAE by at most 1.32 points (at -11 dBm). Near the fixed drive the supply-current fit reads high
(1.4 mA at -12 dBm, tt), which puts the model's PAE there about 1.2 points low.

Range pins equal
----------------

``make states`` runs both pins high and both pins low at tt (bench states).

.. list-table::
   :header-rows: 1

   * - hi, hi_b
     - Idle current
     - At -12 dBm
   * - 0, 0
     - 0.051 mA
     - -49.6 dBm out, 0.051 mA
   * - 1, 1
     - 10.7 mA
     - 14.3 dBm out, 67.9 mA

Planted fault avg_wire_load
---------------------------

signoff run plants the patch and reruns the model bench at every corner. In ``bash .ci/run`` on a
clean clone of fe4efe5 it read:

.. list-table::
   :header-rows: 1

   * - Corner
     - boost_tau_ns with the slip (high / low)
     - Without it
     - agree_db with the slip
   * - tt
     - 7.21 (5.48 / 7.21)
     - 1.15
     - 0.12 dB
   * - slow_cold
     - 7.20 (5.75 / 7.20)
     - 1.02
     - 0.17 dB
   * - slow_hot
     - 10.53 (8.52 / 10.53)
     - 1.36
     - 0.15 dB
   * - fast_cold
     - 4.34 (3.77 / 4.34)
     - 0.80
     - 0.01 dB

Row boost_memory (at most 3.3 ns) fails at every corner, by the least margin at fast_cold, where
the slip slows the lag 5.4 times. agree_db stays within 0.17 dB, so model_agree could not catch the
slip, because the model is fitted to the faulty circuit as well.

Current densities
-----------------

No check of signoff covers electromigration, so every path of DC current in the drawn cells is
sized by hand against SG13G2 Process Specification, section Maximum Current Densities (Metal1
1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, a contact 0.3 mA, a Via1 to Via4 cut
0.4 mA, a TopVia1 1.4 mA). The currents are the means over 20 to 40 ns of ``make currents``
(bench/currents.sp, 0 V probes on every DC path that leaves a drawn cell, -4 dBm of drive, the
four cells extracted), which read highest at fast_cold:

.. list-table::
   :header-rows: 1

   * - Path
     - High range
     - Low range
   * - gotab_power out (collector feed)
     - 91.5 mA
     - 49.9 mA
   * - gotab_power vss
     - 99.4 mA
     - 50.9 mA
   * - hottest output finger
     - 2.86 mA
     - 6.23 mA
   * - rep_b into gotab_power
     - 7.01 mA
     - 0.01 mA
   * - rep_a into gotab_power
     - 0.87 mA
     - 0.99 mA
   * - gotab_driver out, vss, sense
     - 6.88, 8.69, 1.65 mA
     - 8.30, 10.27, 1.84 mA
   * - gotab_boost boost_b, boost_a, vcc
     - 6.35, 0.80, 8.80 mA
     - 0.00, 0.91, 2.74 mA
   * - gotab_bias ref_b, ref_a, vcc
     - 0.66, 0.07, 0.94 mA
     - 0.00, 0.08, 0.32 mA

The sizes, each with its current and limit beside it in the cell's script:

.. list-table::
   :header-rows: 1

   * - Cell
     - Path
     - Layer and size
     - Limit
   * - gotab_power
     - finger emitter to ballast
     - Metal2, 3.2 um
     - 6.4 mA
   * - gotab_power
     - ballast contacts, each end
     - 3.86 um bar, 11 contacts
     - 3.3 mA
   * - gotab_power
     - finger collector strap
     - Metal1, 3.2 um
     - 3.2 mA
   * - gotab_power
     - emitter and ground bus, its exit and the vss pin
     - TopMetal1, 8 um
     - 120 mA
   * - gotab_power
     - stack under the bus, a slot of two fingers
     - 48 TopVia1, 187 Via1 to Via4 cuts a level
     - 67 mA
   * - gotab_power
     - collector bus, each side
     - TopMetal1, 9 um
     - 135 mA
   * - gotab_power
     - collector join and the out pin
     - TopMetal1, 10 um
     - 150 mA
   * - gotab_power
     - rep_b line, each way
     - Metal2, 1.6 um
     - 3.2 mA (short, see below)
   * - gotab_driver
     - QD collector strap
     - Metal1, 1.28 um, 42 Via1 and 42 Via2
     - 1.28 mA
   * - gotab_driver
     - out bus and vss bus
     - Metal3, 6 um
     - 12 mA
   * - gotab_driver
     - out and vss pins
     - TopMetal1 6.8 um on 156 cuts a level and 49 TopVia1
     - 62 mA
   * - gotab_driver
     - sense track
     - Metal3, 1.5 um
     - 3 mA
   * - gotab_boost
     - boost_b track
     - Metal2, 3.0 um
     - 6.0 mA (short, see below)
   * - gotab_boost
     - diode track
     - Metal2, 0.8 um
     - 1.6 mA (short, see below)
   * - gotab_boost
     - vcc strap and riser, each row
     - Metal2 and Metal3, 2.2 um
     - 4.4 mA
   * - gotab_boost
     - RS contacts, each end
     - 1.86 um bar, 6 contacts
     - 1.8 mA (short in the low range)
   * - gotab_bias
     - vcc straps and riser
     - Metal2 and Metal3, 1.0 um
     - 2.0 mA
   * - gotab_bias
     - ref_b track
     - Metal2, 0.8 um
     - 1.6 mA

The first sizing used the currents of the design before the driver's feedback was doubled, which
raised the sense current and with it the boost's and replica B's. Four paths are short of the
currents above and stand in signoff/pending: the boost_b and diode tracks of gotab_boost, the
rep_b lines of gotab_power and, in the low range only, the output fingers of group A, whose
6.2 mA exceeds the PCell's own emitter plate. The vcc strap and riser of gotab_boost carry 4.40
against 4.4 mA.

CPU time of the benches
-----------------------

With the four active cells extracted and the bias and boost arrays folded, on the design of
commit 4762320 (``/usr/bin/time`` around ``signoff sim signoff/gotab.toml BENCH --corner tt -j 1``,
user and system time of every child, on an 8-core machine shared with other runs):

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - CPU-minutes
   * - rf_hi
     - 1.2
   * - idle with its 30 mismatch samples
     - 5.3
   * - model (four ngspice runs)
     - 9.7

The whole ``signoff run signoff/gotab.toml``, with its two faults, took 78 CPU-minutes and
12.6 minutes of wall time on eight cores. Before the arrays were folded, rf_hi at slow_hot ran past
signoff's 30-minute limit (doc/failures.rst).
