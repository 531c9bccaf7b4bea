Kicked 1.1 GHz tanks under a 2.44 GHz carrier with harmonics

* TANKS
* Parallel RLC at 1.1 GHz decays with tau = 2 R C: 250 ohm gives 5 ns, 125 ohm 2.5 ns, 500 ohm 10 ns.
lout rfout 0 2.0934n
cout rfout 0 10p
rout rfout 0 250
lin pwr_in 0 2.0934n
cin pwr_in 0 10p
rin pwr_in 0 125

* CARRIER
* Squared and cubed terms add DC and the second and third harmonics.
vdrive drive_level 0 dc 1
bcarrier 0 rfout i = v(drive_level) * (time < 2n ? 0.5*(1 - cos(pi*time/2n)) : 1) * (0.1*sin(2*pi*2.44g*time) + 0.03*pow(sin(2*pi*2.44g*time), 2) + 0.02*pow(sin(2*pi*2.44g*time), 3))

* KICKS
vkick kick 0 pulse(0 1 4n 50p 50p 100p 1)
gkick_out 0 rfout kick 0 20m
gkick_in 0 pwr_in kick 0 20m

* SUPPLY
vsup vdd 0 dc 1.2
rsup vdd 0 120

.control
set num_threads=1
save v(rfout) v(pwr_in) v(kick) i(vsup)

* HIGH RANGE
alter vdrive dc = 0
tran 2p 20n 0 2p
write kick_hi_idle.raw v(rfout) v(pwr_in) v(kick) i(vsup)

alter vdrive dc = 1
alter @vkick[pulse] = [ 0 1 22n 50p 50p 100p 1 ]
tran 2p 40n 0 2p
write kick_hi_driven.raw v(rfout) v(pwr_in) v(kick) i(vsup)

* LOW RANGE
alter rsup 400
alter rout 125
alter rin 500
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
