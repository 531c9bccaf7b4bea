Design review
=============

The plan was reviewed against the requirements before any circuit was drawn, by reviewers who had
no part in it. They worked concrete cases by hand and reported only faults they could show. A
second reading of the plan added two cases (P1 and P2), which we ran against the first cut. The
first cut was then read as netlists and waveforms, which gave R9 to R16.
The table keeps each failing case, its severity, the fix and the run that covers it. Runs named
``bench`` are ``signoff sim signoff/gotab.toml BENCH --corner CORNER``, and ``signoff run`` is the
whole configuration in CI. Both now simulate the four active cells extracted and the three
matches schematic. Figures in R1 to R8, P1 and P2 come from the schematic first cut, and those in R9
to R16 from the schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sixteen base feeds of 100 ohm or less, ending on bypassed replica nodes, put about 6 ohm
       across the output stage's input, so the stage gives about 6 dB and the high-range lineup
       falls under 14 dB at slow_hot.
     - high
     - Feeds of 1.4 kohm a finger (at least 30 ohm together). The avalanche current at a 2.2 V
       peak drops under 20 mV in them, so breakdown still holds near BVcer.
     - ``sparam`` gain_hi_db and k_min_hi at every corner. ``rf_hi`` base_current_min_ua
       (positive at every corner in signoff run, least 0.72 uA at fast_cold).
   * - R2
     - In the low range group B's coupling capacitor still ties its feeds to the input bus, so the
       input stays at 6 ohm while Gm falls to a quarter. gain_lo comes out at 3 to 6 dB.
     - high
     - Replica B's bypass switch opens in the low range and group B's node goes to vss through
       2 kohm, so group B's feeds float at RF. Group A runs hotter in the low range.
     - ``sparam`` gain_lo_db and k_min_lo at every corner. ``make overdrive`` (the fixed drive
       in the low range at fast_cold), recorded in doc/records.rst.
   * - R3
     - With single-instance replicas the high-range quiescent current spreads by 5.3 to 5.5%
       sigma over mean, because the kit draws each npn13G2's area with 10% sigma whatever its Nx.
     - high
     - 32 output instances, replicas of 16 units, a driver of 16 instances with an 8-unit
       replica, 8 sense units. Every repeated device is its own instance and nothing carries m=.
     - ``idle`` with 30 mismatch samples (row iq_hi_spread).
   * - R4
     - Boosting with the whole sense current lifts the replica current by the driver's own DC
       rise only, 1.25 to 1.5, which gives about 0.6 dB of benefit.
     - high
     - The driver sits deep in Class AB and the boost supplies 45% of each replica's idle
       current, so the lift is 1 + K(r - 1).
     - ``boost_cut`` benefit_db at tt. ``rf_hi`` replica_lift at every corner.
   * - R5
     - The output stage expands at the fixed drive, so compression_db reads about -4 dB and a
       lone maximum met only by a negative figure fails.
     - high
     - rf_hi lists compression_db in as_printed. The drive is chosen from the large-signal gain.
     - ``rf_hi`` compression_db at every corner.
   * - R6
     - The sense current's carrier is several times its DC step, so a single 2 ns pole leaves
       9 to 17% ripple on avg and settling never reads inside 5%.
     - high
     - The current is averaged ahead of the diode (CS and RS), then a second pole at the mirror
       gates (RA). Settling is read on a five-period moving average.
     - ``rf_hi`` boost_settle_ns at every corner.
   * - R7
     - A Q 10 feed inductor with all its loss in series drops 0.19 V at DC, the collector trough
       saturates, and the drive window between slow_hot's 11 dBm and fast_cold's 1 dB of
       compression shrinks to about 0.5 dB.
     - high
     - Inductor model with half its loss in series and half in parallel, a 10 ohm collector load,
       a harmonic-shorting shunt capacitor at the collector, and a drive window of at least 0.5 dB.
     - ``rf_hi`` pout_dbm, compression_db, pae_pct and vce_peak_v at every corner. The drive
       window is recorded in the README.
   * - R8
     - The model bench at 20 minutes a corner puts CI near 50 minutes, and only one planted fault
       was named.
     - medium
     - One stepped-drive transient a range in the model bench, with the boost on and held, run
       four at once on one thread each. Three faults named. The boost pole slip is caught by our
       own row boost_memory on the model's averaging lag, because model_agree compares a model
       fitted to the same faulty circuit and would move by tenths of a dB at most.
     - CI wall time, recorded at each landing. Fault avg_wire_load (row boost_memory), since the
       core was drawn avg_hold (row boost_memory_tt).
   * - P1
     - A shunt inductor on the driver's base side shorts its bias. Moved to the pin side, it
       leaves rfin with a 2 ohm DC path to vss, so a preceding stage at 0.6 V behind 50 ohm loses
       its operating point while every bench (driven with no DC) still passes.
     - high
     - The shunt inductor sits on the base side in series with a second cmim (C2) to vss, and C1
       blocks DC at rfin. Every bench's source carries 0.6 V of DC.
     - ``idle`` rfin_dc_v at every corner (row rfin_dc_block: the pin stays within 5 mV of the
       source's 0.6 V).
   * - P2
     - Both stages' collector feeds share vcc behind the package. Output current can return
       through the driver's feed and close a loop near 1 GHz that oscillates, while S12 stays tiny
       and K and abs(Delta) still pass at the outer ports.
     - high
     - The driver has its own supply node behind 29 ohm and 5.4 pF, and vcc carries a 4.4 ohm,
       25 pF snubber. Shunt feedback around the output stage holds K above 1 at fast_cold.
     - ``kick`` at every corner: a current kick into the interstage and vcc, idle and driven,
       in both ranges, whose non-harmonic residual must decay (rows kick_hi and kick_lo).
   * - R9
     - gain_lo at slow_hot read 8.04 dB, because gm fell as 1/T at a constant reference current.
       A temperature slope near T^1.5 on both low-range stages, as first proposed, takes
       fast_cold to 8.0 dB (sparam with iref scaled by 0.77), since the low-range gain goes as
       the square of the bias current.
     - high
     - The output stage's shunt feedback is switched off in the low range (MFB), which is worth
       1.5 to 2 dB there with K still above 1.1. The low-range driver leg comes from a cell in
       gotab_bias whose diode keeps what an rppd leaves of an iref leg, so it rises with
       temperature and with the rppd's wcs corner, and it is off in the high range.
     - ``sparam`` gain_lo_db at every corner (row gain_lo). ``idle`` iq_lo_ma at tt.
   * - R10
     - A temperature leg in the high range would add its mismatch to iq_hi_spread.
     - high
     - The leg acts in the low range only. The high range keeps its iref bias.
     - ``idle`` with 30 mismatch samples (row iq_hi_spread).
   * - R11
     - Quietening the replica nodes removes their carrier sag, so the output's bias at the drive
       rises by itself and the boost's benefit falls.
     - high
     - Measured with ``boost_cut`` at tt: 0.62 dB with eight times the first cut's bypass, 0.79 dB
       with twice, 1.10 dB with the first cut's. R4's threshold leg gave 0.80, 0.85 and 0.91 dB
       for a tenth, three twentieths and a fifth of the idle sense current, but iq_hi_spread
       rose to 3.10, 3.21 and 3.38%, as R4's own formula predicts. We raised the bypass by half
       (2.0 and 3.6 pF) with no threshold leg, and lowered the driver's high-range bias from
       1.5 to 1.25 mA, which raises its DC rise under drive (r, R4's lever) so that the boost
       can supply about half of the replica current instead of 60%. With both drawn cells
       extracted boost_cut reads 0.94 dB and idle 3.06%. The fixed drive was re-derived and
       stays at -12 dBm (doc/records.rst).
     - ``boost_cut`` benefit_db at tt (row boost_benefit). ``rf_hi`` rep_a_shift_mv and
       rep_b_shift_mv (replica node at the drive against idle) and ``make window``.
   * - R12
     - The kick bench was left out of the plan's CPU budget.
     - medium
     - kick stays at every corner, and CI's wall time is recorded at each landing.
     - CI wall time in the closing note of each landing.
   * - R13
     - vcc carried 257 to 304 mV peak to peak of carrier at the fixed drive.
     - high
     - 13 cmims of 8.4 pF (109 pF) at the collector feed's cold end, and the snubber changed to
       3.2 ohm with 336 pF, three times the decoupling.
     - ``rf_hi`` vcc_ripple_mv at every corner (row vcc_ripple, at most 60 mV). ``kick`` rows
       kick_hi and kick_lo.
   * - R14
     - At slow_cold the boost legs dipped about 70 mV under Vsd,sat within each carrier period
       while the headroom row judged only the mean.
     - medium
     - The vcc decoupling of R13 removes most of the dip. ``headroom`` prints the least
       instantaneous margin over 20 to 40 ns.
     - ``headroom`` margin_min_mv at slow_cold (row headroom_instant, at least 0).
   * - R15
     - The large-signal gain expands to a peak near -13 dBm of drive, which a Rapp or Saleh model
       cannot draw.
     - medium
     - The model's gain term rises with a knee share of the drive (the bias lift from the class
       AB stage and the boost) ahead of a Rapp limiter (gotab/model.py). The datasheet gives P1dB
       against the small-signal gain and against the peak gain.
     - ``model`` agree_db at every corner (row model_agree), p1db_hi_dbm and p1db_lo_dbm.
       ``make sweeps`` and ``make drive-sweep``, recorded in doc/records.rst.
   * - R16
     - abs(Delta) peaks at 0.1 GHz (0.9937 at fast_cold), 0.006 under the limit.
     - medium
     - No change. At 0.1 GHz both DC-blocked ports reflect almost without loss and
       abs(S12 S21) is under 1e-7, so abs(Delta) is the product of two passive reflections
       (0.996 and 0.998 at fast_cold). It can reach 1 only if a port turns active at 0.1 GHz,
       which K (above 1 there by orders of magnitude) and the kick bench rule out. Loss added
       at a port would cost gain at the carrier for no stability margin.
     - ``sparam`` delta_max, s11_low, s22_low and loop_low at every corner (rows delta_hi and
       delta_lo).


Review of the third revision
----------------------------

The third revision draws the driver and the bias cell, grows replica B and sizes every DC path.
Its reviewer worked cases by hand from the netlists and model cards and ran no simulation, so
each row below names the run that now covers it. Figures are from ``signoff run`` with the
active cells extracted (bias and boost folded, ``make folds``) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Doubling replica A for the spread would push iq_lo over 4 mA, and the mirror_ratio row
       was written for N = 10 in both groups.
     - high
     - Replica B alone grows to 36 units, with ref_b and boost_b tripled. mirror_ratio is
       restated per group against its drawn ratio (10 and 120/36). The larger legs loaded the
       low range and cost boost benefit (doc/failures.rst), which the steeper temperature
       cell, the doubled driver feedback and the 0.15 pF replica B bypass took back.
     - ``idle`` with 30 samples (iq_hi_spread), iq_lo, ``power_ratio`` rows mirror_ratio_a
       and mirror_ratio_b, ``boost_cut``, ``rf_hi`` at every corner.
   * - R18
     - rshunt=1e9 on every node draws about 0.3 uA in power-down.
     - medium
     - rshunt moved from signoff/gotab.toml into bench/boost_cut.sp, the one deck whose
       two-copy operating point needs it. The powerdown bench at tt read 0.368 uA with it and
       0.058 uA without (before the power-down detector, design of commit 71d1e77, runs made
       while the bench was written).
     - ``powerdown`` row pd_current at every corner. rf_hi, sparam, idle and kick at tt and
       headroom at slow_cold ran without rshunt before it left the configuration, with the same
       figures, but every transient ran about 3.6 times longer without it. Every transient deck
       but powerdown and enable now sets rshunt in its own options, and the CI run of commit
       680f89d took 109.3 CPU-minutes (doc/records.rst, CPU time of the benches).
   * - R19
     - A zero-delay line for the vswr bench's phase k = 0 stops the transient.
     - high
     - The phases run from k = 1 to 8. A line of half a carrier period (k = 8) is a whole turn
       at the carrier and every harmonic, so it stands for k = 0.
     - ``vswr`` at slow_hot and fast_cold in the CI run of commit 5fd6ec9, all eight phases to
       25 ns, and ``make vswr`` at tt.
   * - R20
     - The kit's npn13G2 is a VBIC model whose avalanche grows when hot, so BVcer is lowest at
       slow_hot.
     - high
     - The BVcer sweep runs in the vswr deck at each corner, and each corner's peak is judged
       against its own BVcer. Row vswr_vce_margin says that BVcer is the model's
       extrapolation, and vswr_vce_peak prints the peak beside 2.0 V. The peak first read 0.910
       of BVcer at slow_hot and 0.904 at fast_cold, and C1 of the output match went from 4.7 to
       6.3 pF (doc/failures.rst). The new input match delivers about 1 dB more of the drive, so
       the fixed drive went to -13.25 dBm (doc/records.rst, Drive window).
     - ``vswr`` rows vswr_vce_margin and vswr_ring at slow_hot and fast_cold, 0.880 and 0.877
       (BVcer 2.460 and 2.773 V), in the CI run of commit 5fd6ec9 with the five active cells
       extracted. ``make vswr`` at tt reads 0.902 (BVcer 2.624 V), which signoff/pending keeps.
   * - R21
     - Two more extracted cells raise the cost of every bench past 200 CPU-minutes.
     - high
     - Magic extracts a device a finger, and the bias and boost arrays came to 456 PSP
       instances, which made rf_hi at slow_hot run past signoff's 30 minutes. gotab/fold.py
       folds parallel fingers into one device a leg (23 instances), and every configuration
       simulates the folded netlist. avg_wire_load, and since the core was drawn avg_hold,
       names boost_memory_tt, a twin of boost_memory judged at tt alone. The vswr bench runs at two corners with 25 ns phases.
     - CPU minutes printed by ``.ci/run``. doc/records.rst keeps the bench times and the CI
       runs.
   * - R22
     - The output stage's emitter current left on a 6 um Metal3 line (12 mA) against about
       80 mA at -5 dBm of drive, and the finger straps were short too.
     - high
     - Every DC path of the four drawn cells is sized for the worst corner at -4 dBm of drive.
       The emitter, ground and collector returns of gotab_power and the vss and out pins of
       gotab_power and gotab_driver are on TopMetal1.
     - The table of paths in doc/records.rst, from ``make currents``.


Regrouping of the output stage
------------------------------

Group A grew from 8 to 16 fingers so that the low range's overdrive current fits each finger's
metal, and group B shrank from 24 to 16. Both replicas now have 16 units (N = 5), and the bias
and boost cells gained a high-range leg for replica A. The plan put group A in the middle of each
row with group B outside it. With two groups of 16 the fingers alternate instead, with the
replica pairs among them and the column point-symmetric, so both groups share the centroid and
their summed squared distances from it differ by 2% (189 against 193 pitches squared). A curved
gradient such as a hot centre then moves them alike, and the low range's heat spreads over the
whole array. No separate reviewer worked this change. The cases below were met in our own runs
and are in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Group A at half of group B's density carried half of the drive on a quarter of the bias,
       and boost_benefit fell to 0.93 dB on the schematic (1.17 dB before).
     - high
     - Replica A has 16 units, and MAH legs in the bias and boost cells double rep_a in the high
       range only, so both groups run at one density there.
     - ``boost_cut`` at tt (row boost_benefit), ``power_ratio`` rows mirror_ratio_a and
       mirror_ratio_b, ``idle`` with 30 samples (iq_hi_spread) and iq_lo.
   * - R24
     - With 16 fingers the low range draws 65 mA at -4 dBm of drive (fast_cold), 4.05 mA a finger,
       more than the 3.9 mA collector strap.
     - high
     - 5.6 by 10.5 um ballasts and a Metal5 run beside each collector strap. On Metal3 the run
       cost 0.36 dB of output through its capacitance to the base tracks.
     - ``make currents`` and the table of paths in doc/records.rst, ``rf_hi`` at every corner.
   * - R25
     - The 2 um pass gates charge MB's and MAH's gates 50.6 ns after avg, the node read.
     - high
     - Mirror at 0.8 um, 40 um pass gates.
     - ``rf_hi`` boost_settle_ns on avg and gate_b over 120 ns at every corner.

   * - R26
     - Slow npn13G2 with fast passives gave 10.65 dBm at the fixed drive, fast npn13G2 with slow
       passives 2.224 V of peak Vce.
     - medium
     - 2.1 ohm rsil collector feed, fixed drive -12.75 dBm.
     - ``rf_hi`` and ``sparam`` of bench/crossings.toml at ss_passives_bcs and ff_passives_wcs.
