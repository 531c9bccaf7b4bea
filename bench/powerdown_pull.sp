GOTAB power-down pull-downs against vss in power-down

* The outputs are held at 0.1 V, near the end of their emptying, with both range pins low. ngspice
* counts a source's current into its positive end, so the pull-downs read negative and are negated.
vcc vcc 0 {vdd}
vhi hi 0 0
vhi_b hi_b 0 0
vref_a ref_a 0 0.1
vref_b ref_b 0 0.1
vdrv drv 0 0.1

xdut drv ref_a ref_b hi hi_b vcc 0 gotab_powerdown

.options method=gear reltol=1e-4

.control
set num_threads=1
* A transient, not an operating point: a failed .op would silently become a transient one.
save i(vref_a) i(vref_b) i(vdrv)
tran 1n 200n
meas tran pull_a avg i(vref_a) from=100n to=200n
meas tran pull_b avg i(vref_b) from=100n to=200n
meas tran pull_drv avg i(vdrv) from=100n to=200n
let pull_a_ohm = -0.1 / pull_a
let pull_b_ohm = -0.1 / pull_b
let pull_drv_ohm = -0.1 / pull_drv
echo "pull_a_ohm = $&pull_a_ohm"
echo "pull_b_ohm = $&pull_b_ohm"
echo "pull_drv_ohm = $&pull_drv_ohm"
.endc
.end
