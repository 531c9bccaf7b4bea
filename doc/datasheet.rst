GOTAB datasheet
===============

GOTAB is a two-range Class AB power-amplifier driver for 2.44 GHz on IHP SG13G2, supplied from 1.2 V
and delivered as a hard block. An npn13G2 common-emitter driver feeds an output array of 32
ballasted npn13G2 fingers through lumped matches, and both ports are matched to 50 ohm and
DC-blocked inside. A sense transistor beside the driver carries an eighth of its current. The boost
averages that current and mirrors it through a wide PMOS mirror into the replicas that bias the
output array, so the output bias rises with the drive while the idle current stays low. The high
range runs all 32 fingers. The low range runs 8, switches the output stage's shunt feedback off and
biases the driver from a cell whose current rises with temperature.

The output stage (gotab_power, 260 by 305 um) and the boost mirror (gotab_boost, 175 by 30 um) are
drawn. The other cells are schematics. Figures below name the run that made them and say whether
they come from the model, the schematic or the extracted core, which is gotab_power and gotab_boost
extracted (capacitance only) with the other cells as schematics.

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

The range pins are static and must be changed with no drive applied. The two states with both pins
equal were run with ``make states`` (bench/states.sp) at tt on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 8 8 24 16 44

   * - hi
     - hi_b
     - State
     - Idle current
     - At the fixed drive of -12 dBm
   * - 1
     - 0
     - high range
     - 8.19 mA
     - 13.42 dBm out, 30.3% PAE (``rf_hi``)
   * - 0
     - 1
     - low range
     - 3.88 mA
     - 10.4 dBm out, 42.5 mA (model bench step at -12 dBm)
   * - 0
     - 0
     - off
     - 0.05 mA
     - -49.6 dBm out. Only the reference current flows, so this state can serve as a power-down.
   * - 1
     - 1
     - not valid
     - 10.7 mA
     - 14.3 dBm out with 67.9 mA, against 13.4 dBm and 60.1 mA in the high range (model bench
       step at -12 dBm). Switches of both ranges conduct at once, so this state is not characterised
       at the other corners.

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
     - -12 dBm available power at rfin

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -20 C), slow_hot (ss, 1.14 V, 85 C) and
fast_cold (ff, 1.26 V, -20 C), with the kit's resistor, capacitor and HBT corners wcs at the slow
corners and bcs at fast_cold.

Electrical characteristics
--------------------------

The table is generated from the last ``signoff run signoff/gotab.toml``. Each row gives its least
and greatest value over the corners at which it runs, with the corner, and its value at tt. Rows
judged at tt alone show the same figure three times. The noise floors are estimates from .noise,
because ngspice's devices make no noise in a transient.

.. include:: characteristics.rst

At tt the input return loss at 2.44 GHz is 10.2 dB (high range) and 10.8 dB (low range). The
output network presents the collector's load line to the 50 ohm load, a power match rather than a
conjugate one, so abs(S22) is -3.7 dB (high) and -1.6 dB (low). These come from the sparam
testbench at tt on the extracted core (``make plots``), read between the 2.37 and 2.51 GHz points
of its grid. K stays above 1 from 0.1 to 10 GHz in both ranges at every corner (rows k_hi and
k_lo).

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
form alone cannot. A Rapp limiter follows it. The AM-PM is Saleh's phase form about the
small-signal phase, and the supply current is the idle current plus terms in the output swing
and its square.

The model bench (``model`` in signoff/gotab.toml, gotab/model_bench.py) runs .ac, .noise and a
stepped-drive transient in both ranges with the boost on, and the same transient with the boost
held by a 9.4 nF capacitor on its mirror gate. The drive steps from -30 to +1 dBm in 11 steps of 16
ns, long enough for the output's slow creep after each step (a time constant near 8 ns in rf_hi).
The fit leaves out every step within 1 dB of the
fixed drive, so the model's output there is a prediction, and agree_db compares it with the
transistors' step at the fixed drive.

The bench also fits the lag of the boost's averaging node over the steps. The model holds for
envelopes slower than this lag. Row boost_memory keeps it at most 3.3 ns, so that three of it fit
within the 10 ns settling limit.

Main curves
-----------

The plots are generated by ``make plots`` (gotab/plots.py) from the model bench and sparam at tt on
the extracted core.

.. image:: gain_pae.png

.. image:: ampm.png

.. image:: supply.png

.. image:: sparam.png

Drawn cells, generated by ``make pictures``:

.. image:: gotab_power.png

.. image:: gotab_boost.png

For integration
---------------

- ``make touchstone`` writes touchstone/gotab_hi_CORNER.s2p and touchstone/gotab_lo_CORNER.s2p at
  each corner from the sparam testbench on the extracted core. The files are committed.
- The model's fitted parameters at each corner are in model.json in the model bench's run folder.
  ``make sweeps`` runs the bench at every corner and prints the model's sweeps.
