GOTAB enable and return to power-down in both ranges, no drive
.include common.inc
.param hi_level = 0
.param hi_b_level = 0
.csparam vdd_value = {vdd}
.include ../netlist/gotab.spice

* SOURCE AT ZERO DRIVE
vsource src 0 dc 0.6
rsource src rfin 50
rload rfout 0 50

xdut rfin rfout vcc 0 iref hi hi_b gotab

.options method=gear

.control
set num_threads=1

* PIN EDGES
* Each state lasts 3 us, with 1 ns edges on the drive side of the 1 kohm pin resistors:
* power-down, high range from 1 us, power-down from 4 us, low range from 7 us, power-down from 10 us.
alter @vhi[pwl] = [ 0 0 1e-6 0 1.001e-6 $&vdd_value 4e-6 $&vdd_value 4.001e-6 0 ]
alter @vhi_b[pwl] = [ 0 0 7e-6 0 7.001e-6 $&vdd_value 10e-6 $&vdd_value 10.001e-6 0 ]

* RUN
* The step is held to 2 ns, so every state has at least 1500 points.
save v(hi_drive) v(hi_b_drive) i(vsup) @iref[current]
tran 2n 13u 0 2n
let iref_current = @iref[current]
write enable.raw v(hi_drive) v(hi_b_drive) i(vsup) iref_current
.endc
.end
