GOTAB power-down current and isolation
.include common.inc
.param hi_level = 0
.param hi_b_level = 0
.include ../netlist/gotab.spice

* PORTS
* Port 1 carries the 0.6 V DC level of a preceding stage, as in the sparam bench, and the
* transient below runs with the ports in place.
vport1 rfin 0 dc 0.6 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vcc 0 iref hi hi_b gotab

.options method=gear

.control
set num_threads=1

* ISOLATION
* The in-band sweep holds 2.44 GHz as a grid point.
sp lin 31 2.3g 2.6g
let isolation = db(S_2_1)
let reverse = db(S_1_2)
meas sp pd_isolation_db find isolation at=2.44e9
meas sp pd_reverse_db find reverse at=2.44e9

* BLOCK CURRENT
* Read from a transient's mean, since a failed operating point would silently become a transient
* one. iref still sinks its 50 uA through the block, and is taken off.
save i(vsup) @iref[current]
tran 1n 400n 0 1n
let supply = -i(vsup)
let block = supply - @iref[current]
meas tran supply_a avg supply from=200n to=400n
meas tran block_a avg block from=200n to=400n
let pd_supply_ua = supply_a * 1e6
let pd_current_ua = block_a * 1e6
echo "pd_supply_ua = $&pd_supply_ua"
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
