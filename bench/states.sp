GOTAB with both range pins equal, idle and at the fixed drive
.include common.inc
.param hi_b_level = {vdd}
.include ../netlist/gotab.spice

* SOURCE
vsource source_dc 0 dc 0.6
bsine src source_dc v = {emf} * (time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1) * sin(2*pi*carrier*time)
rsource src rfin 50
rload rfout 0 50

xdut rfin rfout vcc 0 iref hi hi_b gotab

* rshunt for a long time step, as in rf_drive.inc; its 0.3 uA or so is nothing beside this deck's mA
.options method=gear rshunt=1e9

.control
set num_threads=1

* BOTH HIGH
* The current at t = 0 is the idle current. The output is read from its swing over the last
* 10 ns, which the output match keeps close to a sine.
save v(rfout) i(vsup)
tran 2p 40n 0 2p
let supply = -i(vsup) * 1e3
meas tran iq_both_high_ma find supply at=0
meas tran supply_both_high_ma avg supply from=20n to=40n
meas tran swing_high pp v(rfout) from=30n to=40n
let pout_both_high_dbm = 10*log10((swing_high/2)^2/100/1e-3)
echo "pout_both_high_dbm = $&pout_both_high_dbm"

* BOTH LOW
alterparam hi_level = 0
alterparam hi_b_level = 0
reset
save v(rfout) i(vsup)
tran 2p 40n 0 2p
let supply = -i(vsup) * 1e3
meas tran iq_both_low_ma find supply at=0
meas tran supply_both_low_ma avg supply from=20n to=40n
meas tran swing_low pp v(rfout) from=30n to=40n
let pout_both_low_dbm = 10*log10((swing_low/2)^2/100/1e-3)
echo "pout_both_low_dbm = $&pout_both_low_dbm"
.endc
.end
