GOTAB boost mirror ratio with a fixed sense current

* FINGER COUNTS
.param fingers_d = 32
.param fingers_a = 84
.param fingers_b = 83
.csparam nominal_a = {fingers_a / fingers_d}
.csparam nominal_b = {fingers_b / fingers_d}

* BIAS
* The legs are held near the replica node level, and the high range passes avg to gate_b.
vcc vcc 0 {vdd}
vhi hi 0 {vdd}
vhi_b hi_b 0 0
isense sense 0 200u
vboost_a boost_a 0 0.8
vboost_b boost_b 0 0.8

xdut sense boost_a boost_b avg hi hi_b vcc 0 gotab_boost

.options method=gear reltol=1e-4

.control
set num_threads=1
* A transient, not an operating point: a failed .op would silently become a transient one.
save i(vboost_a) i(vboost_b) v(avg)
tran 100p 100n
meas tran leg_a avg i(vboost_a) from=80n to=100n
meas tran leg_b avg i(vboost_b) from=80n to=100n
meas tran avg_v avg v(avg) from=80n to=100n
let ratio_a_error_pct = 100 * (leg_a / 200u / nominal_a - 1)
let ratio_b_error_pct = 100 * (leg_b / 200u / nominal_b - 1)
echo "avg_v = $&avg_v"
echo "ratio_a_error_pct = $&ratio_a_error_pct"
echo "ratio_b_error_pct = $&ratio_b_error_pct"
.endc
.end
