# GOTAB

GOTAB is a two-range Class AB power-amplifier driver for 2.44 GHz with adaptive bias boosting, on
IHP SG13G2, running from 1.14 to 1.26 V between -20 and 85 C. A common-emitter npn13G2 driver
feeds a common-emitter npn13G2 output array of 32 ballasted fingers through lumped matches. A sense
transistor beside the driver carries an eighth of its current. That current is averaged, scaled
and mirrored through a wide PMOS mirror into the replicas that bias the output array, so the
output bias rises with drive while the quiescent current stays low. Two static pins select the high
range (all 32 fingers) or the low range (8 fingers). The block is delivered hard, with its own bias
and range control, and the SoC supplies a 50 uA reference current.

```
 rfin -[match_in]-- driver + sense 1:8 --[match_inter]-- output group A (8), group B (24) --[match_out]-- rfout
                         | sense                          ^ rep_a, rep_b (replicas, N = 10)
                         v                                |
                    boost: average, PMOS mirror ----------+
 iref ------------- bias: reference diode, switched legs -+---> driver replica
 hi, hi_b --------> bias, boost, output stage
```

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

The valid states are (hi, hi_b) = (1, 0) for the high range and (0, 1) for the low range, changed
with no drive applied.

## Results

Worst case over the four locked corners (tt, slow_cold, slow_hot, fast_cold) from
`signoff run signoff/gotab.toml`, on the schematic with estimated wire loads, at the fixed drive
of -12 dBm available power. Nothing here is from an extracted layout or from the model yet.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Output at the fixed drive, high range | at least 11 dBm | 12.74 dBm | slow_hot | rf_hi |
| Output at the fixed drive, typical | at least 11 dBm | 13.73 dBm | tt | rf_hi |
| .ac gain minus large-signal gain | at most 1 dB | -4.82 dB (expanding) | slow_cold | rf_hi |
| PAE at the fixed drive | at least 20% | 26.7% | fast_cold | rf_hi |
| PAE, stretch | at least 28% at tt | 29.8% | tt | rf_hi |
| Peak Vce of any output finger | at most 2.2 V | 2.03 V | tt | rf_hi |
| Boost settling | at most 10 ns | 8.9 ns | slow_hot | rf_hi |
| Boost benefit, cut minus on | at least 0.8 dB at tt | 0.89 dB | tt | boost_cut |
| Boost mirror headroom | at least 0 mV | 78.4 mV | slow_cold | headroom |
| Small-signal gain, high range | at least 14 dB | 17.46 dB | slow_hot | sparam |
| Small-signal gain, low range | at least 10 dB | 8.04 dB (missed) | slow_hot | sparam |
| Rollett K, high range | above 1 | 1.21 | fast_cold | sparam |
| Rollett K, low range | above 1 | 2.46 | slow_cold | sparam |
| abs(Delta), high and low range | below 1 | 0.994 | fast_cold | sparam |
| Quiescent current, high / low range | at most 16 / 4 mA | 8.60 / 3.78 mA | tt | idle |
| High-range Iq spread, 30 mismatch samples | sigma/mean at most 3.33% | 2.78% | tt | idle |

The boost lifts the replica current by 1.65 (slow_cold) to 1.84 (tt) at the fixed drive, and
the least mean base current of an output finger stays positive, 0.72 uA at fast_cold (rf_hi).
Four rows of our own run with them. rfin stays at the source's 0.6 V at every corner (idle), so
the pin has no DC path. A current kick into the interstage and vcc decays in both ranges, idle and
driven, with a late-over-early residual of 0.0043 (high) and 0.0027 (low) at worst against 0.3
(kick). The hold of the boost_cut bench moves the cut copy's mirror gate by 0.77% of the boosted
copy's step.

Rows still open, with their figures and reasons, are listed in signoff/pending, which
`make check` prints. The low-range gain misses at slow_hot only (10.73 dB at tt).

## Fixed drive

The fixed drive is frozen at -12 dBm available power in bench/common.inc. The drive window runs
from the drive at which slow_hot gives 11 dBm (about -13.8 dBm) to the drive at which fast_cold
reaches 2.2 V of peak Vce (just above -10 dBm, where rf_hi reads 2.19 V). Compression stays
negative over the window, since the output stage expands. The window is about 3.8 dB wide, from
rf_hi runs on the schematic, and doc/records.rst keeps them.

## Use

The project needs the `signoff` sign-off tool, ngspice, xschem and the IHP SG13G2 kit under
`PDK_ROOT`, with Python 3 and the packages in requirements.txt. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

| Command | Does |
|---|---|
| `make` | netlists the schematics and runs the high-range RF bench at tt, printing its figures |
| `make check` | runs every test: pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make overdrive` | the fixed drive in the low range at fast_cold, recorded in doc/records.rst |
| `make corners BENCH=rf_hi` | one bench at every corner |

CI runs `bash .ci/run`, which installs what the project uses and calls `make check`.

## Layout of the project

| Folder | Holds |
|---|---|
| xschem/ | leaf cell schematics, and the symbol of the lumped inductor |
| netlist/ | the top level (gotab_core, gotab) and the inductor model |
| bench/ | ngspice testbenches and the shared bench environment |
| gotab/ | Python measurements run as the benches' post scripts |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | the design review table, design failures and records |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |
