First-order supply steps on the range pins, as the enable bench runs them

* PINS
* Each pin charges its own capacitor through the 1 kohm drive resistor: 100 ns on hi, 50 ns on hi_b.
vhi hi_drive 0 0
rhi hi_drive hi 1k
chi hi 0 100p
vhi_b hi_b_drive 0 0
rhi_b hi_b_drive hi_b 1k
chi_b hi_b 0 50p

* SUPPLY
* 9 mA with hi at 1.2 V and 3.9 mA with hi_b at 1.2 V, plus the 50 uA reference.
vsup vdd 0 dc 1.2
iref vdd 0 50u
ghi vdd 0 hi 0 7.5m
ghi_b vdd 0 hi_b 0 3.25m

.control
set num_threads=1
alter @vhi[pwl] = [ 0 0 1e-6 0 1.001e-6 1.2 4e-6 1.2 4.001e-6 0 ]
alter @vhi_b[pwl] = [ 0 0 7e-6 0 7.001e-6 1.2 10e-6 1.2 10.001e-6 0 ]
save v(hi_drive) v(hi_b_drive) i(vsup) @iref[current]
tran 2n 13u 0 2n
let iref_current = @iref[current]
write enable.raw v(hi_drive) v(hi_b_drive) i(vsup) iref_current
.endc
.end
