* 6 dB pi pad in the high range, an uneven pi of 100, 30 and 60 ohm in the low range

* PORTS
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50

* PAD
rin p1 0 150
rseries p1 p2 37.5
rout p2 0 150

.control
set num_threads=1
sp dec 10 0.1g 10g
write sparam_hi.raw S_1_1 S_2_1 S_1_2 S_2_2
sp lin 31 2.3g 2.6g
write sparam_hi_band.raw S_1_1 S_2_1 S_1_2 S_2_2
alter rin 100
alter rseries 30
alter rout 60
sp dec 10 0.1g 10g
write sparam_lo.raw S_1_1 S_2_1 S_1_2 S_2_2
sp lin 31 2.3g 2.6g
write sparam_lo_band.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
