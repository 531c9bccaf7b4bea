* GOTAB bench environment

* FIXED DRIVE
* Available power of the 50 ohm source, inside the drive window (doc/records.rst).
.param pavs_dbm = -12.75
.param carrier = 2.44e9
.param emf = {sqrt(8*50*1e-3*pow(10, pavs_dbm/10))}
.param ramp = 2n

* RANGE
* hi_level is vdd for the high range and 0 for the low range. hi_b follows it unless a deck sets
* hi_b_level for a state with both pins equal.
.param hi_level = {vdd}
.param hi_b_level = {vdd - hi_level}

* SUPPLY THROUGH THE PACKAGE
vsup vdd 0 {vdd}
lpackage vdd vdd_package 1n
rpackage vdd_package vcc 0.2

* REFERENCE CURRENT
iref iref 0 50u
ciref iref 0 1p

* RANGE PINS
vhi hi_drive 0 {hi_level}
rhi hi_drive hi 1k
vhi_b hi_b_drive 0 {hi_b_level}
rhi_b hi_b_drive hi_b 1k
