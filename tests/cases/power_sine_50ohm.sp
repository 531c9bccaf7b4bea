* 0.5 V peak at 2.44 GHz into 50 ohm, 12 mW supply, boost steps of 1 ns (avg) and 3 ns (gate_b)

* RF SOURCE AND LOAD
vrf src 0 dc 0 ac 1 sin(0 1 2.44g)
rsrc src rfout 50
rload rfout 0 50

* SUPPLY
vsup vdd 0 dc 1.2
rsupply vdd 0 120

* BOOST AVERAGING NODE
vstep drive 0 pwl(0 0 2n 0 2.001n 1)
ravg drive avg 1k
cavg avg 0 1p
rgate drive gate_b 3k
cgate gate_b 0 1p

.control
set num_threads=1
tran 2p 120n 0 2p
write rf_tran.raw v(rfout) v(src) v(vdd) i(vsup) v(avg) v(gate_b)
ac lin 1 2.44g 2.44g
write rf_ac.raw v(rfout) v(src)
.endc
.end
