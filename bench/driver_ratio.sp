GOTAB driver sense current over driver current at the idle bias

* BIAS
* drv gets the high-range bias leg, out sits at the supply and sense at the boost diode's level.
idrv 0 drv 250u
vout out 0 {vdd}
vsense sense 0 0.8

xdut in out sense drv 0 gotab_driver

.options method=gear reltol=1e-4

.control
set num_threads=1
* A transient, not an operating point: a failed .op would silently become a transient one.
save i(vout) i(vsense)
tran 100p 100n
meas tran out_mean avg i(vout) from=80n to=100n
meas tran sense_mean avg i(vsense) from=80n to=100n
let sense_error_pct = 100 * (8 * sense_mean / out_mean - 1)
let out_ma = -1000 * out_mean
echo "out_ma = $&out_ma"
echo "sense_error_pct = $&sense_error_pct"
.endc
.end
