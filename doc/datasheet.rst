GOTAB datasheet
===============

GOTAB is a two-range Class AB power-amplifier driver for 2.44 GHz on IHP SG13G2, supplied from 1.2 V
and delivered as a hard block. An npn13G2 common-emitter driver feeds an output array of 32
ballasted npn13G2 fingers through lumped matches, and both ports are matched to 50 ohm and
DC-blocked inside. A sense transistor beside the driver carries an eighth of its current. The boost
averages that current and mirrors it through a wide PMOS mirror into the replicas that bias the
output array, so the output bias rises with the drive while the idle current stays low. The high
range runs all 32 fingers. The low range runs group A's 16, switches the output stage's shunt
feedback off and biases the driver from a cell whose current rises with temperature. With both
range pins low the block is powered down.

The five active cells are drawn: the driver (gotab_driver), the bias cell (gotab_bias), the boost
mirror (gotab_boost), the output stage (gotab_power) and the power-down detector
(gotab_powerdown). They are placed and wired in one drawn cell, gotab_core, which the SoC places
as a hard macro (Core abstract, below). The three lumped matches, whose inductors lie outside the
core, are schematics. Figures below name the run that made them and say whether they come from the
model, the schematic or the extracted core, which is gotab_core extracted as one cell with its
wiring (capacitance only, the PMOS arrays folded to one device a leg) and the matches as
schematics. Figures from runs before the core was drawn say so, since estimated wire loads then
stood between the cells. The CI run named below is
``bash .ci/run`` on a clean clone of commit cd4be1d.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Direction
     - Use
   * - rfin
     - input
     - RF input, 50 ohm, DC-blocked. A preceding stage may hold it at any DC level.
   * - rfout
     - output
     - RF output into 50 ohm, DC-blocked
   * - vcc
     - supply
     - 1.14 to 1.26 V
   * - vss
     - ground
     - substrate and emitter return
   * - iref
     - input
     - 50 uA drawn out of the pin, which sits one PMOS Vsg below vcc
   * - hi
     - input
     - range select, static CMOS level from vcc
   * - hi_b
     - input
     - complement of hi

An xschem symbol of the block is xschem/gotab.sym. Its pins follow ``.subckt gotab rfin rfout vcc
vss iref hi hi_b`` in netlist/gotab.spice.

Range states
------------

The range pins are static and must be changed with no drive applied. The figures of the valid
states and of power-down come from the CI run, on the extracted core at the fixed drive of
-12.75 dBm. The state with both pins high was run with ``make states`` (bench/states.sp) at tt on
the design of commit 4762320, at the earlier fixed drive of -12 dBm.

.. list-table::
   :header-rows: 1
   :widths: 8 8 20 20 44

   * - hi
     - hi_b
     - State
     - Idle current
     - At the fixed drive
   * - 1
     - 0
     - high range
     - 8.72 mA (tt)
     - 13.69 dBm out and 29.2% PAE at tt, at least 12.08 dBm (slow_hot)
   * - 0
     - 1
     - low range
     - 3.98 mA (tt)
     - small-signal gain 12.97 dB at tt, at least 11.55 dB (fast_cold)
   * - 0
     - 0
     - power-down
     - 0.01 uA at tt, at most 0.08 uA (slow_hot), beyond the 50 uA that iref sinks
     - S21 at most -35.6 dB (slow_hot)
   * - 1
     - 1
     - not valid
     - 13.9 mA
     - 14.7 dBm out with 72.9 mA at -12 dBm. The state is not intended and was run at tt alone.

Power-down and enable
---------------------

In power-down every bias leg is off, and the power-down detector, a NOR of hi and hi_b, pulls
the two replica nodes and the driver replica node to vss so that their charge cannot keep the
mirrors conducting. The reference current still flows through the block, and the rows count the
supply current less it. Rows of our own hold it under 1 uA and S21 under -30 dB at every corner
(bench powerdown). The enable bench steps the pins with no drive, from power-down into each range
and back, through the 1 kohm pin resistors of the bench with 1 ns edges.

.. list-table::
   :header-rows: 1

   * - Figure (CI run)
     - Limit
     - tt
     - Worst
   * - Supply current less iref in power-down
     - at most 1 uA
     - 0.012 uA
     - 0.076 uA (slow_hot)
   * - S21 at 2.44 GHz in power-down
     - at most -30 dB
     - -38.0 dB
     - -35.6 dB (slow_hot)
   * - Enable into the high range, supply current within 2% of final
     - at most 1 us
     - 152 ns
     - 456 ns (slow_cold)
   * - Enable into the low range, within 2% of final
     - at most 1 us
     - 91 ns
     - 108 ns (slow_cold)
   * - Return to power-down, block current under 1 uA
     - at most 1 us
     - 48 ns
     - 67 ns (slow_hot)

The high range is slowest to enable at slow_cold, where the 2 um pass gates of the bias cell hand
the high-range gate line to the reference diode at a low overdrive.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Range
   * - Supply vcc
     - 1.14 to 1.26 V, through a package of 1 nH and 0.2 ohm
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 50 uA
   * - Carrier
     - 2.44 GHz
   * - Source and load
     - 50 ohm
   * - Fixed drive
     - -12.75 dBm available power at rfin
   * - Continuous drive, either range
     - at most -4 dBm available power

The drive limit keeps every path of DC current within the process's current densities
(doc/records.rst, Current densities). The low range's fingers are the most heavily loaded, with
4.14 mA each at -4 dBm of drive at fast_cold (``make currents`` on the design of commit 9ba53c0,
before the collector feed, not rerun since).

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -20 C), slow_hot (ss, 1.14 V, 85 C) and
fast_cold (ff, 1.26 V, -20 C), with the kit's resistor, capacitor and HBT corners wcs at the slow
corners and bcs at fast_cold.

Electrical characteristics
--------------------------

The table is generated by ``make characteristics`` from the ``signoff run signoff/gotab.toml`` of
the CI run, which ended SIGNOFF PASS. Each row gives its least
and greatest value over the corners at which it runs, with the corner, and its value at tt. Rows
judged at tt alone show the same figure three times. The noise floors are estimates from .noise,
because ngspice's devices make no noise in a transient.

.. include:: characteristics.rst

The input is matched to 50 ohm at every corner. Rows of our own hold S11 at 2.44 GHz under -10 dB
in both ranges, and it reads -16.2 dB (high) and -17.6 dB (low) at tt, and at worst -11.4 dB
(high, fast_cold) and -10.2 dB (low, slow_hot) in the CI run. The output network presents the
collector's load line to the 50 ohm load, a power match rather than a conjugate one, so abs(S22)
at 2.44 GHz is -5.2 dB (high) and -2.8 dB (low) at tt. These come from the sparam testbench on the
extracted core in the CI run, read at the 2.44 GHz point of its in-band sweep. The files in
touchstone/ come from ``make touchstone`` on the design of commit cd4be1d. K stays above 1 from
0.1 to 10 GHz in both ranges at every corner (rows k_hi and k_lo), at least 2.57.

The boost path settles within 10 ns of the end of the drive's 2 ns ramp at every corner (row
boost_settle). The figure is read at the mirror gates that carry the boost: v(avg), the gate of the
diode and of MA, and in the high range v(gate_b), the gate of MB and MAH behind the pass gates. Each
node's moving mean over five carrier periods must stay within 5% of its step, against its mean over
100 to 120 ns of the run, and the later node counts. The CI run reads 6.30 ns at tt and 7.27 ns at
worst (slow_hot), with v(gate_b) 0.2 to 0.6 ns behind v(avg).

Harmonics
---------

The SoC's output filter is sized from the harmonics at rfout at the fixed drive into 50 ohm, read
by rf_hi's flat-top FFT over 20 to 40 ns. Rows of our own hold them at every corner (CI run).

.. list-table::
   :header-rows: 1

   * - Harmonic
     - Limit
     - tt
     - Worst
   * - Second
     - at most -20 dBc
     - -32.4 dBc
     - -28.6 dBc (fast_cold)
   * - Third
     - at most -35 dBc
     - -46.0 dBc
     - -46.0 dBc (tt)

Mismatched load
---------------

The vswr bench drives the fixed drive into a 3:1 load at eight phases (a 50 ohm line of k/16 of a
carrier period ended in 150 ohm) and reads the largest peak Vce of any output finger against
BVcer of one finger as it is terminated. The npn13G2 card is a VBIC model fitted to 1.6 V, so
BVcer is the model's extrapolation. Its avalanche grows with temperature, so BVcer is lowest hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (``make vswr``)
     - slow_hot (CI run)
     - fast_cold (CI run)
   * - BVcer of one finger
     - 2.62 V
     - 2.46 V
     - 2.77 V
   * - Largest peak Vce, 8 phases
     - 2.25 V
     - 2.00 V
     - 2.40 V
   * - Peak over BVcer (own row: at most 0.9 at slow_hot and fast_cold)
     - 0.856
     - 0.815
     - 0.867

The peak reaches 2.0 V at every corner, and at tt, where the row does not run, it reads 0.856 of
BVcer (``make vswr`` on commit cd4be1d). The output shows no oscillation under mismatch (residual
at most 0.00027 of the output, against 0.3), and every finger's mean base current stays
positive. Into a 3:1 load the fixed drive should not be exceeded.

Model
-----

gotab/model.py describes each range, with the boost on and held, as a memoryless amplifier. The
output amplitude for an EMF amplitude :math:`a` at rfin is

.. math::

   v_\mathrm{lin} = \tfrac{1}{2} G_0 \, a \left(1 + L \frac{x}{1 + x}\right), \quad
   x = (a / a_L)^2, \qquad
   v_\mathrm{out} = \frac{v_\mathrm{lin}}{\left(1 + (v_\mathrm{lin} / V_\mathrm{sat})^{2p}\right)^{1/2p}}

where :math:`G_0` is the small-signal gain from .ac and the bracket is the bias lift of the output
stage. That lift comes from the class AB stage's own rectified current and from the boost. It is
square-law at small drive and levels off, so it draws the gain expansion that a Rapp or Saleh
form alone cannot. A Rapp limiter follows it. The AM-PM is the sum of two Saleh phase terms, one
that turns the phase as the stage expands and one with a later knee that turns it back as the
output saturates. The supply current is the idle current plus terms in the output swing and its
square. Every parameter but the small-signal gain (from .ac) and the idle current (from the
operating point) is fitted to the stepped-drive transient of the same range and corner, and
gotab/model.py names the run of each beside it.

The model bench (``model`` in signoff/gotab.toml, gotab/model_bench.py) runs .ac, .noise and a
stepped-drive transient in both ranges with the boost on, and the same transient with the boost
held by a 9.4 nF capacitor on its mirror gate. The drive steps from -30 to +1 dBm in 11 steps of 16
ns, long enough for the output's slow creep after each step (a time constant near 8 ns in rf_hi).
The fit leaves out every step within 1 dB of the
fixed drive, so the model's output there is a prediction, and agree_db compares it with the
transistors' step at the fixed drive.

On the earlier design (commit fe4efe5, gotab_power and gotab_boost extracted) the model's output
stayed within 0.17 dB of rf_hi at tt from -30 to -4 dBm of drive, and its PAE within 1.3 points
(``make drive-sweep``, doc/records.rst). That sweep has not been run on the drawn core. Its AM-PM past P1dB
is good to a few degrees only.

The bench also fits the lag of v(avg), the boost's averaging node, over the steps, and the model
holds for envelopes slower than that lag of v(avg); row boost_memory keeps it at most 3.3 ns. The
boost current that sets the output's bias follows the mirror gates: in the high range gate_b, the
gate of MB and MAH, trails v(avg) through the pass gates, and row boost_settle reads the later of
the two (Electrical characteristics).

Main curves
-----------

The plots are generated by ``make plots`` (gotab/plots.py) from the model bench and sparam at tt on
the extracted core. They were last made on the design of commit 4762320, before the matches were
retuned, the collector feed was added and the fixed drive moved to -12.75 dBm, and have not been
remade since.

.. image:: gain_pae.png

.. image:: ampm.png

.. image:: supply.png

.. image:: sparam.png

Drawn cells, generated by ``make pictures``:

.. image:: gotab_powerdown.png

.. image:: gotab_driver.png

.. image:: gotab_bias.png

.. image:: gotab_power.png

.. image:: gotab_boost.png

.. image:: gotab_core.png

Core abstract
-------------

The SoC places gotab_core, the drawn active core, and the three matches around it, whose
inductors lie outside the core. ``make lef`` writes build/lef/gotab_core.lef with Magic from the
drawn core (layout/gotab_core_lef.tcl). Every pin keeps its own metal, and all other metal of each
layer is one obstruction. The abstract is 408.2 by 490.0 um, and its pins, in the order of
``.subckt gotab_core`` in netlist/gotab.spice, are:

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 50

   * - Pin
     - Direction
     - Layer, edge
     - Use
   * - in
     - input
     - Metal5, left
     - driver base, from the input match
   * - drv_out
     - output
     - Metal5, left
     - driver collector, to the interstage match (7.4 mA DC at -4 dBm, fast_cold)
   * - pwr_in
     - input
     - Metal5, left
     - output-stage input, from the interstage match
   * - pwr_out
     - output
     - TopMetal1, top
     - output collectors, to the output match (91 mA DC at -4 dBm, fast_cold)
   * - vcc
     - supply
     - TopMetal1, bottom
     - bias, boost and power-down cells
   * - vss
     - ground
     - TopMetal1, bottom
     - emitter return and substrate (108 mA at -4 dBm, fast_cold)
   * - iref
     - input
     - Metal5, bottom
     - 50 uA reference
   * - hi, hi_b
     - input
     - Metal5, bottom
     - range pins
   * - avg
     - output
     - Metal5, bottom
     - boost averaging node, for test only, left open in the SoC

The output and driver collectors take their DC from vcc through the matches' feed resistors and
shunt inductors, so
the core's vcc pin carries only the bias and boost currents (about 10 mA at -4 dBm, fast_cold). The
currents are those of doc/records.rst, Current densities.
The abstract is checked by the lef check of signoff/gotab_core.toml and read back by
tests/test_lef.py, which finds every port of gotab_core as a pin on Metal5 or TopMetal1 at the
cell's edge.

For integration
---------------

- ``make touchstone`` writes touchstone/gotab_hi_CORNER.s2p and touchstone/gotab_lo_CORNER.s2p at
  each corner from the sparam testbench on the extracted core: 40 points a decade from 0.1 to
  10 GHz, with the band from 2.3 to 2.6 GHz on a 10 MHz grid in place of the decade's points
  there. The files are committed.
- The input match's shunt inductor (3.15 nH, Q 10 at the carrier in netlist/gotab_ind.spice) lies
  outside the core, and S11 is sensitive to it. In a cascade of the core's two-ports over the
  locked corners and the crossings, 2% off its value lifts the worst S11 to -9.8 dB (doc/records.rst,
  Input match over the corners).
- The model's fitted parameters at each corner are in model.json in the model bench's run folder.
  ``make sweeps`` runs the bench at every corner and prints the model's sweeps.
