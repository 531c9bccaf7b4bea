.include ../netlist/gotab.spice

* SOURCE
* The DC offset stands for a preceding stage biased at 0.6 V; rfin must block it.
vsource source_dc 0 dc 0.6 ac 1
bsine src source_dc v = {emf} * (time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1) * sin(2*pi*carrier*time)
rsource src rfin 50
rload rfout 0 50

xdut rfin rfout vcc 0 iref hi hi_b gotab

* rshunt puts 1 Gohm from every node to ground, which keeps ngspice's time step long: rf_hi at tt
* took 3.6 times the CPU time without it (signoff sim, design 5fd6ec9). Its 0.3 uA or so is nothing
* beside this deck's mA; powerdown.sp and enable.sp, which read uA, go without it.
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
set fingers = ( a_0x a_1x a_2x a_3x a_4x a_5x a_6x a_7x a_8x a_9x a_10x a_11x a_12x a_13x a_14x a_15x b_0x b_1x b_2x b_3x b_4x b_5x b_6x b_7x b_8x b_9x b_10x b_11x b_12x b_13x b_14x b_15x )

* QUIESCENT POINT
op
ac lin 1 2.44e9 2.44e9
write rf_ac.raw v(rfout) v(src)

* DRIVEN
save v(rfout) v(src) v(vdd) v(vcc) i(vsup) v(xdut.avg) v(xdut.xtest.pwr_out)
save v(xdut.xtest.xcore.rep_a) v(xdut.xtest.xcore.rep_b) v(xdut.xtest.xcore.xpower_base_a) v(xdut.xtest.xcore.xpower_base_b)
save v(xdut.xtest.xcore.xpower_emit_ra_0x) v(xdut.xtest.xcore.xpower_emit_rb_0x) v(xdut.xtest.xcore.xboost_gate_b)
foreach finger $fingers
  save v(xdut.xtest.xcore.xpower_emit_$finger)
end
* Output, PAE and harmonics are read over 20 to 40 ns. The run goes on to 120 ns so that the boost
* mirror's gates, avg and gate_b (gate_b follows avg in the high range, through the pass gates),
* are read for settling against their mean over 100 to 120 ns.
tran 2p 120n 0 2p
let avg = v(xdut.avg)
let gate_b = v(xdut.xtest.xcore.xboost_gate_b)
write rf_tran.raw v(rfout) v(src) v(vdd) i(vsup) avg gate_b

* CARRIER RIPPLE
meas tran vcc_pp pp v(vcc) from=30n to=40n
meas tran rep_a_pp pp v(xdut.xtest.xcore.rep_a) from=30n to=40n
meas tran rep_b_pp pp v(xdut.xtest.xcore.rep_b) from=30n to=40n
let vcc_ripple_mv = vcc_pp * 1e3
let rep_a_ripple_mv = rep_a_pp * 1e3
let rep_b_ripple_mv = rep_b_pp * 1e3
echo "vcc_ripple_mv = $&vcc_ripple_mv"
echo "rep_a_ripple_mv = $&rep_a_ripple_mv"
echo "rep_b_ripple_mv = $&rep_b_ripple_mv"

* REPLICA NODES AT THE DRIVE AGAINST IDLE
meas tran rep_a_idle find v(xdut.xtest.xcore.rep_a) at=0
meas tran rep_a_driven avg v(xdut.xtest.xcore.rep_a) from=30n to=40n
meas tran rep_b_idle find v(xdut.xtest.xcore.rep_b) at=0
meas tran rep_b_driven avg v(xdut.xtest.xcore.rep_b) from=30n to=40n
let rep_a_shift_mv = (rep_a_driven - rep_a_idle) * 1e3
let rep_b_shift_mv = (rep_b_driven - rep_b_idle) * 1e3
echo "rep_a_shift_mv = $&rep_a_shift_mv"
echo "rep_b_shift_mv = $&rep_b_shift_mv"

* PEAK VCE OF ANY OUTPUT FINGER
let vce_peak_v = 0
foreach finger $fingers
  let vce = vecmax(v(xdut.xtest.pwr_out) - v(xdut.xtest.xcore.xpower_emit_$finger))
  if vce > vce_peak_v
    let vce_peak_v = vce
  end
end
echo "vce_peak_v = $&vce_peak_v"

* REPLICA LIFT
* Replica current is read as its ballast drop, at the start and over the last 10 ns.
let replica = v(xdut.xtest.xcore.xpower_emit_ra_0x) + 9*v(xdut.xtest.xcore.xpower_emit_rb_0x)
meas tran replica_idle find replica at=0
meas tran replica_driven avg replica from=30n to=40n
let replica_lift = replica_driven / replica_idle
echo "replica_lift = $&replica_lift"

* LEAST MEAN BASE CURRENT OF AN OUTPUT FINGER
* The feeds of a group are in parallel, so each finger's mean base current is one feed's drop over its
* nominal 1390 ohm. The rsil corners move it by a few percent, but not its sign.
let drop_a = v(xdut.xtest.xcore.rep_a) - v(xdut.xtest.xcore.xpower_base_a)
let drop_b = v(xdut.xtest.xcore.rep_b) - v(xdut.xtest.xcore.xpower_base_b)
meas tran feed_a avg drop_a from=20n to=40n
meas tran feed_b avg drop_b from=20n to=40n
let base_current_min_ua = feed_a / 1390 * 1e6
if feed_b < feed_a
  let base_current_min_ua = feed_b / 1390 * 1e6
end
echo "base_current_min_ua = $&base_current_min_ua"
.endc
