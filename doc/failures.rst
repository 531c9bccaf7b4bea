Design failures
===============

Each entry is a failure met while bringing up the design, with its cause and fix. Figures come from
``signoff sim`` of the bench named at the corner named, on the schematic unless the entry says
extracted (gotab_power and gotab_boost extracted, the other cells schematic).

PMOS legs carried a fraction of their current
---------------------------------------------

The bias legs were first drawn with two to eight fingers of 20 to 40 um. At the same gate voltage a
40 um finger carried about one eighth of the current that its width predicts, so the driver sat at
a tenth of its bias. The kit's PSP binning does not cover such wide fingers. Every PMOS in the bias
and boost cells now uses 5 um fingers (ng = w / 5 um), which mirror within a few percent.

Interstage node with no DC path
-------------------------------

With a series capacitor from the driver and the coupling capacitors of the output stage, the
interstage node floated, and the operating point failed with a singular matrix. The interstage now
has a 3 nH shunt inductor to vss, which is also part of the match.

Loop through the shared supply near 1 GHz
-----------------------------------------

With both collector feeds on vcc behind the 1 nH package, S-parameters at tt gave K below zero from
0.7 to 1.1 GHz, and K above 1 there once the package inductance was removed. The driver now has its
own supply node behind a 29 ohm rsil with 5.4 pF of decoupling, and vcc carries a 4.4 ohm, 25 pF
snubber across the package resonance.

Output stage unstable near 2 GHz
--------------------------------

The output stage alone, driven from 50 ohm, had K of 0.59 near 2 GHz through its collector-base
capacitance. Series resistors ahead of the coupling capacitors brought K to 1.4 at tt but left
0.52 at fast_cold, where the amplifier then oscillated near 250 MHz under drive (v(avg) and the
supply current kept swinging to the end of rf_hi). Shunt feedback around the stage (RFO, 425 ohm,
with CFO) gave K of 1.71 or more at every corner for about 1.9 dB of gain, and the series resistors
shrank to 2 to 3 ohm. After the later change of the driver's feedback capacitor, signoff run reads
K of 1.21 at fast_cold and 1.39 or more elsewhere.

Driver feedback capacitor too small
-----------------------------------

The driver's feedback capacitor was 0.15 pF, 435 ohm at the carrier, so the feedback was mostly
reactive and the driver's gain ranged from 11 dB at slow_hot to 19 dB at fast_cold. With 2 pF the
feedback was resistive, and the large-signal gain at the fixed drive spanned 24.6 to 25.6 dB over
the corners. That capacitor then set the slowest pole of the boost path (below), so it is now
0.49 pF, still mostly resistive at 135 ohm against the 980 ohm resistor.

Sense transistor in saturation
------------------------------

The first averaging resistor ahead of the boost diode was 425 ohm. At the fixed drive the sense
current reached about 0.8 mA, so the sense collector sat at 0.14 V at slow_hot and 0.24 V at tt,
deep in saturation, and its base current loaded the driver's input. The resistor is now 80 ohm and
the diode 200 um wide, which holds the sense collector near 0.55 V at tt under drive.

Boost settling limited by the mirror gates
------------------------------------------

A 4.1 kohm second-pole resistor against about 3 pF of mirror gate capacitance gave a 12 ns pole, and
boost_settle read 26.7 ns at tt. The resistor is now 290 ohm, and settling read 10 to 16 ns over
the corners.

Boost settling limited by the driver's feedback
-----------------------------------------------

After the fast first step, v(avg) crept for another 10 to 20 ns with a time constant near 4 ns.
Runs without self-heating, without the package and with the boost held ruled those out. Under
drive the driver's collector sags, and the 2 pF feedback capacitor recharges through the 980 ohm
resistor and the base feed with a 2.6 ns time constant, which moves the driver's base and so the
sense current. With 0.49 pF the boost settles in 7.0 ns at tt and 8.9 ns at slow_hot.

Low-range gain lost when hot
----------------------------

With every stage biased from the constant iref, gain_lo read 8.04 dB at slow_hot. Scaling iref by
1.2 in sparam at slow_hot gave 10.54 dB, but scaling it by 0.77 at fast_cold gave 8.0 dB and by
0.85 gave 9.5 dB, because the low-range gain goes about as the square of the bias current (both
stages gain as gm). A slope near T^1.5 on both stages would therefore have failed fast_cold. We
switched the output stage's shunt feedback off in the low range (MFB), which raised gain_lo by
1.5 to 2 dB at every corner with K_lo still above 1.1, and gave the low-range driver leg a
temperature cell in gotab_bias. In that cell a diode keeps what an rppd leaves of an iref leg, so
its current rises with temperature and with the rppd's wcs corner, which is where the gain is
short. Extracted, gain_lo now reads 11.18 dB at slow_hot and 11.79 dB at fast_cold.

Boost benefit lost to quiet replica nodes
-----------------------------------------

Eight times the first cut's replica bypass held the replica nodes to 19 and 32 mV of carrier, but
boost_cut at tt then read 0.62 dB of benefit, and 0.59 dB before the vcc decoupling. With the
nodes quiet the output's bias rises by itself at the drive, so the boost adds less. With vcc
decoupled, boost_cut read 0.66 dB at four times the bypass, 0.79 dB at twice and 1.10 dB at the
first cut's. A threshold leg from iref at the sense node raised the lift, but iq_hi_spread rose
with it (below). The bypass is now one and a half times the first cut's (2.0 and 3.6 pF), which
gives 0.85 dB on the schematic, and the headroom's instantaneous margin is held by the vcc
decoupling.

Threshold leg raised the quiescent spread
-----------------------------------------

A PMOS leg from iref into the sense node, taking a tenth, three twentieths or a fifth of the idle
sense current, with the diode narrowed to match, gave 0.80, 0.85 and 0.91 dB of benefit with twice
the first cut's bypass. idle with 30 samples read 3.10, 3.21 and 3.38% sigma over mean against
2.88% without it, as the boost's spread grows with its lift whichever way the lift is made. The
leg was not kept.

Boost settling slowed by the supply decoupling
----------------------------------------------

With 109 pF at the collector feed, rf_hi read 9.97 ns of boost settling at tt and 11.97 ns at
slow_hot with twice the first cut's bypass. v(vcc) itself settled within 8 ns. The sense node
settled well inside 5% after 10 ns while v(avg) lagged it, and a run without the driver's
self-heating settled only 1 ns sooner. The averaging capacitor CS went from 1.35 to 0.34 pF and the
second pole's resistor RA from 290 to 90 ohm, which gave 7.3 ns at tt and 8.8 ns at slow_hot.
Extracted, rf_hi now reads 6.12 ns at tt and 6.30 ns at slow_hot.

No operating point for boost_cut
--------------------------------

The two-copy boost_cut circuit failed gmin and source stepping, and ngspice fell back on a
transient operating point. Once that left the cut copy's mirror gate at 0.19 V instead of 0.49 V
(the hold row caught it, cut_share 0.0208), and with both drawn cells extracted it failed outright.
A 1 Gohm rshunt on every node (rshunt=1e9 in the configuration's options, 1.2 nA at most) lets
dynamic gmin stepping converge.

Emitter names lost in extraction
--------------------------------

xschem named the fingers' emitter nets emit_a_0_ and so on, and the extracted gotab_power carried
them as emit_a_0, without the trailing underscore, so rf_hi's probes failed on the extracted cell.
The netlists now replace a bus index with _0x (bus_replacement_char {_x}), and the layout labels
each emitter with the same name.

Quiescent spread at the limit once extracted
--------------------------------------------

With the driver at 1.5 mA and the boost supplying 60% of the replica current, idle with 30 samples
read 2.88% sigma over mean on the schematic but 3.30% with both drawn cells extracted, since the
extracted netlist orders its devices differently and so draws other samples. Summed by hand, the
replica-to-finger mirror gives about 3.1% of the output current (group A has only four replica
units), the boost 60% of the sense current's 5%, and the driver 4.3% of its own, which comes to
about 3.3% of the total, so the 2.88% had been a lucky draw. The driver now runs at 1.25 mA in the
high range and the boost supplies about half of each replica's current, which lowers the boost's
term while the larger DC rise of a deeper Class AB driver keeps the lift. Extracted, idle reads
3.06% and boost_cut 0.94 dB. More margin needs more replica units, which changes both drawn cells.

Model steps too short for the output's slow creep
-------------------------------------------------

The first model bench stepped the drive every 5 ns. The boost's averaging node settled within each
step, but the output kept creeping. In rf_hi at tt (schematic) the output rises from 13.21 dBm at
6 ns to 13.95 dBm at 40 ns, and the gap to the final value shrinks by about 0.6 every 4 ns, a time
constant near 8 ns. The step at the fixed drive therefore read 13.76 dBm where rf_hi reads
13.93 dBm (model bench and rf_hi at tt, schematic), and the model fitted to those steps predicted
13.58 dBm, 0.35 dB low. Each step now lasts 16 ns and the drive moves in 2 to 3 dB steps, with a
5 ps time step in place of 2 ps to hold the run time. The step at the fixed drive then reads
13.92 dBm and the model agrees within 0.09 dB (same runs). We did not trace the creep further
here. doc/records.rst keeps the earlier search for a similar creep in v(avg).

Replica B's larger legs loaded the low range
--------------------------------------------

With replica B grown from 12 to 36 units and ref_b and boost_b tripled to keep its density,
sparam on the schematic read 10.68 dB of low-range gain at slow_hot, against 11.62 dB before the
change (both ``--schematic``). In the low range group B's feeds (about 58 ohm together) end on
rep_b, and the node's capacitance to ground rose by about 0.8 pF. Runs with one change at a time
gave 0.50 dB of the loss to the boost leg, 0.30 dB to the bias leg and 0.22 dB to the replica
units. Replacing group B's series rsil by an NMOS switch that opens in the low range made it
worse (9.80 dB at slow_hot), because the interstage match had been set with group B's loading.
The temperature cell was steepened instead: RT now takes over half the cell's current, so the
diode's share rises faster with temperature, and the cell runs at half its current (MTI 5, MT 4
fingers, RT 84 um). gain_lo read 11.19 dB at slow_hot and 11.61 dB at fast_cold with iq_lo at
3.887 mA on the schematic.

Boost benefit lost to a stiffer replica B
-----------------------------------------

Thirty-six replica units hold rep_b three times stiffer at DC and carry less carrier, so the cut
copy of boost_cut no longer sags and its gain at the drive rose. boost_cut at tt read 0.60 dB of
benefit on the schematic, against 0.91 dB before the change. Moving a fifth of ref_b's share onto
boost_b gave only 0.74 dB, because the output is near saturation at the drive. Shrinking replica
B's bypass from 49 to 35, 28 and 22 um squares gave 0.72, 0.80 and 0.88 dB, with 94, 107 and
120 mV of carrier on rep_b at tt. The headroom's least instantaneous margin at slow_cold stays on
leg A and read 22.1 mV with the 22 um bypass, against 20.0 mV with 49 um (schematic). With the
drawn driver and its doubled feedback (below) the output stage runs closer to saturation, and the
CI-style run read 0.70 dB with the 22 um bypass. boost_cut at tt on the extracted core then gave
0.76, 0.82 and 0.86 dB at -12 dBm with bypasses of 22, 16 and 10 um (and 0.78, 0.83 and 0.87 dB at
-12.5 dBm). The bypass is now 10 um (0.15 pF), and the fixed drive stays at -12 dBm.

Drawn driver's wiring cost a decibel at the drive
-------------------------------------------------

With gotab_driver drawn and all four active cells extracted, rf_hi at tt read 12.38 dBm and 26.2%
PAE, and sparam 10.83 dB of low-range gain, against 13.44 dBm and 11.15 dB with the driver as a
schematic without wire loads. The extracted driver has 92 fF on its collector, 54 fF on its base
and about 30 fF of coupling between base, collector and the sense node. Runs with only its
capacitors to vss, or only its couplings, added to the schematic driver cost 0.64 and 0.32 dB of
output. Retuning the interstage feed to 3.6 or 3.3 nH won the output back (13.17 and 13.64 dBm)
but lost low-range gain (10.49 and 9.99 dB at tt), and with the input shunt at 4.6 nH as well the
low range read 9.28 dB at fast_cold. The driver's shunt feedback resistor was doubled to
1.96 kohm instead (rsil 0.5 by 140 um), which raised the gain in both ranges: 11.50 dB of
low-range gain at slow_hot, 13.93 dBm and 31.5% at tt. CF was halved to 0.25 pF to keep the
time constant with which the driver's bias follows the drive.

Sense current above an eighth under drive
-----------------------------------------

The sense path of gotab_driver was first sized for an eighth of the driver's current at -4 dBm
(0.9 mA). A run of bench/currents.sp with the sense and driver currents probed read 1.49 mA at
fast_cold, 21% of the driver's 7.20 mA, because the driver's collector swings into saturation
while the sense collector sits at the quiet boost diode. The sense track is sized for 1.5 mA. The
ratio row stays at the idle bias, where the ratio holds within 1%.

Ballast contacts short of the finger current
--------------------------------------------

The 2 by 3 um rsil ballast of an output finger has a contact bar that counts as six contacts,
1.8 mA against 2.72 mA in the hottest finger at -4 dBm (fast_cold). The ballast is now 4 by
7.3 um, the same 15 ohm in the kit's model, with eleven contacts (3.3 mA). gotab_boost's series
rsil RS went from 1 by 10 um to 2 by 21.2 um at the same 78 ohm for its 1.48 mA.

Group A's mirror ratio at slow_hot
----------------------------------

Restated per group, power_ratio read group A 5.25% under its drawn ratio of 10 at slow_hot. About
2% comes from the fingers' base current dropped across their 1.4 kohm feeds and 3% from that base
current drawn from the replica's own feed (beta about 320 there). The combined row had read 9.49
at the same corner against 9 to 11, so the restated rows keep that 10% band.

Finger-level extraction too slow for the benches
------------------------------------------------

Magic extracts each gate stripe of a PMOS array as its own device, even inside a multi-finger
PCell, so the drawn bias and boost arrays came to 202 and 254 PSP instances. With them extracted
a 3 ns slice of rf_hi took 51 s at tt against 17 s with both as schematics, and rf_hi at slow_hot
ran past signoff's 30 minutes. Redrawing the boost in four-finger units did not change the
count. gotab/fold.py now folds parallel fingers into one device a leg (16 and 7 instances), which
signoff checks against the schematic like any extracted netlist, and every configuration
simulates the folded arrays. rf_hi at four corners then took 70 s on four cores.

Group A's fingers past their emitter metal in the low range
-----------------------------------------------------------

In the low range the drive goes to group A alone. ``make currents`` on the design of commit
7c106d9 (four cells extracted) read 6.2 mA of DC in each of its 8 fingers at -4 dBm of drive
(fast_cold), and ``signoff sim signoff/gotab.toml currents
--corner fast_cold --at drive_dbm=-12`` read 4.6 mA at the fixed drive. A finger's emitter current
runs along the PCell's own metal2 plate, 1.56 um wide (3.1 mA), and leaves on a 3.2 um collector
strap (3.2 mA) and an 11-contact ballast bar (3.3 mA). Three changes were tried:

* A 30 ohm ballast: 5.3 mA, but 1.37 dB less low-range gain at slow_hot. This and the next
  attempt ran currents and sparam with ``--schematic`` on edited copies of gotab_power's netlist.
* 24 fingers in group A over 12 replica units, the same ratio: 1.13 dB less low-range gain at
  slow_hot.
* 16 fingers over 8 replica units, drawn, with the emitter strap over the whole plate, a 3.9 um
  collector strap and 4.8 by 9.0 um ballasts (13 contacts an end) whose inner ends sit under the
  bus island. This design was never committed. With it extracted, ``make currents`` read
  3.26 mA in the hottest finger against limits of 3.9 mA, and the cell passed DRC and LVS. On
  the schematic (rf_hi ``--schematic``) the output at slow_hot rose from 13.60 to 13.78 dBm, but
  the extracted out net carried 217 fF more wiring, and ``signoff run signoff/gotab.toml`` read pout_hi 11.11 dBm and PAE 23.7% at slow_hot, PAE 26.8% at tt and
  gain_lo 9.79 dB at fast_cold, which misses its row. The matches were not retuned.

On the first LVS of the 16-finger cell out was shorted to rep_a. The metal4 runs that join the
group tracks to the feed banks crossed a collector stack of the longer column. They were moved
into the gaps between the stacks, and the script now stops if a run meets a stack.

The three attempts kept group A at half of group B's density. Two more cuts in that form lost
boost benefit on the schematic (``boost_cut`` at tt, ``--schematic``, against 1.17 dB before):
16 and 16 fingers over 8 and 24 replica units read 0.93 dB, and 16 and 24 fingers over 8 and 36
units 1.07 dB. Group A then carried half of the drive on a quarter of the bias, and its fingers'
base current pulled rep_a 25 mV down under drive. A larger rep_a bypass (3 to 6 pF) raised the
output but lowered the benefit further (0.87 to 0.83 dB).

The fix makes the two groups alike in the high range. Each has 16 fingers over 16 replica units
(N = 5), and a leg of the bias cell (MAH) and one of the boost (MAH, on MB's switched gate) are
added for replica A in the high range only, so group A runs at group B's density there and at
its old total current in the low range. On the schematic at tt the benefit read 1.22 dB, gain_lo
12.9 dB and iq_lo 3.78 mA. The low range then draws 65 mA at -4 dBm of drive (fast_cold, four
cells extracted), 4.05 mA a finger, since more fingers saturate harder. The ballasts grew to 5.6
by 10.5 um (16 contacts an end, 4.8 mA), and a Metal5 run joined over the finger doubles each
collector strap to the bus. The first cut of that run was on Metal3, where its capacitance to
the base tracks that it crosses cost 0.36 dB of output at tt (rf_hi, four cells extracted). On
Metal5 the cost was 0.09 dB.

Boost mirror gates charged through the diode
--------------------------------------------

At the crossing ff, 1.26 V, 85 C the boost settled in 10.7 ns. A copy of that rf_hi run with
MB's gate saved (design of commit c1ffc54, four cells extracted) showed the gate lagging v(avg) by tens of millivolts for 20 ns: the 2 um pass gates (about 0.7 kohm) charge about
12 pF of MB's gate. With 24 um pass gates the gate followed, but v(avg) then carried the whole
mirror's gate charge through the diode's 1/gm and settled in 11.9 ns. At a fixed overdrive that
time constant goes as the square of the channel length, so the mirror was shortened:

* 0.5 um (widths halved): 4.3 ns at the crossing, but the instantaneous headroom at slow_cold
  read -32 mV, because the shorter legs' current keeps rising with Vsd.
* 0.85 um, with RA cut to 30 ohm and 8 um pass gates: 9.2 ns at the crossing and 6.3 mV of
  headroom, but the signoff run read boost_settle 12.1 ns at slow_hot, where the diode's 1/gm is
  highest.

The mirror went back to 1 um channels, 2 um pass gates and the 90 ohm RA. A faster boost needs a
larger sense current into the diode for the same output, which lowers the mirror ratio, rather
than a shorter mirror. The regrouped output stage lowered the ratio (835 um of legs on the 200 um
diode in place of 1035 um) and the crossing read 10.1 ns. RA at 38 ohm then brought it to 8.4 ns
with no loss of headroom (doc/records.rst, Attempts on rows).

Slow return to power-down
-------------------------

The first run of the enable bench (``signoff sim signoff/gotab.toml enable --corner tt``, four
cells extracted, run while the bench was written) found the block's own current, the supply
current less iref, still at 3.0 uA 1 us after the pin edge back to power-down, 1.5 uA after 2 us
and 1.0 uA after 3 us. It fell as 1/t. When the bias legs turn off, rep_a, rep_b and drv and the
output stage's coupling capacitors (about 11 pF together) keep their charge, which leaves only
through the replica diodes. A diode emptying a capacitor carries about C Vt / t, and the output
and driver mirrors multiply that current.

A small drawn cell, gotab_powerdown, now pulls rep_a, rep_b and drv to vss through NMOS switches
gated by a NOR of hi and hi_b, so they are held low only while both pins are low. The same bench
then read the return in 38 ns at tt and in at most 50 ns (slow_hot). The power-down current at
tt fell from 0.058 to 0.010 uA (powerdown bench), because the legs' leakage now flows to vss
instead of through the mirrors.

Input match centred on the typical corner
-----------------------------------------

The input match (0.87 pF series, 5 nH shunt, 2.4 pF DC block) was sized for gain at tt. sparam
read S11 at 2.44 GHz of -8.94 dB at tt in the high range and -4.82 dB at slow_cold and -5.44 dB at
slow_hot in the low range (design of commit 4f254ad, four active cells extracted, matches
schematic). In copies of those sparam decks with the match replaced by a 1 uF capacitor, run by
ngspice directly, the driver's input at the carrier read 143 to 829 ohm in parallel with 0.96 to
1.21 pF over the four corners and both ranges. It was lowest at fast_cold in the high range and
highest at slow_hot in the low range. No lossless match holds -10 dB over a 5.8 to 1 span of
resistance, since -10 dB allows about 3.7 to 1, so the input Q must come down.

The first kept retune (3 nH shunt with a 3.3 kohm rppd across it) met -10 dB at the four corners
with 1.3 dB to spare, but it was sized on those corners alone. With the output match of the 3:1
load work, ``make crossings`` then read 9.33 dB of low-range gain at fast_low_hot (ff, 1.14 V,
85 C), against 10.14 dB with the old input match, and S11 of -9.3 dB there. The resistor damps
the input most where the driver's input resistance is highest, which is where the low range has
the least gain. The same cascade, extended with the bare two-ports of the four crossings, gave
the kept match: 0.92 pF series and a 3.15 nH shunt with no resistor, whose own loss (Q 10) lowers
the input Q. It reads at most -10.75 dB at the eight corners in the cascade and keeps 10.08 dB of
low-range gain at fast_low_hot. doc/records.rst (Input match over the corners) gives the attempts
and the runs.

DC block above the largest cmim cell
------------------------------------

The first retune of the input match used a 75 um square cmim (8.45 pF) for its DC block. The
kit's cmim PCell draws at most 8 pF (cmim_maxC), so the block could not have been drawn as one
device. It is now 72 um square (7.8 pF), and the match was resized around it.

Peak Vce near BVcer into a 3:1 load
-----------------------------------

The vswr bench (``signoff sim`` while the bench was written, four active cells extracted) first read a
largest peak Vce of 2.24 V at slow_hot and 2.51 V at fast_cold on the design of commit 4f254ad,
0.910 and 0.904 of BVcer at those corners (2.46 and 2.77 V). In the worst phases the collector
carried 0.24 to 0.38 V of second harmonic, which set almost all of the crest above the DC level
plus the fundamental, because the 4.7 pF shunt C1 is about 11 ohm at twice the carrier. C1 is now
6.3 pF (7 ohm there), with L2 at 1.42 nH and C3 at 3.2 pF, so that the collector sees 10.5 ohm at
the carrier in place of 9.9 ohm. With the old input match and the drive of -12 dBm the same
bench then read 2.13 V (0.866) at slow_hot, 2.43 V (0.876) at fast_cold and 2.34 V (0.893) at
tt. At slow_hot the worst phase carries 0.16 V of second harmonic. At fast_cold it still carries
0.24 V, but the new network puts a smaller fundamental swing in the worst phase (1.06 V against
1.09 V).

The first retune of the input match then delivered about 1 dB more of the same drive to the
driver, and at -12 dBm the bench read 0.902 at slow_hot and 0.925 at fast_cold. The fixed drive was re-derived
at -13.25 dBm, where the swing at the collector is back where it was (doc/records.rst, Drive
window).

Larger shunts cost output and low-range gain, because the section behind C1 must then carry more
reactive current through the lossy L2. The kept design reads pout_hi 11.85 dBm at slow_hot
(12.25 dBm before) and gain_lo 10.14 dB at the crossing fast_low_hot (10.44 dB before). A series
trap at twice the carrier in place of C1 left under 0.13 V of second harmonic, but the crest then
took 0.07 to 0.12 V from the fourth harmonic, since above its resonance the trap is inductive and
no longer shunts the collector. fast_cold still read 0.908 (doc/records.rst, Attempts on rows).

Planted faults built from a stale layout
----------------------------------------

The CI run of commit 957ca51 failed its replica_units fault, because the patched copy was
simulated against a driver layout with the old eight replica units. When the fault builds were
made to delete the layout before rebuilding it (commit e2d8aa5), the next CI run showed the cause:
Magic wrote no gotab_driver.mag in the patched copy. signoff builds the planted faults at the same
time, and the kit's PCell library writes each preprocessed module to a fixed name in the system's
temporary folder and deletes it after the import, so one layout build deleted the files that
another was reading, its call of layout/parts.py failed, and Magic stopped before writing the
cell. Before the builds deleted their targets, make went on with the copied layout of the clean
build. A rerun of the three faults on the same clone failed the powerdown_detector build the same
way. layout/parts.py now gives the kit's library a temporary folder of its own in each run, and a
failed layout build prints the end of Magic's log.

Replica taps past their limits at the top of the drive
------------------------------------------------------

With the driver replica at 16 units and twice its current, the currents bench at fast_cold (-4 dBm
of drive, each drawn cell extracted on its own) read the driver's output current 6.99 mA against
6.61 mA, the sense current 1.68 mA against 1.57 mA, boost_a 4.05 mA against 3.82 mA and rep_a into
gotab_power 4.35 mA against 4.11 mA (spread/final_currents_fast_cold and
base_currents_fast_cold). The larger replica current holds drv more firmly against the driver's base
current under drive, which is the likely cause. The core's metal4 taps on boost_a and rep_a had been
sized for the figures before the boost change (1.8 um for 3.1 mA, 2.0 um for 3.4 mA), so both were
already past their limits. The boost taps now take the boost lines' own heights (2.05 and 2.25 um,
4.1 and 4.5 mA) and the power taps 2.25 um (4.5 mA). The vcc straps of gotab_boost (2.4 um of
metal2, 4.8 mA) were sized for 4.69 mA of a 9.07 mA supply, and the supply now reads 9.71 mA, so row
B's strap carries 5.03 mA by its share of the fingers. That strap was grown upward to 2.7 um
(5.4 mA), and row A's keeps 2.4 um for its 4.68 mA.

Emitter names lost in the core's extraction
-------------------------------------------

In Magic's flat extraction of gotab_core the emitter nets that gotab_power labels in its own cell
came out as emitter, emitter_, emitter__ and so on (558 such names), while the other labels of the
leaves kept their flattened names (xpower_base_a, xdriver_fb). rf_hi, vswr and headroom read every
finger's emitter, so their probes found nothing. layout/gotab_core.tcl now labels the 64 emitter
nets again in the core's top cell under their flattened names (xpower_emit_a_0x and so on). signoff
also rewrites a probe such as xdut.x1.n to the flat name only where the path starts at the
extracted cell's instance, and gotab_core sits inside gotab_test, so the decks name the flat nodes
(xdut.xtest.xcore.xpower_base_a) directly.

Quiescent spread over its limit once the core was extracted
-----------------------------------------------------------

With gotab_core extracted as one cell, idle drew other mismatch samples, and iq_hi_spread read
3.43% against 3.33% (merge/idle_tt, with the boost change of Attempts on rows, boost_benefit). The
same design read 3.08% over 100 samples, so the figure of 30 samples sits near the limit on any
draw. Runs with one cell's mismatch at a time put 46% of the variance in the driver's 8 replica
units and 29% in its 8 sense units, which the boost multiplies into the supply (doc/records.rst,
Quiescent spread by cell). The replica now has 16 units with twice the reference current, and idle
reads 3.22% over 30 samples and 2.92% over 100. The replica's own current raised iq_lo from 3.79
to 3.98 mA, against its 4 mA.

Boost settling hidden behind the pass gates
-------------------------------------------

boost_settle was read on v(avg) alone, against its own mean over 30 to 40 ns of a 40 ns run. In the
high range MB and MAH carry about 80% of the boost current and take their gate from gate_b, which
follows avg through the pass gates MSB1 and MSB2. At 2 um the pair is about 2.5 kohm with avg near
mid-supply into about 5.5 pF of gate (plain ngspice decks of the pass gates and of the mirror's
gates at 0.56 V, tt), and once rf_hi ran to 120 ns and
read gate_b as well it gave 50.6 ns at tt where v(avg) gave 4.3 ns (commit 7fabd37's bench on
commit a41122e's design). The 40 ns run's own last 10 ns could not show a tail of that length.

The mirror's settling is its gates' charge over the diode's transconductance, and the
instantaneous headroom at slow_cold holds its channel length. Three attempts, recorded in
doc/records.rst (Attempts on rows, boost_settle at the mirror gates):

* 24 um pass gates with the 1 um mirror: gate_b then follows avg, but avg carries the whole
  mirror's 8.3 pF, and the legs' current settled in 11.8 ns at tt and 11.9 ns at slow_cold.
* The mirror at 0.5 um with half the fingers, drawn: 4.05 ns at tt and 1.13 dB of boost benefit,
  but headroom_instant read -31.8 mV at slow_cold, since the 5% saturation point of a short leg
  sits 48 mV higher.
* The mirror at 0.8 um with 4 um fingers and the finger counts kept, so every ratio and W/L
  stands, and 40 um pass gates (90 ohm as a pair): 5.3 pF of gate, gate_b within 0.4 ns of avg,
  boost_settle 6.4 ns at tt and 7.3 ns at slow_hot, headroom_instant 3.1 mV (signoff sim on the
  design of commit 9ba53c0, at the fixed drive of -13.25 dBm). This is drawn; at -13.5 dBm the CI
  run of commit 899a487 reads 7.40 ns at worst and 5.58 mV.

Peak Vce into the 3:1 load raised by the settled boost
------------------------------------------------------

With the mirror gates settling within a few ns, the boost reaches its full lift early in each
25 ns transient of the vswr bench, and the CI run of commit 9ba53c0 read vswr_vce_margin 0.9068
at fast_cold (2.514 V against 2.772 V of BVcer, phase 3), against 0.896 before and the row's 0.9.
Copies of that run folder run by ngspice: the fixed drive at -13.5 dBm read 0.8974 (2.488 V); MB
and MAH 10% narrower read 0.9022, since the idle current falls with the boost. The fixed drive
then moved to -13.5 dBm (Passives against transistors, below, gives the present one).

Passives against transistors
----------------------------

bench/crossings.toml built ss_passives_bcs and ff_passives_wcs with the npn13G2 corner moved with
the passives, at 1.2 V and 27 C, so slow npn13G2 never met fast passives. With the npn13G2 corner
kept with the MOS corner, at the supply and temperature that push each case furthest, the design of
commit fcda8d5 read 10.65 dBm of output at ss_passives_bcs (ss, hbt wcs, res and cap bcs, 1.14 V,
85 C) and 2.224 V of peak Vce at ff_passives_wcs (ff, hbt bcs, res and cap wcs, 1.26 V, -20 C),
at the fixed drive of -13.5 dBm (``signoff sim bench/crossings.toml rf_hi``).

The rsil corner carries most of it, not the cmim's. Copies of the ss_passives_bcs run with one
library changed read 13.09 dBm with res at wcs, 12.34 dBm with hbt at typ and 10.30 dBm with cap
at typ. The output stage's shunt feedback (RFO), the driver's feedback resistor and the base feeds
gave 0.61, 0.80 and 0.83 dB when each alone was set to its wcs value. On the locked corners the rsil corner
moves with the transistors and offsets them. At these crossings it adds to them, and no fixed
drive served both: ss_passives_bcs needed about -13.25 dBm and ff_passives_wcs reached 2.2 V near
-13.85 dBm.

An rsil of 2.1 ohm now feeds the collector inductor, with 8 cmims of 8.4 pF at its cold end. The
collector supply drops most where the output current is highest, so the peak Vce falls at the
high-gain corners and into the 3:1 load, while the output where the gain is short hardly moves.
In copies of the run folders at -13.5 dBm, an ideal 1.4 ohm with 30 pF read 10.62 dBm at
ss_passives_bcs (10.65 before) and 2.090 V at ff_passives_wcs (2.224 V before). The fixed drive
then rose to -12.75 dBm. The attempts are in doc/records.rst
(Attempts on rows, pout_hi and vce_peak at the passives crossings).

A single rsil of 200 by 60 um in the feed stalled ngspice's transient at ss_passives_bcs, and one
of 40 by 8 um at slow_hot: the first 3 ns of rf_hi took 63 s, against 8 s with an ideal resistor
of the same value, and the 120 ns run had not ended after 10 minutes. We did not find which term
of the model stalls. Four 50 by 60 um rsils in parallel run at the usual speed at every corner run.
