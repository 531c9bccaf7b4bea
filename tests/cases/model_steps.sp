* Stepped carrier with a known gain, phase, supply current and averaging lag

* STAIRCASE
* steps.inc is written by the test: vamp, the EMF amplitude of each step, and lag_ohms.
.include steps.inc

* SOURCE AND AMPLIFIER
* rfout is 2.5 times the EMF, 30 degrees ahead.
bsrc src 0 v = v(amp) * sin(2*pi*2.44e9*time)
bout rfout 0 v = 2.5 * v(amp) * sin(2*pi*2.44e9*time + pi/6)
rload rfout 0 50

* SUPPLY
* 10 mA idle plus 20 mA for each volt of EMF
vsup vdd 0 dc 1.2
bload vdd 0 i = 10m + 20m * v(amp)

* AVERAGING NODE
* A first-order lag of lag_ohms into 1 pF
bdetect detect 0 v = v(amp)
ravg detect avg {lag_ohms}
cavg avg 0 1p

.control
set num_threads=1
tran 5p $stop 0 5p
let replica = 1 + v(avg)
write steps.raw v(rfout) v(src) v(vdd) i(vsup) v(avg) replica
.endc
.end
