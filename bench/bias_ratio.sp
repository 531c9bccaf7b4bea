GOTAB bias ref_b leg against iref in the high range

* FINGER COUNTS
.param fingers_d = 8
.param fingers_b = 48
.param iref_sink = 50u
.csparam nominal_b = {fingers_b / fingers_d}
.csparam iref_sink = {iref_sink}

* BIAS
* The outputs are held near the levels their replica nodes take at idle.
vcc vcc 0 {vdd}
vhi hi 0 {vdd}
vhi_b hi_b 0 0
iiref iref 0 {iref_sink}
vref_a ref_a 0 0.77
vref_b ref_b 0 0.77
vdrv drv 0 0.78

xdut iref drv ref_a ref_b hi hi_b vcc 0 gotab_bias

.options method=gear reltol=1e-4

.control
set num_threads=1
* A transient, not an operating point: a failed .op would silently become a transient one.
save i(vref_b) v(iref)
tran 1n 1u
meas tran leg_b avg i(vref_b) from=800n to=1u
meas tran iref_v avg v(iref) from=800n to=1u
let ref_b_error_pct = 100 * (leg_b / iref_sink / nominal_b - 1)
echo "iref_v = $&iref_v"
echo "ref_b_error_pct = $&ref_b_error_pct"
.endc
.end
