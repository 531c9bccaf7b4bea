GOTAB quiescent supply current in both ranges
.include common.inc
.include ../netlist/gotab.spice

* SOURCE AT ZERO DRIVE
vsource src 0 dc 0.6
rsource src rfin 50
rload rfout 0 50

xdut rfin rfout vcc 0 iref hi hi_b gotab

* rshunt for a long time step, as in rf_drive.inc; its 0.3 uA or so is nothing beside this deck's mA
.options method=gear rshunt=1e9

.control
set num_threads=1

* A transient, not an operating point: a failed .op would silently become a transient one.
save i(vsup) v(rfin)
tran 10p 20n
let supply = -i(vsup) * 1e3
meas tran iq_hi_ma avg supply from=15n to=20n

* DC BLOCK AT RFIN
* Any DC path from rfin would draw current through the 50 ohm source and pull the pin off 0.6 V.
meas tran rfin_dc_v avg v(rfin) from=15n to=20n

alterparam hi_level = 0
reset
save i(vsup)
tran 10p 20n
let supply = -i(vsup) * 1e3
meas tran iq_lo_ma avg supply from=15n to=20n
.endc
.end
