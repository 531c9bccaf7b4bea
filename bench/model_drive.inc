* GOTAB model run body
* The top deck sets the range, the vamp staircase and the ngspice variables stop and rawfile,
* and adds the boost hold for a cut run.

* SOURCE
* v(amp) is the EMF amplitude of each drive step.
vsource source_dc 0 dc 0.6 ac 1
bsine src source_dc v = v(amp) * sin(2*pi*carrier*time)
rsource src rfin 50
rload rfout 0 50

xdut rfin rfout vcc 0 iref hi hi_b avg pwr_in gotab_test

* rshunt for a long time step, as in rf_drive.inc; its 0.3 uA or so is nothing beside the mA here
.options method=gear rshunt=1e9

.control
set num_threads=1

* SMALL SIGNAL
op
ac lin 1 2.44e9 2.44e9
write $acfile v(rfout) v(src)
noise v(rfout) vsource lin 1 2.44e9 2.44e9
setplot noise1
let output_noise = onoise_spectrum
echo "output_noise_v = $&output_noise"

* STEPPED DRIVE
save v(rfout) v(src) v(vdd) i(vsup) v(avg) v(xdut.xcore.xpower_emit_ra_0x) v(xdut.xcore.xpower_emit_rb_0x)
tran 5p $stop 0 5p
let replica = v(xdut.xcore.xpower_emit_ra_0x) + 9*v(xdut.xcore.xpower_emit_rb_0x)
write $rawfile v(rfout) v(src) v(vdd) i(vsup) v(avg) replica
.endc
