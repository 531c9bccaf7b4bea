GOTAB high range at the fixed drive into a 3:1 load, and BVcer of one output finger
.include common.inc
.include ../netlist/gotab.spice

* SOURCE
vsource source_dc 0 dc 0.6
bsine src source_dc v = {emf} * (time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1) * sin(2*pi*carrier*time)
rsource src rfin 50

* 3:1 LOAD
* A line of phase_step/16 of a carrier period turns Gamma at rfout by 45 degrees a step. Step 8
* is a whole turn at the carrier and every harmonic and stands for step 0, since a line of zero
* delay stops the transient.
.param phase_step = 8
tline rfout 0 line_end 0 z0=50 td={phase_step/(16*carrier)}
rterm line_end 0 150

xdut rfin rfout vcc 0 iref hi hi_b gotab

* LONE FINGERS
* A copy of one finger of each group, with its own ballast and feed. Each feed copies the idle
* replica node through a B source, so the copies load nothing. An operating point found from
* scratch at the finger's bias can fail, so bias_sweep first raises the feeds from 0 to the
* replica voltage with the collectors at 1.2 V, and past 1 it raises the collectors. In the
* transients it stays at 0 and the copies carry no current.
vbias_sweep bias_sweep 0 dc 0
bfeed_a lone_feed_a 0 v = v(xdut.xtest.xcore.rep_a) * min(v(bias_sweep), 1)
bfeed_b lone_feed_b 0 v = v(xdut.xtest.xcore.rep_b) * min(v(bias_sweep), 1)
bcollector collector_drive 0 v = 1.2 + max(v(bias_sweep) - 1, 0)
vmeter_a collector_drive lone_coll_a 0
vmeter_b collector_drive lone_coll_b 0
xlone_feed_a lone_feed_a lone_base_a 0 rsil w=0.5e-6 l=100e-6 m=1 b=0
xlone_a lone_coll_a lone_base_a lone_emit_a 0 npn13G2 Nx=5
xlone_ballast_a lone_emit_a 0 0 rsil w=5.6e-6 l=10.5e-6 m=1 b=0
xlone_feed_b lone_feed_b lone_base_b 0 rsil w=0.5e-6 l=100e-6 m=1 b=0
xlone_b lone_coll_b lone_base_b lone_emit_b 0 npn13G2 Nx=5
xlone_ballast_b lone_emit_b 0 0 rsil w=5.6e-6 l=10.5e-6 m=1 b=0

* rshunt for a long time step, as in rf_drive.inc; its 0.3 uA or so is nothing beside this deck's mA
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
set fingers = ( a_0x a_1x a_2x a_3x a_4x a_5x a_6x a_7x a_8x a_9x a_10x a_11x a_12x a_13x a_14x a_15x b_0x b_1x b_2x b_3x b_4x b_5x b_6x b_7x b_8x b_9x b_10x b_11x b_12x b_13x b_14x b_15x )

* BVCER
* The collectors stop at 3.3 V, short of the 3.5 V or so where the npn13G2 model fails.
save v(bias_sweep) v(collector_drive) i(vmeter_a) i(vmeter_b)
dc vbias_sweep 0 3.1 0.01
write vswr_bvcer.raw v(bias_sweep) v(collector_drive) i(vmeter_a) i(vmeter_b)

* EIGHT PHASES
foreach phase 1 2 3 4 5 6 7 8
  alterparam phase_step = $phase
  reset
  save v(rfout) v(xdut.xtest.pwr_out)
  save v(xdut.xtest.xcore.rep_a) v(xdut.xtest.xcore.rep_b) v(xdut.xtest.xcore.xpower_base_a) v(xdut.xtest.xcore.xpower_base_b)
  foreach finger $fingers
    save v(xdut.xtest.xcore.xpower_emit_$finger)
  end
  tran 2p 25n 0 2p
  write vswr_phase_{$phase}.raw
end
.endc
.end
