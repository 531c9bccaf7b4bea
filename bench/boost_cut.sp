GOTAB compression with the boost path on and cut
.include common.inc
.include ../netlist/gotab.spice

* SOURCE
* One EMF node drives both copies, each through its own 50 ohm, so both see the same available power.
vsource source_dc 0 dc 0.6 ac 1
bsine src source_dc v = {emf} * (time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1) * sin(2*pi*carrier*time)
rsource_on src rfin_on 50
rsource_cut src rfin_cut 50
rload_on rfout_on 0 50
rload_cut rfout_cut 0 50

* CUT COPY SURROUNDINGS
* Each bias cell mirrors the whole reference current from its own iref diode, so the cut copy
* gets its own 50 uA sink. It also gets its own package from the shared supply, since a shared
* 1 nH would couple the two copies' supply ripple and double each one's drop.
iref_cut iref_cut 0 50u
ciref_cut iref_cut 0 1p
lpackage_cut vdd vdd_package_cut 1n
rpackage_cut vdd_package_cut vcc_cut 0.2

xon rfin_on rfout_on vcc 0 iref hi hi_b avg_on pwr_in_on gotab_test
xcut rfin_cut rfout_cut vcc_cut 0 iref_cut hi hi_b avg_cut pwr_in_cut gotab_test

* BOOST HOLD
* 9.4 nF on the mirror gate. The gate sees at least the 283 ohm of its series rsil, so the
* time constant is at least 2.6 us and the gate moves under 2% of its step in 40 ns.
* The capacitor goes to vcc because the gate is a PMOS gate, and it changes no DC.
xhold avg_cut vcc_cut cap_cmim w=50e-6 l=50e-6 m=2500

* rshunt puts 1 Gohm from every node to ground. The two-copy operating point found no solution
* without it once the drawn cells were extracted. It stays in this deck alone, because its 1 nA a
* node near vcc would count as current in power-down.
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1

* QUIESCENT POINT
op
ac lin 1 2.44e9 2.44e9
write cut_ac.raw v(rfout_on) v(rfout_cut) v(src)

* DRIVEN
save v(rfout_on) v(rfout_cut) v(src) v(vcc) v(vcc_cut) v(avg_on) v(avg_cut)
tran 2p 40n 0 2p
write cut_tran.raw v(rfout_on) v(rfout_cut) v(src)

* HOLD OF THE CUT COPY
* The mirror follows its source-gate voltage, so both copies are read as vcc minus avg.
let gate_on = v(vcc) - v(avg_on)
let gate_cut = v(vcc_cut) - v(avg_cut)
meas tran gate_on_start find gate_on at=0
meas tran gate_on_final avg gate_on from=30n to=40n
meas tran gate_cut_start find gate_cut at=0
let gate_cut_movement = vecmax(abs(gate_cut - gate_cut_start))
let boost_step_mv = (gate_on_final - gate_on_start) * 1e3
let cut_share = gate_cut_movement / abs(gate_on_final - gate_on_start)
echo "boost_step_mv = $&boost_step_mv"
echo "cut_share = $&cut_share"
.endc
.end
