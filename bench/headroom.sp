GOTAB boost mirror headroom at the fixed drive
.include common.inc
.include ../netlist/gotab.spice

* SOURCE
* The DC offset stands for a preceding stage biased at 0.6 V; rfin must block it.
vsource source_dc 0 dc 0.6 ac 1
bsine src source_dc v = {emf} * (time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1) * sin(2*pi*carrier*time)
rsource src rfin 50
rload rfout 0 50

xdut rfin rfout vcc 0 iref hi hi_b gotab

* MIRROR PROBE
* A second boost cell on its own supply. After the transient its supply is set to the amplifier's
* mean vcc and its sense current to the value that gives the amplifier's mean gate voltage,
* then each output leg is swept.
vprobe_supply vcc_probe 0 {vdd}
iprobe_sense sense_probe 0 200u
vsd_a vcc_probe leg_a 0.3
vsd_b vcc_probe leg_b 0.3
xprobe sense_probe leg_a leg_b avg_probe hi hi_b vcc_probe 0 gotab_boost

* rshunt for a long time step, as in rf_drive.inc; its 0.3 uA or so is nothing beside this deck's mA
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1

* DRIVEN
save v(vcc) v(xdut.avg) v(xdut.xtest.xcore.rep_a) v(xdut.xtest.xcore.rep_b) v(vcc_probe) v(avg_probe) i(vsd_a) i(vsd_b)
tran 2p 40n 0 2p

* MEAN OPERATING POINT OF THE LEGS
let vsd_leg_a = v(vcc) - v(xdut.xtest.xcore.rep_a)
let vsd_leg_b = v(vcc) - v(xdut.xtest.xcore.rep_b)
let gate_drive = v(vcc) - v(xdut.avg)
meas tran vsd_a_mean avg vsd_leg_a from=20n to=40n
meas tran vsd_b_mean avg vsd_leg_b from=20n to=40n
meas tran supply_mean avg v(vcc) from=20n to=40n
meas tran gate_drive_mean avg gate_drive from=20n to=40n
meas tran vsd_a_least min vsd_leg_a from=20n to=40n
meas tran vsd_b_least min vsd_leg_b from=20n to=40n
set supply = "$&supply_mean"
set gate_target = "$&gate_drive_mean"
set vsd_a_actual = "$&vsd_a_mean"
set vsd_b_actual = "$&vsd_b_mean"
set vsd_a_low = "$&vsd_a_least"
set vsd_b_low = "$&vsd_b_least"

* PROBE SENSE CURRENT
* The legs see only the gate voltage, so the probe is matched on the mean source-gate voltage
* rather than on a mean sense current, which the diode's curvature and any unsettled averaging
* capacitor would both bias.
* The circuit is reset first, because a dc sweep straight after the transient lets vcc drift
* above vdd from point to point and fails at slow_cold.
reset
alter vprobe_supply dc = $supply
dc iprobe_sense 20u 2m 1u
let gate_excess = v(vcc_probe) - v(avg_probe) - $gate_target
meas dc sense_current when gate_excess=0 cross=1
set sense = "$&sense_current"
alter iprobe_sense dc = $sense
let sense_current_ua = sense_current * 1e6
echo "sense_current_ua = $&sense_current_ua"

* LEG A SATURATION
dc vsd_a 0 0.5 1m
let leg_current_a = -i(vsd_a)
meas dc leg_a_top find leg_current_a at=0.5
let leg_a_shortfall = leg_current_a - 0.95 * leg_a_top
meas dc vsat_a when leg_a_shortfall=0 cross=LAST
set vsat_a_value = "$&vsat_a"

* LEG B SATURATION
dc vsd_b 0 0.5 1m
let leg_current_b = -i(vsd_b)
meas dc leg_b_top find leg_current_b at=0.5
let leg_b_shortfall = leg_current_b - 0.95 * leg_b_top
meas dc vsat_b when leg_b_shortfall=0 cross=LAST
set vsat_b_value = "$&vsat_b"

* MARGINS
let vsd_a_mv = $vsd_a_actual * 1e3
let vsd_b_mv = $vsd_b_actual * 1e3
let vsat_a_mv = $vsat_a_value * 1e3
let vsat_b_mv = $vsat_b_value * 1e3
let margin_a_mv = vsd_a_mv - vsat_a_mv
let margin_b_mv = vsd_b_mv - vsat_b_mv
let margin_mv = margin_a_mv
if margin_b_mv < margin_a_mv
  let margin_mv = margin_b_mv
end
echo "vsd_a_mv = $&vsd_a_mv"
echo "vsat_a_mv = $&vsat_a_mv"
echo "margin_a_mv = $&margin_a_mv"
echo "vsd_b_mv = $&vsd_b_mv"
echo "vsat_b_mv = $&vsat_b_mv"
echo "margin_b_mv = $&margin_b_mv"
echo "margin_mv = $&margin_mv"

* LEAST INSTANTANEOUS MARGIN
* The legs' Vsd moves within each carrier period with the ripple on vcc and on the replica nodes.
let margin_min_a_mv = $vsd_a_low * 1e3 - vsat_a_mv
let margin_min_b_mv = $vsd_b_low * 1e3 - vsat_b_mv
let margin_min_mv = margin_min_a_mv
if margin_min_b_mv < margin_min_a_mv
  let margin_min_mv = margin_min_b_mv
end
echo "margin_min_a_mv = $&margin_min_a_mv"
echo "margin_min_b_mv = $&margin_min_b_mv"
echo "margin_min_mv = $&margin_min_mv"
.endc
.end
