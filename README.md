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

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Output at the fixed drive, high range | at least 11 dBm | 12.60 dBm | slow_hot |
| Output at the fixed drive, typical | at least 11 dBm | 13.65 dBm | tt |
| .ac gain minus large-signal gain | at most 1 dB | -4.79 dB (expanding) | slow_cold |
| PAE at the fixed drive | at least 20% | 26.8% | fast_cold |
| PAE, stretch | at least 28% at tt | 30.3% | tt |
| Peak Vce of any output finger | at most 2.2 V | 2.02 V | tt |
| Boost settling | at most 10 ns | 16.0 ns (missed) | slow_hot |
| Small-signal gain, high range | at least 14 dB | 17.47 dB | slow_hot |
| Small-signal gain, low range | at least 10 dB | 8.10 dB (missed) | slow_hot |
| Rollett K, high / low range | above 1 | 1.71 / 2.58 | slow_cold |
| abs(Delta), high / low range | below 1 | 0.995 / 0.995 | fast_cold |
| Quiescent current, high / low range | at most 16 / 4 mA | 8.56 / 3.78 mA | tt |
| High-range Iq spread, 30 mismatch samples | sigma/mean at most 3.33% | 2.46% | tt |

Rows still open, with their best figures and reasons, are listed in signoff/pending, which
`make check` prints. The low-range gain misses at slow_hot only (10.66 dB at tt), and boost
settling misses at every corner (10.8 ns at best).

## Fixed drive

The fixed drive is frozen at -12 dBm available power in bench/common.inc. The drive window runs from
the drive at which slow_hot gives 11 dBm (about -13.5 dBm, between the rf_hi runs at -14 dBm,
10.4 dBm, and at -12 dBm, 12.6 dBm) to the drive at which fast_cold reaches 2.2 V of peak Vce
(1.99 V at -12 dBm and 1.80 V at -14 dBm, so about -10 dBm by extrapolation). Compression stays
negative at every corner there, since the output stage expands. The window is about 3.5 dB wide,
from schematic runs of rf_hi. The -10 dBm edge is extrapolated, not simulated.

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
