GOTAB DC currents of the drawn cells at the top of the drive sweep
.include common.inc
.param drive_dbm = -4
.param pavs_dbm = {drive_dbm}
.include ../netlist/gotab.spice

* SOURCE
vsource source_dc 0 dc 0.6
bsine src source_dc v = {emf} * (time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1) * sin(2*pi*carrier*time)
rsource src rfin 50
rload rfout 0 50

xdut rfin rfout vcc 0 iref hi hi_b gotab

.options method=gear reltol=1e-4

.control
set num_threads=1
set fingers = ( a_0x a_1x a_2x a_3x a_4x a_5x a_6x a_7x b_0x b_1x b_2x b_3x b_4x b_5x b_6x b_7x b_8x b_9x b_10x b_11x b_12x b_13x b_14x b_15x b_16x b_17x b_18x b_19x b_20x b_21x b_22x b_23x )

* The collector feeds are the inductors' cores, so their mean current is each stage's DC.
save i(vsup) @l.xdut.xcore.xmatch_out.xlf.lcore[i] @l.xdut.xcore.xmatch_inter.xl1.lcore[i]
foreach finger $fingers
  save v(xdut.xcore.xpower.emit_$finger)
end
tran 2p 40n 0 2p

meas tran supply_dc avg i(vsup) from=20n to=40n
meas tran output_dc avg @l.xdut.xcore.xmatch_out.xlf.lcore[i] from=20n to=40n
meas tran driver_dc avg @l.xdut.xcore.xmatch_inter.xl1.lcore[i] from=20n to=40n
let supply_ma = -supply_dc * 1e3
let output_ma = output_dc * 1e3
let driver_ma = driver_dc * 1e3
echo "supply_ma = $&supply_ma"
echo "output_ma = $&output_ma"
echo "driver_ma = $&driver_ma"

* FINGER SHARE
* The fingers' ballasts are equal, so the largest mean emitter drop over their mean gives the
* hottest finger's share of the output current.
let drop_sum = 0
let drop_max = 0
foreach finger $fingers
  meas tran drop avg v(xdut.xcore.xpower.emit_$finger) from=20n to=40n
  let drop_sum = drop_sum + drop
  if drop > drop_max
    let drop_max = drop
  end
end
let finger_max_ma = output_ma * drop_max / drop_sum
echo "finger_max_ma = $&finger_max_ma"
.endc
.end
