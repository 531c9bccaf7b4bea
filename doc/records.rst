Records
=======

Runs kept outside CI, and the attempts made on rows. Unless a section says otherwise, the figures
come from ``signoff sim signoff/gotab.toml BENCH --corner CORNER`` on the committed design, with
the drawn cells extracted (capacitance only) and the three matches schematic. Since gotab_core is
drawn, its whole extraction stands in every row. Folder names such as spread/final_idle_tt name
the run folders of those runs, which stay on the design machine and are not committed.

Drive window
------------

The fixed drive must sit between the drive at which slow_hot gives 11 dBm and the drive at which
fast_cold reaches 1 dB of compression, 2.2 V of peak Vce or 0.9 of BVcer into the 3:1 load.
``make window`` runs rf_hi with only the available power changed (bench rf_window).

The crossings ss_passives_bcs (output) and ff_passives_wcs (peak Vce) bound it as well. On the
design of commit cd4be1d, with the collector feed and the fixed drive at -12.75 dBm:

* slow_hot gives 11.22 dBm at -14.25 dBm and 11.59 dBm at -13.75 dBm (``make window``), so its
  11 dBm edge lies near -14.55 dBm.
* ss_passives_bcs gives 10.80 dBm at -13.5 dBm and 11.16 dBm at -13.25 dBm, so its edge lies near
  -13.36 dBm and is now the lower edge.
* fast_cold's peak Vce reads 2.042 V at -10 dBm and 2.050 V at -9.5 dBm (``make window``), and
  ff_passives_wcs's 2.080 V at -11.75 dBm and 2.088 V at -11 dBm. The collector feed holds the
  peak there, and neither reaches 2.2 V in the runs. compression_db stays between -9.3 and
  -6.4 dB.
* Into the 3:1 load fast_cold reads 0.867 of BVcer at -12.75 dBm, 0.879 at -12.25 dBm and 0.889
  at -11.75 dBm, so it reaches 0.9 near -11.5 dBm, the upper edge.

The crossings and the 3:1 load are copies of the ``signoff sim`` run folders with the drive
edited, run by ngspice directly. The fixed drive sits 0.6 dB above the lower edge and about
1.25 dB under the upper one. The earlier designs follow.

On the design of commit 899a487 (gotab_core extracted, the mirror at 0.8 um, ``make window``),
with the fixed drive at -13.5 dBm: slow_hot gives 10.99 dBm at -14.5 dBm and 11.66 dBm at -14 dBm,
so its 11 dBm edge lies near -14.49 dBm; fast_cold's peak Vce reads 2.167 V at -11 dBm and
2.195 V at -10.5 dBm, so its 2.2 V edge lies near -10.4 dBm; compression_db stays between -9.5
and -7.5 dB. Into the 3:1 load fast_cold read 0.9068 of BVcer at -13.25 dBm (CI run of commit
9ba53c0) and 0.8974 at -13.5 dBm (CI run of commit 899a487), which bounds the drive near
-13.4 dBm; the fixed drive moved from -13.25 to -13.5 dBm for it (doc/failures.rst, Peak Vce
into the 3:1 load raised by the settled boost). The earlier table follows.

On the design of commit 5fd6ec9 (five active cells extracted, ``make window``, and rf_hi of the
CI run of that commit at the fixed drive):

.. list-table::
   :header-rows: 1

   * - Drive
     - Corner
     - Output
     - Peak Vce
     - compression_db
   * - -14.5 dBm
     - slow_hot
     - 10.49 dBm
     - 1.72 V
     - -7.07 dB
   * - -14 dBm
     - slow_hot
     - 11.13 dBm
     - 1.76 V
     - -7.21 dB
   * - -13.25 dBm (fixed)
     - slow_hot
     - 11.93 dBm
     - 1.82 V
     - -7.27 dB
   * - -13.25 dBm (fixed)
     - fast_cold
     - 13.44 dBm
     - 1.96 V
     - -6.25 dB
   * - -11 dBm
     - fast_cold
     - 15.26 dBm
     - 2.13 V
     - -5.82 dB
   * - -10.5 dBm
     - fast_cold
     - 15.53 dBm
     - 2.16 V
     - -5.59 dB
   * - -10.5 dBm
     - tt
     - 14.82 dBm
     - 2.08 V
     - -5.57 dB

The window runs from about -14.1 dBm to about -9.8 dBm (2.2 V extrapolated from the last two
fast_cold points). The input match that reflects under 10% of the available power at every corner
delivers about 1 dB more of the drive to the driver than the earlier one, and the ratio of peak Vce
to BVcer into a 3:1 load (row vswr_vce_margin, at most 0.9) now bounds the drive from above before
the 2.2 V edge does. It reads 0.877 at fast_cold and 0.880 at slow_hot at -13.25 dBm, and 0.868
and 0.874 at -13.5 dBm (``signoff sim`` of vswr on the same design with the drive edited), so it
reaches 0.9 near -12.6 dBm at fast_cold. At -12 dBm the first retune of the input match read 0.925
at fast_cold. The fixed drive went from -12 to -13.25 dBm, 0.85 dB above the lower edge and about
0.65 dB under the ruggedness edge.

Earlier designs, with the input match of commit 4f254ad:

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
-10 and -9.5 dBm. The window then ran from about -13.45 to about -9.8 dBm, and the fixed drive of
-12 dBm stood 1.45 dB above its lower edge. The table above is the earlier design's, with
gotab_power and gotab_boost extracted.

On the design of the table above the window ran from about -13.1 dBm to above -9 dBm. After the
changes to the replica bypass, the supply decoupling and the driver's bias its lower edge rose
from about -13.8 dBm. Compression stays negative over the window because the output stage
expands, so peak Vce sets the upper edge.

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

slow_cold is a corner of signoff/gotab.toml. The other crossings of the specification's ranges are
in bench/crossings.toml:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS and npn13G2
     - res and cap
     - Supply
     - Temperature
   * - fast_low_hot
     - ff, bcs
     - bcs
     - 1.14 V
     - 85 C
   * - fast_high_hot
     - ff, bcs
     - bcs
     - 1.26 V
     - 85 C
   * - ss_passives_bcs
     - ss, wcs
     - bcs
     - 1.14 V
     - 85 C
   * - ff_passives_wcs
     - ff, bcs
     - wcs
     - 1.26 V
     - -20 C

On the design of commit cd4be1d (gotab_core extracted, the collector feed, the fixed drive of
-12.75 dBm), ``signoff sim bench/crossings.toml`` read:

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_hot
     - fast_high_hot
     - ss_passives_bcs
     - ff_passives_wcs
   * - Output (dBm), PAE (%)
     - 13.54, 29.6
     - 14.28, 29.7
     - 11.75, 24.7
     - 14.64, 30.0
   * - Peak Vce (V), boost settling (ns)
     - 1.73, 7.32
     - 1.91, 7.21
     - 1.62, 7.16
     - 2.06, 5.51
   * - gain_hi, gain_lo (dB)
     - 14.60, 9.84
     - 14.84, 10.36
     - 13.87, 8.52
     - 21.18, 17.07
   * - S11 high, low (dB)
     - -8.01, -9.17
     - -8.02, -9.30
     - -11.81, -14.75
     - -20.77, -15.97
   * - Least K, high and low
     - 3.47, 3.53
     - 3.43, 3.37
     - 3.32, 3.60
     - 2.74, 2.58
   * - iq_hi, iq_lo (mA)
     - not run
     - not run
     - 8.44, 3.86
     - 8.93, 4.15
   * - Headroom, mean / least (mV)
     - not run
     - not run
     - 122 / 88
     - 158 / 123

Output and peak Vce hold at every crossing. The small-signal gain does not: gain_hi reads
13.87 dB and gain_lo 8.52 dB at ss_passives_bcs, and gain_lo 9.84 dB at fast_low_hot, against
the specification's 14 and 10 dB, and S11 misses our own -10 dB at the two fast and hot
crossings. signoff/pending keeps these figures. At ss_passives_bcs the gain follows the rsil
corner of the output stage's feedback, the driver's feedback and the base feeds, and in the low
range the driver's temperature cell, whose rppd at bcs leaves it less current
(doc/failures.rst, Passives against transistors). iq_lo is judged at tt only, and it passes
4 mA at ff_passives_wcs. idle and headroom were not run at the two fast and hot crossings on
this design. slow_cold's figures are those of the CI run of the same commit (README).

Earlier runs follow. In them ss_passives_bcs and ff_passives_wcs were other crossings: ss or ff
transistors with res, cap and hbt all at bcs or all at wcs, at 1.2 V and 27 C.

``make crossings`` on the design of commit 5fd6ec9, with the five active cells extracted and the
fixed drive of -13.25 dBm:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_low_hot
     - fast_high_hot
     - ss_passives_bcs
     - ff_passives_wcs
   * - iq_hi / iq_lo (mA)
     - 8.48 / 3.53
     - 9.06 / 4.01
     - 9.23 / 4.12
     - 8.97 / 3.52
     - 8.67 / 3.94
   * - Gain high / low (dB)
     - 20.86 / 14.43
     - 17.00 / 10.08
     - 17.25 / 10.60
     - 18.88 / 10.34
     - 19.98 / 14.38
   * - S11 high / low (dB)
     - -12.23 / -10.93
     - -11.45 / -11.18
     - -11.48 / -11.38
     - -14.01 / -13.94
     - -17.40 / -10.88
   * - K least, high / low
     - 2.04 / 2.62
     - 2.73 / 3.44
     - 2.71 / 3.28
     - 2.64 / 3.79
     - 2.12 / 2.42
   * - Output (dBm)
     - 12.22
     - 13.59
     - 14.19
     - 13.57
     - 12.70
   * - PAE (%)
     - 28.2
     - 31.7
     - 31.0
     - 30.7
     - 28.0
   * - Peak Vce (V)
     - 1.84
     - 1.86
     - 2.03
     - 1.93
     - 1.93
   * - Boost settling (ns)
     - 3.8
     - 5.0
     - 6.4
     - 3.6
     - 4.9
   * - Carrier on vcc (mV)
     - 40
     - 52
     - 55
     - 51
     - 43
   * - h2 / h3 (dBc)
     - -30.6 / -52.1
     - -27.4 / -48.0
     - -27.0 / -48.6
     - -26.2 / -48.5
     - -31.2 / -52.2
   * - Headroom, mean / least (mV)
     - 82 / 32
     - 165 / 110
     - 281 / 224
     - 186 / 127
     - 174 / 126

On that design every block worked at every crossing as then defined and met every row there. The
low-range gain was thinnest at fast_low_hot, 10.08 dB, where the first retune of the input match
read 9.33 dB (doc/failures.rst, Input match centred on the typical corner), and S11 held under
-10.8 dB at every crossing. The boost settled slowest at fast_high_hot (6.4 ns). iq_lo read
3.78 mA at tt and passed 4 mA at fast_low_hot and fast_high_hot.

``make crossings`` was run again on the design of commit 4f433ed, with gotab_core extracted and
the 16-unit driver replica (build/crossings in the main checkout). Its figures, with the table's
crossings in the same order:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_low_hot
     - fast_high_hot
     - ss_passives_bcs
     - ff_passives_wcs
   * - iq_hi, iq_lo (mA)
     - 8.36, 3.71
     - 8.91, 4.21
     - 9.07, 4.33
     - 8.81, 3.69
     - 8.57, 4.17
   * - gain_hi, gain_lo (dB)
     - 19.74, 14.74
     - 14.70, 9.85
     - 14.94, 10.36
     - 16.86, 10.17
     - 18.56, 14.61
   * - S11 high, low (dB)
     - -20.97, -12.66
     - -8.10, -9.28
     - -8.11, -9.41
     - -10.41, -11.39
     - -24.66, -11.65
   * - Least K, high and low
     - 2.39, 2.49
     - 3.18, 3.34
     - 3.15, 3.18
     - 3.10, 3.67
     - 2.43, 2.31
   * - Output (dBm), PAE (%)
     - 12.57, 29.2
     - 13.64, 31.6
     - 14.25, 30.9
     - 13.83, 31.4
     - 13.02, 28.8
   * - Peak Vce (V), settling (ns)
     - 1.87, 3.66
     - 1.87, 5.98
     - 2.04, 8.59
     - 1.95, 3.24
     - 1.96, 5.29
   * - Carrier on vcc (mV)
     - 42.1
     - 52.0
     - 55.7
     - 52.7
     - 44.3

With the core drawn, the driver's idle current cut to 1.0 mA and its replica at 16 units, the
fast and hot crossings no longer hold every row: the low-range gain reads 9.85 dB at fast_low_hot
against the specification's 10 dB, and S11 reads -8.1 dB (high) and -9.3 to -9.4 dB (low) at
fast_low_hot and fast_high_hot against our own -10 dB. We did not trace which of the three
changes moved the input. signoff/pending keeps these figures. iq_lo, judged at tt alone, reads
over 4 mA at the two fast and hot crossings and at ff_passives_wcs.


Low-range overdrive
-------------------

``make overdrive`` applies the fixed drive in the low range at fast_cold (bench overdrive_lo). The
figures are from a design before commit 5fd6ec9, at the earlier fixed drive of -12 dBm, and the
target has not been run since.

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

3:1 load
--------

The vswr bench applies the fixed drive with 150 ohm behind a lossless 50 ohm line of k/16 of a
carrier period, k = 1 to 8, so Gamma at rfout is 0.5 at -45k degrees and k = 8 is the bare
150 ohm. The same deck first sweeps the collector of a lone copy of one finger of each group,
its feed held at the idle replica voltage, for BVcer. slow_hot and fast_cold come from
``bash .ci/run`` on a clean clone of commit 5fd6ec9 (its ``signoff run``), and tt from
``make vswr`` on the same design, with the five active cells extracted, the matches schematic and
the fixed drive of -13.25 dBm. BVcer lies beyond the fitted range of the npn13G2 card (vce_max
1.6 V), so it is the model's extrapolation.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - BVcer, lower of the two groups
     - 2.624 V
     - 2.460 V
     - 2.773 V
   * - Lone finger's collector current at 1.2 V (group A)
     - 190 uA
     - 180 uA
     - 197 uA
   * - Largest peak Vce, phase
     - 2.367 V, k = 3
     - 2.165 V, k = 2
     - 2.433 V, k = 3
   * - Largest peak Vce over BVcer
     - 0.902
     - 0.880
     - 0.877
   * - Least mean base current of a finger
     - 1.72 uA, k = 5
     - 3.69 uA, k = 4
     - 0.54 uA, k = 4
   * - Worst residual of rfout
     - 0.0012
     - 0.0011
     - 0.0012

.. list-table:: Peak Vce of any finger by phase
   :header-rows: 1

   * - k
     - Gamma at rfout
     - tt
     - slow_hot
     - fast_cold
   * - 1
     - 0.5 at -45 deg
     - 2.126 V
     - 2.051 V
     - 2.008 V
   * - 2
     - 0.5 at -90 deg
     - 2.318 V
     - 2.165 V
     - 2.304 V
   * - 3
     - 0.5 at -135 deg
     - 2.367 V
     - 2.153 V
     - 2.433 V
   * - 4
     - 0.5 at 180 deg
     - 2.232 V
     - 2.010 V
     - 2.352 V
   * - 5
     - 0.5 at 135 deg
     - 1.977 V
     - 1.774 V
     - 2.100 V
   * - 6
     - 0.5 at 90 deg
     - 1.686 V
     - 1.528 V
     - 1.801 V
   * - 7
     - 0.5 at 45 deg
     - 1.600 V
     - 1.544 V
     - 1.700 V
   * - 8
     - 0.5 at 0 deg
     - 1.817 V
     - 1.812 V
     - 1.707 V

Our own row holds the ratio to 0.9 at slow_hot and fast_cold, where it reads 0.880 and 0.877.
tt, outside the row, reads 0.902, because its BVcer is 0.15 V under fast_cold's while its swing is
nearly as large, and signoff/pending keeps it. The mean base current of every finger stays
positive in every phase, and the residual shows no oscillation.

On the design of the output match alone (input match of commit 4f254ad, drive -12 dBm) the largest
peak came within 4.1 ns of the start at every corner. During the drive's 2 ns ramp the
collector's DC level sags by about 130 mV, then overshoots its final value by about 20 mV near
4 ns. Copies of the k = 3 runs at tt and fast_cold lengthened to 100 ns (run by ngspice directly)
settled at 2.318 V and 2.423 V by 70 ns, under the peaks of the first 4 ns, so 25 ns runs hold the
largest peak. With the first retune of the input match at -12 dBm, the k = 3 run at fast_cold
peaked at 2.565 V near 4 ns, and the peak of each later carrier period stayed between 2.50 and
2.54 V to 24 ns, so the start-up overshoot adds only about 25 mV there.

Quiescent spread by cell
------------------------

Row iq_hi_spread is sigma over mean of iq_hi over 30 mismatch samples at tt. signoff runs the
idle deck once a sample with the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch,
cap_typ_mismatch and hbt_typ_mismatch) and the sample's number as the seed, and it cannot vary one
cell alone. We therefore ran the high-range half of signoff's idle sample deck with ngspice
directly, on the netlist of commit e2d8aa5 as signoff writes it (five cells extracted, the PMOS
arrays folded), with mm_ok=0 added to every kit device outside the cell or group under study. The
kit passes mm_ok to the sigma of its agauss and gauss draws, so mm_ok=0 leaves a device at its
nominal size. With no device switched off, the decks reproduce signoff's 30 samples exactly
(seeds 1 to 30), and with every device switched off two seeds read the same current. The decks,
their generator and the results are in boost/spread (make_spread.py, run_one.sh and
summarize.py, folders base and driver, each with its results.txt).

.. list-table::
   :header-rows: 1

   * - Devices with mismatch (30 samples, seeds 1 to 30)
     - Sigma of iq_hi
     - Over the mean
     - Share of the variance
   * - every device
     - 0.282 mA
     - 3.18%
     - 100%
   * - gotab_driver
     - 0.240 mA
     - 2.72%
     - 73%
   * - gotab_driver, driver replica (8 units, Nx = 1)
     - 0.192 mA
     - 2.16%
     - 46%
   * - gotab_driver, sense units (8, Nx = 1)
     - 0.153 mA
     - 1.73%
     - 29%
   * - gotab_driver, driver instances (16, Nx = 4)
     - 0.022 mA
     - 0.24%
     - 1%
   * - gotab_power (output fingers and replicas)
     - 0.122 mA
     - 1.38%
     - 19%
   * - gotab_bias
     - 0.041 mA
     - 0.46%
     - 2%
   * - gotab_boost
     - 0.009 mA
     - 0.11%
     - 0.1%
   * - gotab_powerdown
     - 0
     - 0
     - 0

The cells' variances add up to 94% of the whole, and the driver's three groups to 105% of the
driver's, both within the error of 30 samples (about 13% on a sigma). A sample's deviations in
the single-cell runs do not add up to its deviation with every device varied (0.42 mA rms
apart), so switching devices off changes the others' draws, and only the variances are compared.

The spread comes from the sense path, not from the boost's own devices. The kit draws each
npn13G2 instance's area with a 10% sigma whatever its Nx, so the eight sense units and the eight
units of the driver replica each move the sense current by 10%/sqrt(8), 3.5% sigma. The boost
mirrors the sense current about 4.2 times into the replicas at idle, and each replica's current
comes back six times in the supply (the replica and its fingers), so 3.5% of the 150 uA idle
sense current is about 0.13 mA of iq_hi, against 0.153 mA run. The driver replica also sets the
driver's own 1.25 mA, which adds to its term. The wide PMOS legs of gotab_boost and gotab_bias
barely show. The output mirror gives 0.122 mA, about 2% of the output's 6 mA.

Replica B grown to 36 units, as revision 3 plans, would only take the output mirror's term to
about 0.113 mA and iq_hi_spread to about 3.1% (estimate from the variances above). Sixteen units
in the sense path and in the driver replica would halve those two variances and bring the spread
near 2.5% (estimate), but both sit in gotab_driver, and the sense ratio of 1/8 must stay. A smaller
boost share lowers the spread too, at the cost of boost benefit (Attempts on rows,
boost_benefit).

The driver replica now has 16 units, which halves its share (Attempts on rows, iq_hi_spread). The
sense units stay at 8. A second set of eight would set the sense ratio at 1/4 and need the boost's
mirror ratio halved to match, and their extra sense current, about 175 uA in the low range
(estimate, an eighth of the driver's 1.4 mA), would take iq_lo over 4 mA.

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

boost_settle at the crossing ff, 1.26 V, 85 C (at most 10 ns)
   The figure there was 10.7 ns. Each attempt ran rf_hi at that crossing (bench/crossings.toml)
   and headroom at slow_cold, with the four cells extracted. In attempts 1 and 2 the device sizes
   in the boost's extracted netlist were edited by hand, so its wiring is that of the drawn 1 um
   mirror, and the first runs of attempt 1 were copies of the rf_hi run folder (design of commit
   c1ffc54) run by ngspice directly. Attempt 3 was drawn. doc/failures.rst (Boost mirror gates
   charged through the diode) gives the cause.

   1. Pass gates MSB1 and MSB2 at 24 um: 11.9 ns. MB's gate follows v(avg), which then carries
      the whole mirror's gate charge. With RA shortened from 12 to 1.5 um as well, 10.4 ns.
   2. Mirror at 0.5 um with the widths halved and 8 um pass gates: 4.3 ns, but
      headroom_instant read -32 mV at slow_cold. With the widths 1.5 times that, -30 mV.
   3. Mirror at 0.85 um, 8 um pass gates and a 30 ohm RA, drawn (commit ec78a19): 9.2 ns and
      6.3 mV of headroom, but ``signoff run signoff/gotab.toml`` read boost_settle 12.1 ns at
      slow_hot and 8.5 ns at the best corner. At 0.75 um the headroom was -1.8 mV, at 0.8 um
      with 1.1 times the width 4.96 mV and 8.8 ns.

   The mirror stayed at 1 um with 2 um pass gates.

   4. With the output stage regrouped (16 and 16 fingers, commit 7b88d9f) the mirror's switched
      gate carries 625 um of legs in place of 930 um, and the crossing read 10.1 ns. RA was then
      shortened by hand in both the schematic and the extracted boost netlist: at 8 um (60 ohm)
      9.2 ns at the crossing and 9.0 ns at ff_passives_wcs, at 5 um (38 ohm) 8.4 and 8.3 ns, with
      4.5 ns at slow_hot, 26.8 mV of instantaneous headroom at slow_cold and 1.08 dB of boost
      benefit. RA is drawn at 5 um (commit 2fe1666), and ``make crossings`` on that design gives
      the table above.

boost_settle at the mirror gates (at most 10 ns)
   With rf_hi run to 120 ns and read on v(avg) and v(gate_b) against their means over 100 to
   120 ns, the design of commit a41122e read 50.6 ns at tt on gate_b and 4.3 ns on avg
   (``signoff sim signoff/gotab.toml rf_hi --corner tt`` with the bench of commit 7fabd37,
   gotab_core extracted). The copies in attempt 1 are signoff's rf_hi run folders of that design
   with the extracted boost devices edited by hand and 0 V probes on the legs, run by ngspice to
   120 ns (settle/probe_*); attempts 2 and 3 were drawn and run by signoff sim with gotab_core
   extracted. doc/failures.rst (Boost settling hidden behind the pass gates) gives the cause.

   1. MSB1 and MSB2 at 24 um with the 1 um mirror: gate_b 10.5 ns and the legs' current
      11.8 ns at tt, 10.6 and 11.9 ns at slow_cold; avg slowed from 4.3 to 9.5 ns, since it
      then carries the whole mirror's 8.3 pF.
   2. The mirror at 0.5 um with half the fingers (16, 17, 42 and 25 of 5 um) and 10 um pass
      gates: boost_settle 4.05 ns at tt, 4.19 ns at the crossing ff, 1.14 V, 85 C,
      boost_benefit 1.13 dB, iq_hi_spread 3.22%, but headroom 10.8 mV and headroom_instant
      -31.8 mV at slow_cold, and the mirror rows -4.47%. The 5% saturation point of a leg at
      slow_cold's 1.13 mA rises from 234 mV at 1 um to 284 mV at 0.5 um, and to 248 mV at 0.8 um
      (a single leg swept in a plain ngspice deck).
   3. The mirror at 0.8 um with 4 um fingers and the counts kept (32, 34, 83 and 50), so every
      ratio and W/L stands, and MSB1 and MSB2 at four 10 um fingers. Before it was drawn, copies
      at 0.8 um (attempt 1's method) read the legs' current at slow_hot in 8.6 ns with 24 um pass
      gates, 11.5 ns with 10 um and 7.9 ns with 48 um, and 10.2 ns with the widths 1.25 times.
      Drawn: boost_settle 6.38 ns at tt, 7.29 ns at slow_hot and 6.90 ns at the crossing
      ff, 1.14 V, 85 C (signoff sim rf_hi), headroom 45.2 mV and headroom_instant 3.06 mV at
      slow_cold (signoff sim headroom), boost_benefit 1.11 dB (boost_cut at tt), iq_hi 8.725 mA,
      iq_lo 3.982 mA and iq_hi_spread 3.05% (idle at tt), the mirror rows -3.13% at slow_cold
      (signoff run signoff/gotab_boost.toml). The row is met. With the fixed drive moved to
      -13.5 dBm (Drive window, below), the CI run of commit 899a487 reads boost_settle 6.48 ns at
      tt, 6.67 ns at slow_cold, 7.40 ns at slow_hot and 5.50 ns at fast_cold, v(gate_b) 0.26 to
      0.59 ns behind v(avg), headroom 46.8 mV and headroom_instant 5.58 mV, boost_benefit
      1.14 dB and iq_hi_spread 3.05%.


boost_benefit (aim: at least 1.0 dB at tt, against the row's 0.8 dB)
   The row read 0.90 dB at the fixed drive of -13.25 dBm (boost/base_cut_tt, design of
   commit e2d8aa5, five cells extracted). A copy of that run with probes on the sense current and
   the replica ballasts, run by ngspice directly (boost/explore/v0_base), shows where the
   benefit stops. The sense current, read as the drop across RS over its nominal 78 ohm, is 150 uA
   at idle and 516 uA at the drive (r = 3.43), and the boosted copy's replica currents rise 1.96
   times (A) and 1.90 times (B), while those of the cut copy fall to 0.93 and 0.98 of idle. The
   boost adds its mirror ratio times the sense current's rise. Its idle current, the same ratio
   times the idle sense current, carries the sense current's mismatch into iq_hi_spread (Quiescent
   spread by cell, above), which read 3.18% against 3.33%. A larger ratio with the ref legs cut to
   hold iq_hi raises the lift and that spread term in proportion. At the same spread the lift can
   only grow through r, with less idle current in the driver and a mirror ratio raised to match, so
   that the boost's idle current stays. The driver is deep in Class AB at the drive, and its DC
   current there falls far less than its idle current. Copies with the sizes edited in the extracted
   netlists (explore/v2_d35_mdr22 and explore/v1_d32_mdr20) read 1.00 dB with the diode at 35
   fingers and MDR at 22, and 1.09 dB with 32 and 20. In the second the idle sense current fell to
   121 uA but its driven value only to 465 uA (r = 3.85), so the boost's step grew by a sixth.

   1. The boost diode MD went from 40 to 32 fingers and MDR in gotab_bias from 25 to 20 (1.0 mA of
      driver in the high range). The low range keeps its driver current, so MA went from 42 to 34
      fingers to hold its ratio there, and MAH from 42 to 50 so that boost_a keeps 84 fingers. Dummy
      fingers stand in place of the removed ones (8 in the boost array, 5 in the bias array), so
      both outlines and all pins stay. At -4 dBm the legs then carry 3.79 and 3.72 mA at fast_cold
      (bench currents, boost/a1_currents_fast_cold), over the 3.6 mA of the 1.8 um
      tracks, so boost_a and boost_b were widened to 2.05 and 2.25 um. boost_cut reads 1.07 dB,
      which meets the aim, every row that was run holds, and ``signoff run`` of
      signoff/gotab_boost.toml and signoff/gotab_bias.toml ends SIGNOFF PASS. This design is kept.

   The figures before are those of the CI run of commit 5fd6ec9 (README), which runs of commit
   e2d8aa5 repeat. Those after come from ``signoff sim`` of the kept design with the five
   active cells extracted, in the folders boost/final_BENCH_CORNER (the cell
   configurations in final_signoff_CELL):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before
        - After
      * - boost_benefit
        - tt
        - 0.90 dB
        - 1.07 dB
      * - replica_lift (rf_hi)
        - tt
        - 1.90
        - 2.06
      * - pout_hi
        - slow_hot / tt / fast_cold
        - 11.93 / 13.45 / 13.44 dBm
        - 11.51 / 13.17 / 13.07 dBm
      * - pae_hi
        - slow_hot / tt
        - 27.4 / 30.3%
        - 26.0 / 29.2%
      * - compression_hi
        - slow_hot / fast_cold
        - -7.27 / -6.26 dB
        - -8.71 / -7.55 dB
      * - vce_peak
        - fast_cold
        - 1.96 V
        - 1.92 V
      * - vcc_ripple
        - fast_cold
        - 49.0 mV
        - 47.0 mV
      * - boost_settle
        - slow_hot / fast_cold
        - 3.94 / 4.51 ns
        - 3.78 / 4.44 ns
      * - headroom, headroom_instant
        - slow_cold
        - 81.7, 32.3 mV
        - 72.7, 26.4 mV
      * - iq_hi, iq_lo
        - tt
        - 8.87, 3.79 mA
        - 8.58, 3.79 mA
      * - iq_hi_spread (30 samples)
        - tt
        - 3.18%
        - 3.20%
      * - vswr_vce_margin
        - fast_cold / slow_hot
        - 0.877 / 0.880
        - 0.866 / 0.870
      * - gain_hi, least
        - slow_hot
        - 17.92 dB
        - 16.05 dB
      * - s11_hi, worst
        - fast_cold
        - -11.02 dB
        - -11.62 dB
      * - mirror_a, mirror_b (signoff/gotab_boost.toml), worst
        - slow_cold
        - -2.57%
        - -2.69%

   sparam at the four corners reads gain_hi 1.7 to 1.9 dB lower at every corner, with the driver's
   gm, gain_lo 0.03 to 0.06 dB higher and s11_lo within 0.1 dB of its old value. The least K in
   the high range rose from 2.04 to 2.52 (slow_cold), and abs(Delta) stays at most 0.9958. The
   spread's sigma fell from 0.282 to 0.276 mA, but iq_hi fell by 0.29 mA with the
   driver's current, so sigma over mean rose a little. The output at slow_hot keeps 0.51 dB over
   pout_hi, 0.42 dB less than before, because the driver's own gain at the drive falls with its
   bias.

   The other benches were run once each at the corner where their rows were thinnest: enable at
   slow_cold reads 544 ns into the high range (520 ns before), powerdown at slow_hot 0.069 uA and
   -34.9 dB, kick at slow_hot 0.0118 and 0.0046, and the model bench at slow_hot agree_db
   0.085 dB and boost_tau_ns 1.44 ns (1.48 ns before). At the crossings fast_high_hot and
   ff_passives_wcs (``signoff sim bench/crossings.toml rf_hi``) the boost settles in 6.75 and
   4.95 ns.

   2. With gotab_core drawn and extracted as one cell, the same design read 0.99 dB
      (spread/base_boost_cut_tt), and with the driver replica at 16 units (iq_hi_spread, below)
      0.96 dB (spread/final_boost_cut_tt). We did not trace the 0.03 dB that the replica change
      cost. The aim of 1.0 dB is missed by 0.04 dB on the committed design, and the row's 0.8 dB holds.

iq_hi_spread (at most 3.33%, aim 3.0%)
   With the drawn core extracted the row read 3.43% (merge/idle_tt). The same design
   read 3.08% over 100 samples (``--samples 100``, spread/base_idle_tt_100, core
   extracted), so its 30 samples sit high.

   1. The driver replica QR went from 8 to 16 units of Nx = 1, eight slots at each end of the
      driver's column, so that the replica and the driver keep one centroid. MDR in gotab_bias went
      from 20 to 40 fingers (250 uA, 1.0 mA of driver in the high range) and MDL from 24 to 48, so
      that the low range keeps its driver current. The driver grew from 300 to 363 um and the bias
      cell from 180 to 218 um, and the core is 408 um across in place of 346 um, with every cell
      where it was. bench/driver_ratio.sp feeds drv with the new high-range 250 uA. idle reads
      iq_hi_spread 3.22% over the row's 30 samples and 2.92% over 100
      (spread/final_idle_tt and final_idle_tt_100, core extracted), so the aim is missed
      by 0.22 points on the row's own figure. Halving the replica's variance should have cut sigma
      by about 12%, and the runs show 4% (30 samples) and 2% (100 samples), within the error of the
      estimate. Both replica legs carry twice their current, so iq_hi rose from 8.58 to 8.73 mA and
      iq_lo from 3.79 to 3.98 mA, 17 uA under its limit. Under drive the stiffer replica raised the
      boost and replica currents further, past the limit of the boost's upper vcc strap and deeper
      past those of two core taps that had been short since the boost change, so all three were
      widened (doc/failures.rst, Replica taps past their limits at the top of the drive). Every row that was run holds.

   The figures before come from a copy of commit bad6f6d rebuilt in spread/base
   (folders spread/base_BENCH_CORNER) and from merge for idle and vswr.
   Those after are in spread/final_BENCH_CORNER. Every run has the drawn core
   extracted and the matches schematic.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before
        - After
      * - iq_hi_spread (30 samples)
        - tt
        - 3.43%
        - 3.22%
      * - iq_hi_spread (100 samples)
        - tt
        - 3.08%
        - 2.92%
      * - iq_hi, iq_lo
        - tt
        - 8.58, 3.79 mA
        - 8.73, 3.98 mA
      * - core_iq_hi (signoff/gotab_core.toml)
        - tt
        - 8.58 mA
        - 8.73 mA
      * - boost_benefit
        - tt
        - 0.99 dB
        - 0.96 dB
      * - replica_lift (rf_hi)
        - slow_hot / fast_cold
        - 1.85 / 2.22
        - 1.87 / 2.27
      * - pout_hi
        - slow_hot / fast_cold
        - 12.08 / 13.61 dBm
        - 12.22 / 13.82 dBm
      * - pae_hi
        - slow_hot / fast_cold
        - 27.8 / 28.8%
        - 28.1 / 29.3%
      * - compression_hi
        - slow_hot / fast_cold
        - -9.35 / -7.94 dB
        - -9.32 / -8.22 dB
      * - vce_peak
        - fast_cold
        - 1.97 V
        - 1.99 V
      * - vcc_ripple
        - slow_hot / fast_cold
        - 40.3 / 50.0 mV
        - 40.9 / 51.1 mV
      * - boost_settle
        - slow_hot / fast_cold
        - 3.72 / 4.33 ns
        - 3.96 / 4.62 ns
      * - h2, h3
        - fast_cold
        - -26.7, -47.7 dBc
        - -26.9, -47.9 dBc
      * - headroom, headroom_instant
        - slow_cold
        - 69.9, 21.4 mV
        - 68.6, 19.9 mV
      * - gain_hi, gain_lo
        - slow_hot
        - 15.99, 12.50 dB
        - 16.16, 12.68 dB
      * - s11_hi, s11_lo
        - slow_hot
        - -13.56, -10.34 dB
        - -13.80, -10.35 dB
      * - k_hi, k_lo
        - slow_hot
        - 2.77, 2.63
        - 2.70, 2.57
      * - vswr_vce_margin
        - fast_cold / slow_hot
        - 0.892 / 0.888
        - 0.896 / 0.889
      * - enable_hi, enable_lo, pd_return
        - slow_cold
        - 544, 124, 62 ns
        - 572, 109, 65 ns
      * - sense_ratio (signoff/gotab_driver.toml), worst, drv fed 156 uA before and 250 uA after
        - fast_cold
        - -0.92%
        - -0.79%
      * - ref_b_ratio (signoff/gotab_bias.toml), worst
        - slow_cold
        - -2.23%
        - -2.23%

   The driver gains a little with the stiffer replica (gain_hi 0.16 dB more at slow_hot, pout_hi
   0.14 and 0.21 dB more), and the boost settles 0.24 to 0.28 ns later. vswr_vce_margin at fast_cold
   keeps 0.004 of its limit, against 0.008 before, and the stretch row vswr_vce_peak reads 2.48 V
   there (2.47 V before).

   With the fault of tests/faults/replica_units.patch (8 of the 16 units drawn as dummies) idle
   reads iq_lo 6.46 mA against 3.98 mA (spread/fault_idle_tt), so the fault is still caught.

gain_lo and S11 at the fast and hot crossings (at least 10 dB, at most -10 dB)
   With gotab_core drawn the crossing fast_low_hot reads gain_lo 9.85 dB and S11 -8.10 dB (high)
   and -9.28 dB (low) (Crossings, above). Each probe below changed one part of the input match in
   a copy of commit 8bf5225 and ran sparam at fast_low_hot (bench/crossings.toml) and at slow_hot,
   where s11_lo is thinnest on the locked corners (-10.35 dB). Run folders probe/NAME_CORNER.

   .. list-table::
      :header-rows: 1

      * - Input match
        - fast_low_hot: gain_lo, S11 high, S11 low
        - slow_hot: S11 high, S11 low
      * - as committed (L1 3.15 nH, C1 24.75 um)
        - 9.85, -8.10, -9.28 dB
        - -13.80, -10.35 dB
      * - L1 3.0 nH
        - 9.25, -6.38, -7.06 dB
        - -11.18, -10.17 dB
      * - L1 3.3 nH
        - 10.31, -10.37, -12.35 dB
        - -15.63, -9.44 dB
      * - C1 23.5 um
        - 9.63, -6.80, -7.93 dB
        - -14.10, -12.21 dB
      * - C1 26 um
        - 9.96, -9.24, -10.19 dB
        - -12.63, -8.98 dB

   A larger L1 or C1 moves the fast and hot crossing in and slow_hot's low range out, so one part
   of the match cannot hold both. A retune of both parts together must also be run through the
   drive window and the vswr rows, since the match sets how much of the fixed drive reaches the
   driver, and vswr_vce_margin keeps only 0.004 at fast_cold. Not done yet.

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

   With the output stage regrouped (commit 2fe1666) group A's 16 fingers run at half their old
   density in the low range, which gives less gain for the current. Replica A's low-range leg
   was set for the old low-range gain: iq_lo reads 3.78 mA (5.5% margin) and gain_lo 11.46 dB at
   its worst corner and 10.44 dB at fast_low_hot. On the schematic at tt a 100 um leg in place
   of 120 um read 3.63 mA but 0.65 dB less gain, which would leave fast_low_hot near 9.8 dB.

s11_hi and s11_lo (at most -10 dB)
   The committed match (C1 24 um, L1 5 nH, C2 40 um) read -4.82 dB at its worst (slow_cold, low
   range). Each attempt ran sparam at the four corners. The section below gives the figures.

   1. C1 25 um, L1 3 nH, C2 75 um, with no resistor: -10.76 dB at its worst (slow_hot, low range)
      and gain_lo 11.83 dB at its worst. C2 is larger than the kit's cmim cell allows
      (doc/failures.rst, DC block above the largest cmim cell).
   2. C1 27 um, L1 3 nH, C2 72 um and a 1.2 kohm rppd across L1: -11.73 dB at its worst (slow_hot,
      low range), but gain_lo fell to 11.05 dB at fast_cold, 0.41 dB under the committed match.
      gain_lo already reads 10.44 dB at fast_low_hot (above), so this design was not kept.
   3. C1 25 um, L1 3 nH, C2 72 um, with no resistor: -10.95 dB at its worst (slow_hot, low range),
      gain_lo 11.69 dB at its worst.
   4. C1 25.5 um, L1 3 nH, C2 72 um and a 3.3 kohm rppd across L1: -11.26 dB at its worst
      (fast_cold, high range), and gain_lo within 0.03 dB of the committed match or above it at
      every corner. With the output match of the 3:1 load work, ``make crossings`` then read
      gain_lo 9.33 dB at fast_low_hot, 9.84 dB at fast_high_hot and 9.69 dB at ss_passives_bcs,
      and S11 of -9.3 to -9.6 dB at the two hot crossings (doc/failures.rst).
   5. C1 24.75 um, L1 3.15 nH, C2 72 um, with no resistor, from the cascade below extended with
      the four crossings: at most -10.75 dB over the eight corners and gain_lo 10.08 dB at
      fast_low_hot in the cascade. This design is kept, and the section below gives its runs.

vswr_vce_margin (at most 0.9)
   On the design of commit 4f254ad the bench read 0.910 at slow_hot (2.238 V against 2.460 V)
   and 0.904 at fast_cold (2.507 V against 2.773 V). The second harmonic at the collector set
   the crest (doc/failures.rst, Peak Vce near BVcer into a 3:1 load), so each attempt changed
   the shunt at the collector of gotab_match_out and kept the carrier's impedance there. rf_hi
   of that design (copies) read pout_hi 12.25 dBm and PAE 27.7% at slow_hot, and 13.65 dBm,
   1.97 V of peak Vce and 49.9 mV on vcc at fast_cold. Every run was made while the network was
   designed, with the input match of commit 4f254ad, the drive of -12 dBm and the four active
   cells extracted. The runs marked as copies are run folders of
   ``signoff sim`` with the match edited in cells.spice and run by ngspice directly.

   1. C1 8.4 pF, L2 1.23 nH, C3 4.2 pF. vswr copies of the worst phases read 2.010 V at
      slow_hot (k = 3) and at most 2.354 V at fast_cold (k = 3, 4, 5 and 8 run). rf_hi read
      pout_hi 11.21 dBm and PAE 24.0% at slow_hot, since the section behind C1 loses more in L2.
   2. A series trap at twice the carrier in place of C1 (LT 0.3 nH, C1 3.5 pF), the carrier's
      impedance unchanged. vswr read 0.883 at slow_hot but 0.908 at fast_cold (2.519 V at k = 4),
      and the crest took 0.07 to 0.12 V from the fourth harmonic. rf_hi read 12.58 dBm and 29.7% at slow_hot, and
      2.06 V of peak Vce and 52.5 mV on vcc at fast_cold.
   3. C1 6.3 pF, L2 1.38 nH, C3 3.3 pF. vswr read 0.873 at slow_hot, 0.880 at fast_cold and
      0.900 at tt. rf_hi read 11.95 dBm at slow_hot. gain_lo read 11.03 dB at fast_cold, but
      9.99 dB at the crossing fast_low_hot (``signoff sim bench/crossings.toml sparam``).
   4. C1 7.3 pF, L2 1.32 nH, C3 3.6 pF. vswr read 0.848 at slow_hot, 0.855 at fast_cold and
      0.868 at tt, but rf_hi read 11.65 dBm at slow_hot, and gain_lo 10.61 dB at fast_cold and
      9.57 dB at fast_low_hot.
   5. C1 6.3 pF, L2 1.42 nH, C3 3.2 pF, which raises the carrier's impedance at the collector
      from 9.9 to 10.5 ohm and takes back some low-range gain. vswr reads 0.866 at slow_hot,
      0.876 at fast_cold and 0.893 at tt, so our own row is met. This design is kept.

   With attempt 5, rf_hi reads pout_hi 11.85 dBm, PAE 27.2% and 1.81 V at slow_hot, and
   13.68 dBm, PAE 29.1%, 1.98 V of peak Vce, 50.4 mV on vcc and -5.9 dB of compression at
   fast_cold. sparam reads gain_hi at least 17.32 dB (slow_hot), gain_lo at least 11.17 dB
   (fast_cold), K at least 2.11 and abs(Delta) at most 0.9931 over the four corners, and gain_lo
   10.14 dB at fast_low_hot. kick at tt reads 0.0074 (high range) and 0.0038 (low range).
   rf_hi at tt reads 13.46 dBm and PAE 30.3%, and at slow_cold 12.32 dBm, 1.85 V and -4.4 dB of
   compression. headroom at slow_cold reads 81.4 mV of mean margin and 31.2 mV at the least
   instant.

   With the first retune of the input match (s11 attempt 4 above) the same output match read
   0.902 at slow_hot and 0.925 at fast_cold at -12 dBm, 0.909 at fast_cold at -12.5 dBm, and 0.884
   and 0.892 at -13 dBm, where rf_hi read 12.11 dBm at slow_hot. With the kept input match
   (attempt 5) it reads 0.880 and 0.877 at -13.25 dBm, the new fixed drive (Drive window, above),
   and tt reads 0.902 (3:1 load, above). These runs are ``signoff sim`` of copies of the project
   with the drive edited in bench/common.inc.

   With the collector feed of commit cd4be1d and the fixed drive of -12.75 dBm, ``make vswr``
   reads 0.856 at tt (2.246 V), and ``signoff sim`` of vswr reads 0.815 at slow_hot and 0.867 at
   fast_cold, so tt now meets the row as well.

pout_hi and vce_peak at the passives crossings (at least 11 dBm, at most 2.2 V)
   On commit fcda8d5 at -13.5 dBm, ss_passives_bcs read 10.65 dBm and ff_passives_wcs 2.224 V
   (doc/failures.rst, Passives against transistors). Each attempt ran rf_hi in copies of the run
   folders (``signoff sim`` folders with cells.spice edited, run by ngspice directly) at tt,
   slow_hot, fast_cold and the two crossings, and vswr at tt, slow_hot and fast_cold.

   1. The output stage's shunt feedback set by the channel of MFB (1.68 um, about 420 ohm at tt)
      with RFO shortened to 7 ohm. Output rose by 1.42 dB at ss_passives_bcs, 0.37 dB at
      ff_passives_wcs, 1.17 dB at fast_cold and 0.68 dB at tt. The channel follows the
      transistors but not the rsil corner, so fast_cold rose nearly as much as the crossing, and
      a drive low enough for fast_cold's 3:1 load would have taken the output at
      ss_passives_bcs back under 11 dBm. Not kept.
   2. An rsil of 1.45 ohm feeding LF, 4 cmims of 8.4 pF at its cold end, fixed drive -13.0 dBm:
      11.36 dBm at ss_passives_bcs, 2.114 V at ff_passives_wcs, vswr_vce_margin 0.873 at
      fast_cold and at tt and 0.836 at slow_hot, headroom_instant 11.2 mV. The small-signal
      gain_hi at ss_passives_bcs fell from 13.94 to 13.79 dB, more than a tenth of a dB off a
      listed miss. Not kept.
   3. 2.1 ohm (four rsils of 50 by 60 um in parallel) with 8 cmims of 8.4 pF, fixed drive
      -12.75 dBm. Kept (commit cd4be1d). The figures are in Crossings, above.

Input match over the corners
----------------------------

Rows s11_hi and s11_lo hold |S11| at 2.44 GHz to at most -10 dB at the four corners. The tables
and bench figures of attempts 1 to 4 come from ``signoff sim signoff/gotab.toml BENCH --corner
CORNER`` with the four active cells extracted, the three matches schematic and the output match
of commit 4f254ad, run while the match was designed. The committed match is that of commit
4f254ad. Attempt 5, the kept design, is at the end of the section.

We sized the match on the amplifier's own two-port. The sparam decks of commit 4f254ad were run
by ngspice with the match replaced by a 1 uF capacitor, and candidate matches were cascaded with
those S-parameters in Python, using the kit's cmim capacitance at each corner, the inductor of
netlist/gotab_ind.spice and the rppd's corner and temperature coefficient. The cascade gave the
committed match's figures within 0.01 dB. Each candidate was also checked with C1 and L1 off by
5%. There the cascade reads -10.20 dB at worst for attempt 4 and -9.72 dB for attempt 3 (L1 5%
low).

S11 at 2.44 GHz, high range / low range (dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - Committed
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Attempt 4
   * - tt
     - -8.94 / -8.32
     - -22.74 / -18.56
     - -24.76 / -19.87
     - -19.94 / -17.37
     - -20.77 / -18.83
   * - slow_cold
     - -5.85 / -4.82
     - -14.88 / -13.18
     - -16.74 / -14.40
     - -15.82 / -14.32
     - -15.87 / -14.54
   * - slow_hot
     - -7.97 / -5.44
     - -15.83 / -10.76
     - -16.18 / -11.73
     - -15.41 / -10.95
     - -16.18 / -11.57
   * - fast_cold
     - -7.19 / -10.58
     - -11.40 / -14.52
     - -12.42 / -15.90
     - -11.14 / -13.14
     - -11.26 / -13.72

Gain |S21| at 2.44 GHz, high range / low range (dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - Committed
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Attempt 4
   * - tt
     - 19.31 / 12.30
     - 19.85 / 12.89
     - 19.14 / 11.98
     - 19.76 / 12.79
     - 19.52 / 12.49
   * - slow_cold
     - 20.17 / 13.08
     - 21.23 / 14.44
     - 20.73 / 13.72
     - 21.21 / 14.42
     - 21.02 / 14.16
   * - slow_hot
     - 17.46 / 11.51
     - 17.93 / 12.36
     - 17.13 / 11.38
     - 17.84 / 12.28
     - 17.58 / 11.95
   * - fast_cold
     - 19.98 / 11.46
     - 20.67 / 11.83
     - 20.12 / 11.05
     - 20.59 / 11.69
     - 20.38 / 11.43

K stays at least 1.48 and abs(Delta) at most 0.9959 in both ranges in every attempt. With
attempt 4 the least K is 1.59 (slow_cold, high range), against 1.48 with the committed match
(slow_hot, high range), and the largest abs(Delta) is 0.9956 (fast_cold, low range).

A better match delivers more of the fixed drive into the driver. rf_hi at the fixed drive of
-12 dBm, committed match against attempt 4:

.. list-table::
   :header-rows: 1

   * - Corner
     - Output (dBm)
     - Peak Vce (V)
     - PAE (%)
     - vcc ripple (mV)
     - compression_db
   * - tt
     - 13.61 / 14.47
     - 1.940 / 2.022
     - 30.5 / 33.3
     - 46.5 / 51.1
     - -6.31 / -6.95
   * - slow_cold
     - 12.69 / 13.65
     - 1.838 / 1.922
     - 29.0 / 32.0
     - 39.0 / 43.4
     - -4.52 / -4.63
   * - slow_hot
     - 12.25 / 13.19
     - 1.808 / 1.886
     - 27.7 / 30.6
     - 37.5 / 41.7
     - -6.79 / -7.60
   * - fast_cold
     - 13.65 / 14.65
     - 1.969 / 2.064
     - 29.1 / 32.7
     - 49.9 / 55.8
     - -5.66 / -6.27

The output rises by 0.86 to 1.00 dB in the high range, more than the small-signal gain_hi moves
(0.12 to 0.85 dB). The peak Vce rises by 0.08 to 0.10 V with it, and the vcc ripple at fast_cold
comes within 4.2 mV of our own row vcc_ripple. At the same drive boost_cut at tt read 0.98 dB of
benefit against 1.08 dB, and headroom at slow_cold read 76.4 mV of margin against 82.1 mV and
14.0 mV of instantaneous margin against 26.8 mV. These runs kept the fixed drive at -12 dBm.

With attempt 4, kick at the four corners read ring_hi 0.0123 at most (slow_cold) and ring_lo
0.0047 at most (slow_hot), the model bench at tt read agree_db 0.007 dB, and idle at tt read
rfin_dc_v 0.600 V.

Attempt 5, the kept match (C1 24.75 um, 0.92 pF; L1 3.15 nH; C2 72 um; no resistor), was sized
by the same cascade with the bare two-ports of the four locked corners and the four crossings, all
with the output match of the 3:1 load work. It was chosen for the least worst-case S11 that keeps
the low range's gain at least 10.1 dB at every crossing in the cascade. ``bash .ci/run`` on a
clean clone of commit 5fd6ec9 then read, at the fixed drive of -13.25 dBm:

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 high / low (dB)
     - Gain high / low (dB)
   * - tt
     - -23.69 / -21.14
     - 19.76 / 12.95
   * - slow_cold
     - -12.23 / -10.93
     - 20.85 / 14.43
   * - slow_hot
     - -18.26 / -10.75
     - 17.92 / 12.58
   * - fast_cold
     - -11.02 / -16.67
     - 20.44 / 11.66

K is at least 2.04 and abs(Delta) at most 0.9958 in both ranges, and the crossings hold S11 under
-10.8 dB and gain_lo at least 10.08 dB (Crossings, above). The match is tight against the
inductor. In the cascade over the eight corners, C1 off by 5% reads -10.0 dB at worst, but L1 off
by 2% reads -9.8 dB and off by 5% -8.2 to -8.6 dB. The inductor lies outside the core and the kit
has no model of it, so the SoC's inductor must be held to about 1.5% of 3.15 nH at 2.44 GHz for
the rows to hold.

Model sweeps
------------

``make sweeps`` runs the model bench at every corner and sweeps each fitted range from -30 to
+5 dBm of available power. P1dB is read against the small-signal gain and against the peak gain,
and AM-PM against the small-signal phase. The figures below are its output on the design of
commit 4762320, with the four active cells extracted (``python3 -m gotab.sweeps build/sweeps``).
The model agrees with the transistors at the fixed drive within 0.08 dB (tt), 0.15 dB
(slow_cold), 0.14 dB (slow_hot) and 0.12 dB (fast_cold).

::

   Model sweep from -30 to 5 dBm of available power, fixed drive -12 dBm

   corner    range boost    ss_gain peak_gain   peak_at   p1db_ss p1db_peak  ampm_fix ampm_p1db  pout_fix
                                 dB        dB       dBm       dBm       dBm       deg       deg       dBm
   tt        hi    on         19.31     26.02    -12.90     16.13     15.21    -20.62    -24.63     13.93
   tt        hi    held       19.31     25.14    -12.92     14.56     14.03    -17.63    -17.13     13.03
   tt        lo    on         12.20     22.38    -13.40     11.39     10.77    -21.82     -2.32     10.12
   tt        lo    held       12.21     21.31    -13.00     10.28      9.89    -19.35     -1.24      9.15
   slow_cold hi    on         20.28     25.09    -12.99     15.46     14.52    -14.12    -21.71     13.01
   slow_cold hi    held       20.28     24.60    -13.06     14.16     13.62    -11.83    -13.38     12.50
   slow_cold lo    on         12.90     21.19    -13.03     10.63     10.09    -15.06      0.49      9.07
   slow_cold lo    held       12.90     20.28    -12.54      9.62      9.35    -13.03      1.55      8.25
   slow_hot  hi    on         17.41     24.52    -12.59     14.50     13.77    -18.13    -10.72     12.48
   slow_hot  hi    held       17.41     23.84    -12.51     13.26     12.87    -15.38     -6.40     11.80
   slow_hot  lo    on         10.99     19.91    -12.82      9.14      8.71    -14.88      8.94      7.81
   slow_hot  lo    held       10.99     18.72    -12.56      8.01      7.68    -13.32      6.81      6.67
   fast_cold hi    on         20.01     26.00    -12.11     17.23     16.22    -17.56    -32.77     14.00
   fast_cold hi    held       20.01     24.88    -12.37     15.38     14.70    -15.23    -23.18     12.87
   fast_cold lo    on         11.78     23.25    -13.04     13.22     12.27    -25.19    -23.12     11.13
   fast_cold lo    held       11.79     22.16    -12.53     12.03     11.45    -22.47    -18.16     10.13

   Boost on minus held: gain at -12 dBm and P1dB (small-signal reference)

   corner    range       gain      p1db
                           dB        dB
   tt        hi          0.90      1.57
   tt        lo          0.96      1.11
   slow_cold hi          0.52      1.30
   slow_cold lo          0.83      1.01
   slow_hot  hi          0.68      1.23
   slow_hot  lo          1.14      1.13
   fast_cold hi          1.13      1.85
   fast_cold lo          1.00      1.19

   Worst corner of each figure (AM-PM by magnitude)

   figure                                    hi on          hi held            lo on          lo held       hi on-held       lo on-held
   small-signal gain, dB            slow_hot 17.41   slow_hot 17.41   slow_hot 10.99   slow_hot 10.99
   peak gain, dB                    slow_hot 24.52   slow_hot 23.84   slow_hot 19.91   slow_hot 18.72
   drive at peak gain, dBm        slow_cold -12.99 slow_cold -13.06        tt -13.40        tt -13.00
   P1dB, small-signal gain, dBm     slow_hot 14.50   slow_hot 13.26    slow_hot 9.14    slow_hot 8.01
   P1dB, peak gain, dBm             slow_hot 13.77   slow_hot 12.87    slow_hot 8.71    slow_hot 7.68
   AM-PM at fixed drive, deg             tt -20.62        tt -17.63 fast_cold -25.19 fast_cold -22.47
   AM-PM at P1dB, deg             fast_cold -32.77 fast_cold -23.18 fast_cold -23.12 fast_cold -18.16
   output at fixed drive, dBm       slow_hot 12.48   slow_hot 11.80    slow_hot 7.81    slow_hot 6.67
   boost gain at fixed drive, dB                                                                        slow_cold 0.52   slow_cold 0.83
   boost P1dB, dB                                                                                        slow_hot 1.23   slow_cold 1.01

Drive sweep against the model
-----------------------------

``make drive-sweep`` runs rf_hi at tt with only the available power changed (bench rf_window) and
compares it with the model of ``make sweeps`` at tt (here ``make sweep-tt``). It was run on the
committed design, with gotab_core extracted and the 16-unit driver replica, in a worktree of
commit 9f9acef (build/drive_sweep and build/sweeps/tt there), which holds the same design as the
CI run named in README.

.. list-table::
   :header-rows: 1

   * - Drive
     - Output, transistors
     - Output, model
     - PAE, transistors
     - PAE, model
   * - -30 dBm
     - -11.25 dBm
     - -11.28 dBm
     - 0.63%
     - 0.59%
   * - -26 dBm
     - -6.22 dBm
     - -6.30 dBm
     - 1.72%
     - 1.62%
   * - -22 dBm
     - -0.11 dBm
     - -0.34 dBm
     - 4.90%
     - 4.89%
   * - -19 dBm
     - 5.13 dBm
     - 4.89 dBm
     - 10.54%
     - 11.04%
   * - -17 dBm
     - 8.59 dBm
     - 8.49 dBm
     - 16.66%
     - 17.40%
   * - -15 dBm
     - 11.73 dBm
     - 11.67 dBm
     - 24.68%
     - 24.12%
   * - -14 dBm
     - 13.04 dBm
     - 12.92 dBm
     - 28.83%
     - 26.90%
   * - -13 dBm
     - 13.91 dBm
     - 13.88 dBm
     - 31.53%
     - 29.06%
   * - -12 dBm
     - 14.49 dBm
     - 14.57 dBm
     - 33.06%
     - 30.60%
   * - -11 dBm
     - 14.90 dBm
     - 15.03 dBm
     - 33.80%
     - 31.62%
   * - -10 dBm
     - 15.17 dBm
     - 15.32 dBm
     - 33.93%
     - 32.26%
   * - -8 dBm
     - 15.49 dBm
     - 15.61 dBm
     - 33.44%
     - 32.86%
   * - -6 dBm
     - 15.61 dBm
     - 15.72 dBm
     - 33.06%
     - 33.02%
   * - -4 dBm
     - 15.66 dBm
     - 15.77 dBm
     - 32.81%
     - 32.99%

Over the 14 drives the output differs by at most 0.24 dB (at -19 dBm), within 0.13 dB from -14.25
to -12.25 dBm around the fixed drive. The model's PAE reads up to 2.5 points low from -14 to
-11 dBm (2.47 points at -13 dBm). The model bench's model_agree row judges the output at the
fixed drive (at most 0.5 dB).

Range pins equal
----------------

``make states`` runs both pins high and both pins low at tt (bench states), here on the design
of commit 4762320 with the four active cells extracted.

.. list-table::
   :header-rows: 1

   * - hi, hi_b
     - Idle current
     - At -12 dBm
   * - 0, 0
     - 0.050 mA
     - -49.4 dBm out, 0.050 mA
   * - 1, 1
     - 13.9 mA
     - 14.7 dBm out, 72.9 mA

Planted fault avg_hold
----------------------

Since the wiring between cells is drawn in gotab_core, the fault that slows the boost's averaging
pole is drawn there too: four 70 um cap_cmim units from avg to vcc beside the boost, in the layout
and the core's schematic alike. ``signoff sim signoff/gotab.toml model --corner tt`` with the core
extracted read boost_tau_ns 6.11 ns (5.84 high, 6.11 low) with the slip, against 1.27 ns (0.93
high, 1.27 low) without it, and agree_db 0.09 dB with it. Row boost_memory_tt (at most 3.3 ns)
fails. Two units (about 15 pF) read 3.88 ns, too close to the limit to keep.

Planted fault avg_wire_load (before the core was drawn)
-------------------------------------------------------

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
four cells extracted) on the design of commit 7b88d9f. They read highest at fast_cold:

.. list-table::
   :header-rows: 1

   * - Path
     - High range
     - Low range
   * - gotab_power out (collector feed)
     - 91.2 mA
     - 64.7 mA
   * - gotab_power vss
     - 98.0 mA
     - 66.7 mA
   * - hottest output finger
     - 2.90 mA
     - 4.05 mA
   * - rep_a into gotab_power
     - 3.43 mA
     - 1.90 mA
   * - rep_b into gotab_power
     - 3.34 mA
     - 0.00 mA
   * - gotab_driver out, vss, sense
     - 6.69, 8.47, 1.62 mA
     - 7.39, 9.27, 1.74 mA
   * - gotab_boost boost_a, boost_b, vcc
     - 3.97, 3.92, 9.52 mA
     - 1.83, 0.00, 3.64 mA
   * - gotab_bias ref_a, ref_b, vcc
     - 0.29, 0.30, 0.80 mA
     - 0.15, 0.00, 0.39 mA

The hottest low-range finger reads 3.33 mA at tt, 3.12 mA at slow_cold and 2.58 mA at slow_hot.
The boost's row comes from ``signoff sim signoff/gotab.toml currents --corner fast_cold`` on the
design of commit 9ba53c0 (mirror at 0.8 um, gotab_core extracted), where the hottest finger reads
4.14 mA (low range) and 3.05 mA (high), rep_a and rep_b into gotab_power 4.26 and 4.22 mA, the
power's out and vss 96.6 and 105.2 mA, and the driver's sense current 1.63 mA (high) and 1.81 mA
(low); the table's other rows are those of commit 7b88d9f. The scripts of gotab_boost,
gotab_power and gotab_core carry the newer figures.
The sizes, each with its current and limit beside it in the cell's script:

.. list-table::
   :header-rows: 1

   * - Cell
     - Path
     - Layer and size
     - Limit
   * - gotab_power
     - finger emitter to ballast, over the PCell's emitter plate
     - Metal2, 3.2 um
     - 6.4 mA
   * - gotab_power
     - ballast contacts, each end
     - 5.46 um bar, 16 contacts
     - 4.8 mA
   * - gotab_power
     - ballast landing
     - 21 Via1
     - 8.4 mA
   * - gotab_power
     - finger collector strap to the bus
     - Metal1 3.9 um and Metal5 3.9 um, joined over the finger
     - 11.7 mA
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
     - rep_a and rep_b lines, each way
     - Metal2, 2.0 um
     - 4.0 mA
   * - gotab_power
     - replica ballast contact, each end
     - one contact
     - 0.3 mA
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
     - boost_a and boost_b tracks
     - Metal2, 2.05 and 2.25 um
     - 4.1 and 4.5 mA
   * - gotab_boost
     - diode track
     - Metal2, 1.1 um
     - 2.2 mA
   * - gotab_boost
     - vcc strap and riser, each row
     - Metal2 and Metal3, 2.4 um, 20 Via2
     - 4.8 mA
   * - gotab_boost
     - RS contacts, each end
     - 2.26 um bar, 7 contacts
     - 2.1 mA
   * - gotab_bias
     - vcc straps and riser
     - Metal2 and Metal3, 1.0 um
     - 2.0 mA
   * - gotab_bias
     - ref_a and ref_b tracks
     - Metal2, 0.4 and 0.8 um
     - 0.8 and 1.6 mA
   * - gotab_powerdown
     - every line
     - Metal2, 0.4 um
     - 0.8 mA
   * - gotab_core
     - vss trunk (power 98.0, driver 9.27, bias 0.80 mA)
     - TopMetal1, 10 um
     - 150 mA
   * - gotab_core
     - vss from the output stage's pin
     - TopMetal1, 8 um
     - 120 mA
   * - gotab_core
     - vcc trunk (boost 7.80, bias 0.80 mA)
     - TopMetal1, 4 um
     - 60 mA
   * - gotab_core
     - vcc to the boost's riser
     - Metal4, 5 um, 45 Via3
     - 10 mA
   * - gotab_core
     - rep_a and rep_b tracks (3.43 and 3.34 mA)
     - Metal3, 2.5 um
     - 5.0 mA
   * - gotab_core
     - rep_a and rep_b into gotab_power
     - Metal4, 2 um, 48 Via2 and Via3
     - 4.0 mA
   * - gotab_core
     - boost_a and boost_b taps (3.13 and 3.05 mA)
     - Metal4, 1.8 um, 12 Via2 and Via3
     - 3.6 mA
   * - gotab_core
     - sense (1.74 mA)
     - Metal3 and Metal4, 1.5 um, TopMetal1 into the boost
     - 3.0 mA
   * - gotab_core
     - drv_out from the driver (7.39 mA)
     - Metal5, 6 um
     - 12 mA

Every path is within its limit at -4 dBm in both ranges. The thinnest are a replica ballast's
single contact (3.43 mA over 16 units, 0.21 mA, against 0.3 mA), the boost's vcc straps (row B's
103 of 199 fingers take 4.69 of the 9.07 mA, against 4.8 mA, with vcc reaching the riser between
the two straps) and
the ballast contacts (4.05 against 4.8 mA). The low range's fingers once carried 6.2 mA each at
this drive, when group A had 8 fingers (doc/failures.rst, Group A's fingers past their emitter
metal in the low range).

gotab_core's wiring is sized from the same figures. The boost's vcc riser is fed from above over
the upper strap's landing, so the riser carries only row A's share (3.9 mA) down to the lower strap,
against 4.8 mA. The output collector current (91.2 mA) reaches the core through the output stage's
own 20 um TopMetal1 pin.

The matches are schematic and not drawn, but the two rsils that carry a collector's DC are sized
against the same specification. Its section 2.7 (Rsil) limits an rsil's current by its contacts,
0.3 mA each (section 2.15). The kit's rsil PCell (rsil_code.py under PDK_ROOT) puts one row of
contacts at each end at 0.34 um pitch: 147 on a 50 um strip and 29 on a 10 um strip. RF, the
output's collector feed, is four 50 um strips, 176 mA against the 96.6 mA of the power's out at
-4 dBm, fast_cold (``make currents`` on the design of commit 9ba53c0, before the feed; not rerun
with it). RD, the driver's feed, is one 10 um strip, 8.7 mA against the
driver's 7.39 mA out in the low range (the 7b88d9f row of the table above). Their Metal1 heads
would be as wide as the strips, 50 and 10 mA. These are figures from the kit's code and earlier
runs, not from a drawing.

gotab_powerdown carries no DC current in either range. In power-down its pull-downs only empty
the bias nodes, and its NOR draws leakage, so the powerdown bench's whole block current (at most
0.07 uA, slow_hot) bounds every one of its paths.

CPU time of the benches
-----------------------

With the four active cells extracted and the bias and boost arrays folded, on the design of
commit 2fe1666 (``/usr/bin/time`` around ``signoff sim signoff/gotab.toml BENCH --corner tt -j 1``,
user and system time of every child, on an 8-core machine shared with other runs):

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - CPU-minutes
   * - rf_hi
     - 1.1
   * - idle with its 30 mismatch samples
     - 4.3
   * - model (four ngspice runs)
     - 8.7

On the design of commit 4762320 they took 1.2, 5.3 and 9.7 CPU-minutes. ``bash .ci/run`` on a
clean clone of commit 9b5ee9d, all five configurations, took 69.8 CPU-minutes and 721 s of wall
time on eight cores. Before the arrays were folded, rf_hi at slow_hot ran past
signoff's 30-minute limit (doc/failures.rst).

The benches added since, timed with ``signoff sim`` while they were written (user time, the
machine shared with other runs): vswr 4.2 CPU-minutes at tt, 5.0 at slow_hot and 4.2 at
fast_cold; powerdown 0.25 at tt; enable 0.75 to 1.0 at tt. CI runs vswr at two corners and the
other two at four, and the powerdown_detector fault reruns powerdown at four corners, so they add
about 15 CPU-minutes to the 69.8 above. ``bash .ci/run`` on a clean clone of commit 5fd6ec9, all
six configurations, printed 235.1 CPU-minutes and 3036 s (beside other runs on the same eight
cores). The machine has no hyperthreads, so the CPU time is the benches' own. The cause is the
move of rshunt out of signoff/gotab.toml (R18): rf_hi at tt took 216.7 s of user time without
it and 60.5 s with it (``/usr/bin/time`` around ``signoff sim signoff/gotab.toml rf_hi --corner tt
-j 1`` on commit ae33efb, and on a copy with rshunt=1e9 back in the configuration's options). The
1 Gohm shunts keep the solver's steps long, and the other transients slow down the same way. A
deck-level ``.options rshunt=0`` does not lift the configuration's option (the powerdown bench read
0.375 uA with it), so we gave every deck but powerdown and enable its own rshunt, as
boost_cut has.

Every transient deck but powerdown and enable now carries rshunt=1e9 in its own options
(commit e2d8aa5), and the model bench's body does too. rf_hi at tt then took 81 s of user time
with its post script (``/usr/bin/time`` around ``signoff sim``, the machine shared with other
runs), and read the same figures. ``bash .ci/run`` on a clean clone of commit 680f89d, all six
configurations, printed 109.3 CPU-minutes and 2091 s, with two other workers' runs on the same
eight cores for most of it, and every configuration ended SIGNOFF PASS.

With gotab_core drawn and extracted as one cell, ``bash .ci/run`` on a clean clone of commit
4f433ed, all seven configurations, printed 82.3 CPU-minutes and 1116 s, with a few ``signoff sim``
runs beside it on the same eight cores, and every configuration ended SIGNOFF PASS. rf_hi at tt
took 73.5 s of user time with the core extracted (core/rf_tt, before the boost and replica
changes). We did not time the benches one by one on the committed design.
