GOTAB kick response in both ranges, idle and driven
.include common.inc
.include ../netlist/gotab.spice

* SOURCE
* drive_level scales the sine, 1 for the fixed drive and 0 for idle.
vsource source_dc 0 dc 0.6
vdrive drive_level 0 dc 1
bsine src source_dc v = v(drive_level) * {emf} * (time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1) * sin(2*pi*carrier*time)
rsource src rfin 50
rload rfout 0 50

xdut rfin rfout vcc 0 iref hi hi_b avg pwr_in gotab_test

* KICKS
* One 1 V pulse sets the time of both current kicks, and is written out so the measurement finds it.
vkick kick 0 pulse(0 1 4n 50p 50p 100p 1)
gkick_inter 0 pwr_in kick 0 1m
gkick_supply 0 vcc kick 0 10m

* rshunt for a long time step, as in rf_drive.inc; its 0.3 uA or so is nothing beside this deck's mA
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
save v(rfout) v(pwr_in) v(kick) i(vsup)
let vdd_level = @vsup[dc]

* HIGH RANGE
alter vdrive dc = 0
tran 2p 20n 0 2p
write kick_hi_idle.raw v(rfout) v(pwr_in) v(kick) i(vsup)

alter vdrive dc = 1
alter @vkick[pulse] = [ 0 1 22n 50p 50p 100p 1 ]
tran 2p 40n 0 2p
write kick_hi_driven.raw v(rfout) v(pwr_in) v(kick) i(vsup)

* LOW RANGE
alter vhi dc = 0
alter vhi_b dc = $&vdd_level
alter vdrive dc = 0
alter @vkick[pulse] = [ 0 1 4n 50p 50p 100p 1 ]
tran 2p 20n 0 2p
write kick_lo_idle.raw v(rfout) v(pwr_in) v(kick) i(vsup)

alter vdrive dc = 1
alter @vkick[pulse] = [ 0 1 22n 50p 50p 100p 1 ]
tran 2p 40n 0 2p
write kick_lo_driven.raw v(rfout) v(pwr_in) v(kick) i(vsup)
.endc
.end
