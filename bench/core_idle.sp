GOTAB core quiescent supply current in the high range

* The collectors are fed from vcc through 0 V sources in place of the matches' feeds, so the
* supply current is the block's own at idle, iref's 50 uA included.
vsup vcc 0 {vdd}
vdriver_feed vcc drv_out 0
vpower_feed vcc pwr_out 0
iref iref 0 50u
vhi hi 0 {vdd}
vhi_b hi_b 0 0

xdut in drv_out pwr_in pwr_out vcc 0 iref hi hi_b avg gotab_core

* rshunt gives the RF inputs, which have no DC path here, a reference
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
* A transient, not an operating point: a failed .op would silently become a transient one.
save i(vsup)
tran 10p 20n
let supply = -i(vsup) * 1e3
meas tran core_iq_hi_ma avg supply from=15n to=20n
.endc
.end
