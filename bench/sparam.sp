GOTAB small-signal S-parameters in both ranges
.include common.inc
.include ../netlist/gotab.spice

* PORTS
* Port 1 carries the 0.6 V DC level of a preceding stage, which rfin must block.
vport1 rfin 0 dc 0.6 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vcc 0 iref hi hi_b gotab

.control
set num_threads=1

* The in-band sweep holds 2.44 GHz as a grid point, so the carrier's figures need no interpolation.

* HIGH RANGE
sp lin 31 2.3g 2.6g
write sparam_hi_band.raw S_1_1 S_2_1 S_1_2 S_2_2
let gain = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
meas sp gain_hi_db find gain at=2.44e9
meas sp s11_hi_db find s11_db at=2.44e9
meas sp s22_hi_db find s22_db at=2.44e9

sp dec 40 0.1g 10g
write sparam_hi.raw S_1_1 S_2_1 S_1_2 S_2_2
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = real((1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2*mag(S_1_2*S_2_1)))
let delta_mag = mag(delta)
meas sp k_min_hi min rollett
meas sp delta_max_hi max delta_mag
let s11_mag = mag(S_1_1)
let s22_mag = mag(S_2_2)
let loop_mag = mag(S_1_2*S_2_1)
meas sp s11_low_hi find s11_mag at=0.1e9
meas sp s22_low_hi find s22_mag at=0.1e9
meas sp loop_low_hi find loop_mag at=0.1e9

* LOW RANGE
alterparam hi_level = 0
reset
sp lin 31 2.3g 2.6g
write sparam_lo_band.raw S_1_1 S_2_1 S_1_2 S_2_2
let gain = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
meas sp gain_lo_db find gain at=2.44e9
meas sp s11_lo_db find s11_db at=2.44e9
meas sp s22_lo_db find s22_db at=2.44e9

sp dec 40 0.1g 10g
write sparam_lo.raw S_1_1 S_2_1 S_1_2 S_2_2
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = real((1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2*mag(S_1_2*S_2_1)))
let delta_mag = mag(delta)
meas sp k_min_lo min rollett
meas sp delta_max_lo max delta_mag
let s11_mag = mag(S_1_1)
let s22_mag = mag(S_2_2)
let loop_mag = mag(S_1_2*S_2_1)
meas sp s11_low_lo find s11_mag at=0.1e9
meas sp s22_low_lo find s22_mag at=0.1e9
meas sp loop_low_lo find loop_mag at=0.1e9
.endc
.end
