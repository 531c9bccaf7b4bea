# GOTAB

GOTAB is a two-range Class AB power-amplifier driver for 2.44 GHz with adaptive bias boosting, on
IHP SG13G2, running from 1.14 to 1.26 V between -20 and 85 C. A common-emitter npn13G2 driver
feeds a common-emitter npn13G2 output array of 32 ballasted fingers through lumped matches. A sense
transistor beside the driver carries an eighth of its current. That current is averaged, scaled
and mirrored through a wide PMOS mirror into the replicas that bias the output array, so the
output bias rises with drive while the quiescent current stays low. Two static pins select the high
range (all 32 fingers) or the low range (group A's 16 fingers). In the low range the output stage's shunt
feedback is switched off and the driver is biased from a cell whose current rises with
temperature, which holds the low-range gain when hot. The block is delivered hard, with its own
bias and range control, and the SoC supplies a 50 uA reference current. With both range pins low
the block is powered down and draws no more than the reference current. The five active cells
(driver, bias, boost mirror, output stage and power-down detector) are drawn, and they are placed
and wired in one drawn cell, gotab_core. The three lumped matches stay schematic. The output
match feeds the collector through a 2.1 ohm rsil, whose drop grows with the output current, so
the peak collector voltage is held at the corners with the most gain.

```
 rfin -[match_in]-in- driver + sense 1:8 -drv_out-[match_inter]-pwr_in- output A (16), B (16) -pwr_out-[match_out]- rfout
                          | sense                                         ^ rep_a (16 units, N = 5), rep_b (16 units, N = 5)
                          v                                               |
                     boost: average, PMOS mirror -------------------------+
 iref -------------- bias: reference diode, switched legs ----------------+---> driver replica (16 units)
                           temperature cell (low range) ------------------+
 hi, hi_b ---------> bias, boost, output stage
                     power-down detector: both pins low pulls rep_a, rep_b and the driver replica to vss
```

Everything between the core pins in, drv_out, pwr_in and pwr_out is gotab_core, one drawn cell
with its wiring extracted. The matches and their inductors lie outside it.

## Pins

| Pin | Direction | Use |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked inside |
| rfout | output | RF output into 50 ohm, DC-blocked inside |
| vcc | supply | 1.14 to 1.26 V |
| vss | ground | substrate and emitter return |
| iref | input | 50 uA drawn out of the pin, which sits one PMOS Vsg below vcc |
| hi | input | 1 selects the high range, static CMOS level from vcc |
| hi_b | input | complement of hi |

The valid states are (hi, hi_b) = (1, 0) for the high range, (0, 1) for the low range and (0, 0)
for power-down, changed with no drive applied. (1, 1) is not valid.

## Results

Worst case over the four locked corners (tt, slow_cold, slow_hot, fast_cold) at the fixed drive of
-12.75 dBm available power. gotab_core is extracted as one cell with its wiring (capacitance only,
the PMOS arrays of gotab_bias and gotab_boost folded to one device a leg), and the three matches
are schematics. Each figure comes from `bash .ci/run` on a clean clone of commit cd4be1d (its
`signoff run signoff/gotab.toml`, build/signoff/gotab/report.json), which ended SIGNOFF PASS on
all seven configurations and printed 1308 s and 95.1 CPU-minutes. The model's rows are the model
bench's, fitted to the same netlists.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Output at the fixed drive, high range | at least 11 dBm | 12.08 dBm | slow_hot | rf_hi |
| Output at the fixed drive, typical | at least 11 dBm | 13.69 dBm | tt | rf_hi |
| .ac gain minus large-signal gain | at most 1 dB | -5.79 dB (expanding) | slow_cold | rf_hi |
| PAE at the fixed drive | at least 20% | 26.1% | slow_hot | rf_hi |
| PAE, stretch | at least 28% at tt | 29.2% | tt | rf_hi |
| Peak Vce of any output finger | at most 2.2 V | 1.93 V | fast_cold | rf_hi |
| Boost settling at the mirror gates, the later of v(avg) and v(gate_b): five-period mean within 5% of its step, against its mean over 100 to 120 ns, timed from the end of the 2 ns drive ramp | at most 10 ns | 7.27 ns | slow_hot | rf_hi |
| Boost benefit, cut minus on | at least 0.8 dB at tt | 0.94 dB | tt | boost_cut |
| Boost mirror headroom (mean) | at least 0 mV | 40.5 mV | slow_cold | headroom |
| Small-signal gain, high range | at least 14 dB | 16.15 dB | slow_hot | sparam |
| Small-signal gain, low range | at least 10 dB | 11.55 dB | fast_cold | sparam |
| Rollett K, high range | above 1 | 2.57 | slow_cold | sparam |
| Rollett K, low range | above 1 | 2.59 | slow_hot | sparam |
| abs(Delta), high and low range | below 1 | 0.9939 | fast_cold | sparam |
| Quiescent current, high / low range | at most 16 / 4 mA | 8.72 / 3.98 mA | tt | idle |
| High-range Iq spread, 30 mismatch samples | sigma/mean at most 3.33% | 3.05% | tt | idle |

Rows of our own run with them.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Input reflection S11 at 2.44 GHz, high / low range | at most -10 dB | -11.37 / -10.23 dB | fast_cold / slow_hot | sparam |
| Second / third harmonic at rfout | at most -20 / -35 dBc | -28.6 / -46.0 dBc | fast_cold / tt | rf_hi |
| Peak Vce into a 3:1 load over BVcer, eight phases | at most 0.9 at slow_hot and fast_cold | 0.867 | fast_cold | vswr |
| Residual of rfout into a 3:1 load | at most 0.3 | 0.00027 | fast_cold | vswr |
| Supply current less iref in power-down | at most 1 uA | 0.076 uA | slow_hot | powerdown |
| S21 in power-down | at most -30 dB | -35.6 dB | slow_hot | powerdown |
| Enable into the high / low range | at most 1 us | 456 / 108 ns | slow_cold | enable |
| Return to power-down | at most 1 us | 67 ns | slow_hot | enable |
| Carrier on vcc at the drive, peak to peak | at most 60 mV | 18.0 mV | fast_cold | rf_hi |
| Boost mirror's least instantaneous margin | at least 0 mV | 6.9 mV | slow_cold | headroom |
| Kick residual, high / low range | at most 0.3 | 0.0051 / 0.0073 | slow_hot | kick |
| rfin DC level behind the 50 ohm source | 0.595 to 0.605 V | 0.600 V | every corner | idle |
| Movement of the held mirror gate in boost_cut | at most 0.02 of the step | 0.0113 | tt | boost_cut |

The drawn cells have rows of their own, in kind analog configurations with DRC, LVS and
extraction, from the same CI run:

| Configuration | Row | Limit | Worst | Corner |
|---|---|---|---|---|
| gotab_power | group A collector current over replica A's, against 80/16 | within 10% | -3.67% | slow_hot |
| gotab_power | group B collector current over replica B's, against 80/16 | within 10% | -3.67% | slow_hot |
| gotab_boost | boost legs A and B against their finger ratios | within 5% | -3.13% | slow_cold |
| gotab_driver | sense collector current over driver collector current, against 1/8 | within 5% | -0.79% | fast_cold |
| gotab_bias | ref_b leg current over iref, against 48/8 | within 5% | -2.23% | slow_cold |
| gotab_powerdown | ref_a pull-down to vss in power-down, at 0.1 V | at most 2500 ohm | 481 ohm | slow_hot |
| gotab_core | high-range supply current of the drawn core at idle | 8 to 16 mA | 8.73 mA | tt |

The boost lifts the replica current by 2.39 (slow_hot) to 2.64 (tt), and v(gate_b) settles
within 0.6 ns of v(avg) at every corner. At the drive replica A sits 13 to 26 mV above idle, and
replica B 7 to 20 mV above. The least mean base current of an output finger stays positive,
1.29 uA at fast_cold. At 0.1 GHz, where abs(Delta) peaks, both ports reflect almost
without loss and abs(S12 S21) is under 1e-7 (sparam on the design of commit 5fd6ec9,
doc/design_review.rst, R16). Into the 3:1 load BVcer reads 2.46 V at slow_hot and 2.77 V at
fast_cold, the model's extrapolation beyond the card's 1.6 V, and the largest peak 2.00 and
2.40 V. The crossings of the supply, temperature and process ranges are in doc/records.rst.

The model bench's rows, from the same run:

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Model against transistors at the fixed drive, high range | at most 0.5 dB | 0.09 dB | slow_hot | model |
| Low-range output P1dB on the model, stretch | at least 5 dBm | 10.99 dBm | slow_hot | model |
| Lag of v(avg), the boost averaging node, slower range (our own row) | at most 3.3 ns | 1.73 ns | slow_hot | model |
| The same lag at tt, which the avg_hold fault names (our own row) | at most 3.3 ns | 1.32 ns | tt | model |

signoff/pending lists rows and parts not yet met, and `make check` prints it. Into the 3:1 load tt
reads 0.856 of BVcer (`make vswr` on commit cd4be1d), a corner where the row does not run. At the
crossings of the ranges (bench/crossings.toml on commit cd4be1d, outside CI, doc/records.rst) the
output holds at least 11.75 dBm and the peak Vce at most 2.06 V, but the small-signal gain does not
hold: slow npn13G2 with fast passives (ss_passives_bcs, 1.14 V, 85 C) read 13.87 dB in the high
range and 8.52 dB in the low range, and fast_low_hot 9.84 dB in the low range, against the
specification's 14 and 10 dB. S11 reads -8.0 dB (high) and -9.2 to -9.3 dB (low) at the fast and hot
crossings against our own -10 dB. Every path of DC current is within the process's density at -4 dBm
of drive (bench currents at fast_cold on the design of commit 9ba53c0, doc/records.rst; not rerun
with the collector feed, which lies outside the core), and the schematic feed rsils of the matches
are within their contacts' rating at the currents of the same runs (doc/records.rst, Current
densities). Two aims without a row are short: the high-range spread reads 3.05% over 30 samples
against an aim of 2.5%, and iq_lo 3.98 mA against an aim of 3.6 mA, which leaves 18 uA to its 4 mA.
The boost benefit reads 0.94 dB against an aim of 1.0 dB. It read 1.14 dB before the collector feed
and the drive's move to -12.75 dBm (CI run of commit 899a487), and we have not run the two apart.

The datasheet, doc/datasheet.rst, gives every row's least, typical and greatest value, the model
and the main curves.

## Model

gotab/model.py describes each range, with the boost on and held, as a memoryless amplifier. A gain
term rises with a knee share of the drive (the bias lift of the class AB stage and the boost) ahead
of a Rapp limiter, two Saleh phase terms give the AM-PM, and the supply current grows with the
output swing. The model bench fits it at every corner from .ac, .noise and a stepped-drive
transient of the core, leaving out the steps within 1 dB of the fixed drive, so its output there
is a prediction. `make sweeps` gave these figures on the design of commit 4762320 (model bench, the
four active cells extracted), and its signoff run printed the same agreement. They predate the
retuned matches, the collector feed and the fixed drives since -12 dBm, and `make sweeps` has not
been run since.

| Corner | Agreement | P1dB high, against small-signal / peak gain | P1dB low, against small-signal / peak gain | AM-PM at -12 dBm, high | Boost adds to P1dB, high / low |
|---|---|---|---|---|---|
| tt | 0.08 dB | 16.13 / 15.21 dBm | 11.39 / 10.77 dBm | -20.6 deg | 1.57 / 1.11 dB |
| slow_cold | 0.15 dB | 15.46 / 14.52 dBm | 10.63 / 10.09 dBm | -14.1 deg | 1.30 / 1.01 dB |
| slow_hot | 0.14 dB | 14.50 / 13.77 dBm | 9.14 / 8.71 dBm | -18.1 deg | 1.23 / 1.13 dB |
| fast_cold | 0.12 dB | 17.23 / 16.22 dBm | 13.22 / 12.27 dBm | -17.6 deg | 1.85 / 1.19 dB |

The output noise floor is an estimate from .noise, since ngspice's devices make no noise in a
transient: -150.0 dBm/Hz in the high range and -157.2 dBm/Hz in the low range at tt.

## Fixed drive

The fixed drive is -12.75 dBm available power, in bench/common.inc. The drive window runs from
the drive at which the crossing ss_passives_bcs gives 11 dBm (about -13.36 dBm; slow_hot's edge
lies lower, near -14.55 dBm) to the drive at which fast_cold's peak Vce into a 3:1 load reaches
0.9 of BVcer (about -11.5 dBm). The collector feed holds fast_cold's peak Vce at 2.05 V at
-9.5 dBm, and ff_passives_wcs's at 2.09 V at -11 dBm, so the 2.2 V edge is not reached in the
runs. Compression stays negative over the window, since the output stage expands. The figures
come from `make window` and copies of the crossings' and the 3:1 load's run folders with the
drive edited, on commit cd4be1d, and doc/records.rst keeps them with the earlier edges.

## Drawn cells

Each drawn cell is one Magic Tcl script in layout/, which writes the kit's PCells with
layout/parts.py and draws the wires by hand. `make layouts` runs them into build/layout. Every
path of DC current is sized for the worst corner at -4 dBm of drive against the SG13G2 Process
Specification, section Maximum Current Densities, with the current and limit beside each size in
the script, and doc/records.rst keeps the table of paths. Magic extracts a PMOS array as one
device a finger, so `make folds` folds the bias and boost arrays into one device a leg
(gotab/fold.py), and every configuration simulates the folded netlists.

gotab_core places the five leaves and draws their wiring, and every row of signoff/gotab.toml runs
on its extraction, folded as the leaves are. `make lef` writes its LEF abstract with Magic
(layout/gotab_core_lef.tcl): each pin on its own metal at the cell's edge, the rest of each layer
one obstruction. The LEF is left to the build. The lef check of signoff/gotab_core.toml and
tests/test_lef.py read it back, and the test finds every port of gotab_core as a pin.

| Cell | Size | Arrangement |
|---|---|---|
| gotab_driver | 363 by 44 um | one column of 42 slots, the 8 sense units every third slot among the 16 driver instances and point-symmetric with them, the 16 replica units in two groups of 8 at both ends with a dummy beyond, separate base, collector, sense and emitter tracks, vss and out pins on TopMetal1 |
| gotab_bias | 218 by 44 um | the iref mirror legs interdigitated finger by finger in two rows with end dummies and a gate line per gate net, the tref pair in a second array, the temperature cell's 12 npn13G2 units and its rppd beside, the switches at the edge |
| gotab_boost | 201 by 35 um | diode and the three legs interdigitated in four-finger units (4 um by 0.8 um fingers) in two rows with end dummies, set against the risers so that the side block keeps its place; averaging parts and the 40 um pass gates beside |
| gotab_powerdown | 21 by 11 um | the NOR of the range pins and the three pull-downs in one row, the PMOS pair in its own well, diffusions rising to the lines above, gates dropping to the lines below |
| gotab_core | 408 by 490 um | gotab_power at the top, and below it the driver (flipped so its pins face left), the boost, the bias cell and the power-down cell with their pin edges on one line; a channel on their left holds a Metal3 track a net and the vcc and vss trunks on TopMetal1; in, drv_out and pwr_in leave on Metal5 at the left edge, pwr_out on the output stage's own TopMetal1 pin at the top, the other pins at the bottom edge |
| gotab_power | 237 by 305 um | 32 fingers in two rows about a central emitter bus on TopMetal1, groups A and B alternating, the 32 replica units (paired in their slots) among them point-symmetric about the centre, each collector strap doubled on Metal5, collector buses on TopMetal1, base feeds in two banks, caps and switches beside |

![gotab_driver](doc/gotab_driver.png) ![gotab_bias](doc/gotab_bias.png)
![gotab_boost](doc/gotab_boost.png) ![gotab_power](doc/gotab_power.png)
![gotab_powerdown](doc/gotab_powerdown.png) ![gotab_core](doc/gotab_core.png)

The PNGs are generated by `make pictures` (layout/picture.py) and are committed.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| replica_units | the driver replica built from 8 units in place of 16 | idle, row iq_lo (signoff/gotab.toml) |
| layout_open_leg | the drains of one row of boost fingers left off their tracks | LVS of gotab_boost (signoff/gotab_boost.toml) |
| avg_hold | four 70 um cap_cmim units, about 30 pF, drawn in gotab_core from the boost averaging node to vcc and added to its schematic alike, which slows the averaging pole several times | model bench at tt, row boost_memory_tt (signoff/gotab.toml) |
| driver_sense_on_bus | one sense unit's collector drawn onto the driver's collector bus | LVS of gotab_driver (signoff/gotab_driver.toml) |
| powerdown_detector | one NMOS of the power-down detector's NOR gated from vcc in place of hi_b, in the schematic and the layout alike, so the detector draws current in power-down | powerdown, row pd_current (signoff/gotab.toml) |

## Use

The project needs the `signoff` sign-off tool, ngspice, xschem, Magic, KLayout's Python module
(in `PYTHON_EXE`) and the IHP SG13G2 kit under
`PDK_ROOT`, with Python 3 and the packages in requirements.txt. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

| Command | Does |
|---|---|
| `make` | netlists the schematics and runs the high-range RF bench at tt, printing its figures |
| `make check` | runs every test: pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layouts` | runs the Magic scripts of the drawn cells into build/layout |
| `make folds` | extracts the bias and boost cells and folds their parallel fingers for simulation |
| `make currents` | the DC currents of the drawn cells at -4 dBm of drive, recorded in doc/records.rst |
| `make vswr` | the 3:1 load at tt, recorded in doc/records.rst and the datasheet |
| `make overdrive` | the fixed drive in the low range at fast_cold, recorded in doc/records.rst |
| `make window` | rf_hi at the edges of the drive window, recorded in doc/records.rst |
| `make crossings` | idle, sparam, rf_hi and headroom at the crossings of the ranges, recorded in doc/records.rst |
| `make lef` | build/lef/gotab_core.lef, the core's LEF abstract, written by Magic from the drawn core |
| `make pictures` | the PNGs of the drawn cells in doc/ |
| `make corners BENCH=rf_hi` | one bench at every corner |
| `make sweeps` | the model bench at every corner, then the model's P1dB, AM-AM and AM-PM sweeps in both ranges with the boost on and held, recorded in doc/records.rst |
| `make drive-sweep` | rf_hi at tt over drives from -30 to -4 dBm, against the model at tt, recorded in doc/records.rst |
| `make plots` | the datasheet's curves in doc/, from `make sweeps` at tt and the sparam bench at tt |
| `make touchstone` | touchstone/gotab_hi_CORNER.s2p and gotab_lo_CORNER.s2p at every corner, from the sparam bench |
| `make states` | both range pins high and both low, at tt |
| `make characteristics` | doc/characteristics.rst, the datasheet's table, from the last `signoff run signoff/gotab.toml` |

CI runs `bash .ci/run`, which installs what the project uses and calls `make check`.

## Layout of the project

| Folder | Holds |
|---|---|
| xschem/ | leaf cell schematics, the symbol of the lumped inductor and the symbol of the gotab block |
| netlist/ | the top level (gotab_core, gotab_test with the matches, gotab) and the inductor model |
| layout/ | the Magic scripts of the drawn cells, the PCell writer and the picture script |
| bench/ | ngspice testbenches and the shared bench environment |
| gotab/ | Python measurements run as the benches' post scripts, the model and its bench, the finger folding of extracted arrays, and the generators of the plots, sweeps, Touchstone files and the datasheet's table |
| touchstone/ | the S-parameters of both ranges at every corner, generated by `make touchstone` |
| signoff/ | the sign-off configurations (gotab and the six drawn cells), the locked rows and the pending list |
| doc/ | the datasheet, the design review table, design failures and records |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
