GOTAB DC currents of the drawn cells at the top of the drive sweep
.include common.inc
.param drive_dbm = -4
.param pavs_dbm = {drive_dbm}
.include ../netlist/gotab.spice

* PROBED CORE
* The cells of gotab_core, wired as in netlist/gotab.spice, and a 0 V source in every DC path that
* leaves a drawn cell. Each cell is its own extraction here, without the core's drawn wiring.
.subckt gotab_probed rfin rfout vcc vss iref hi hi_b
xmatch_in rfin in vss gotab_match_in
xdriver in drv_out_d sense_d drv_d vss_d gotab_driver
xmatch_inter drv_out pwr_in vcc vss gotab_match_inter
xpower pwr_in pwr_out_p rep_a_p rep_b_p hi hi_b vss_p gotab_power
xmatch_out pwr_out rfout vcc vss gotab_match_out
xboost sense rep_a_s rep_b_s avg hi hi_b vcc_s vss gotab_boost
xbias iref drv rep_a_r rep_b_r hi hi_b vcc_r vss_r gotab_bias
xpowerdown drv rep_a rep_b hi hi_b vcc vss gotab_powerdown
vdriver_out drv_out_d drv_out 0
vdriver_sense sense_d sense 0
vdriver_drv drv drv_d 0
vdriver_vss vss_d vss 0
vpower_out pwr_out_p pwr_out 0
vpower_rep_a rep_a rep_a_p 0
vpower_rep_b rep_b rep_b_p 0
vpower_vss vss_p vss 0
vboost_a rep_a_s rep_a 0
vboost_b rep_b_s rep_b 0
vboost_vcc vcc vcc_s 0
vbias_a rep_a_r rep_a 0
vbias_b rep_b_r rep_b 0
vbias_vcc vcc vcc_r 0
vbias_vss vss_r vss 0
.ends gotab_probed

* SOURCE
vsource source_dc 0 dc 0.6
bsine src source_dc v = {emf} * (time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1) * sin(2*pi*carrier*time)
rsource src rfin 50
rload rfout 0 50

xdut rfin rfout vcc 0 iref hi hi_b gotab_probed

* rshunt for a long time step, as in rf_drive.inc; its 0.3 uA or so is nothing beside this deck's mA
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
set fingers = ( a_0x a_1x a_2x a_3x a_4x a_5x a_6x a_7x a_8x a_9x a_10x a_11x a_12x a_13x a_14x a_15x b_0x b_1x b_2x b_3x b_4x b_5x b_6x b_7x b_8x b_9x b_10x b_11x b_12x b_13x b_14x b_15x )
set probes = ( driver_out driver_sense driver_drv driver_vss power_out power_rep_a power_rep_b power_vss boost_a boost_b boost_vcc bias_a bias_b bias_vcc bias_vss )

* Each probe's mean over the settled drive, in mA, named after its source and the range.
* The first pass is the high range, and each pass ends by switching to the low range.
set names = ( hi lo )
foreach range $names
  save i(vsup)
  foreach probe $probes
    save i(v.xdut.v$probe)
  end
  foreach finger $fingers
    save v(xdut.xpower.emit_$finger)
  end
  tran 2p 40n 0 2p

  * A failed meas keeps the vector's old value, so each starts from a sentinel and a miss
  * prints "failed" in place of a figure.
  let supply = 1e30
  meas tran supply avg i(vsup) from=20n to=40n
  let supply_ma = -supply * 1e3
  if supply > 1e29
    echo "supply_{$range}_ma = failed"
  else
    echo "supply_{$range}_ma = $&supply_ma"
  end
  foreach probe $probes
    let mean = 1e30
    meas tran mean avg i(v.xdut.v$probe) from=20n to=40n
    let mean_ma = abs(mean) * 1e3
    if mean > 1e29
      echo "{$probe}_{$range}_ma = failed"
    else
      echo "{$probe}_{$range}_ma = $&mean_ma"
    end
  end

  * FINGER SHARE
  * The ballasts are equal, so the largest mean emitter drop over their sum gives the hottest
  * finger's share of the output current.
  let drop_sum = 0
  let drop_max = 0
  let misses = 0
  foreach finger $fingers
    let drop = 1e30
    meas tran drop avg v(xdut.xpower.emit_$finger) from=20n to=40n
    if drop > 1e29
      let misses = misses + 1
    else
      let drop_sum = drop_sum + drop
      if drop > drop_max
        let drop_max = drop
      end
    end
  end
  let output = 1e30
  meas tran output avg i(v.xdut.vpower_out) from=20n to=40n
  let finger_max_ma = abs(output) * 1e3 * drop_max / drop_sum
  if misses > 0 | output > 1e29
    echo "finger_max_{$range}_ma = failed"
  else
    echo "finger_max_{$range}_ma = $&finger_max_ma"
  end
  alterparam hi_level = 0
  reset
end
.endc
.end
