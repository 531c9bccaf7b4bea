GOTAB output stage collector current over replica current, each group against its drawn ratio

* DRAWN RATIOS
* Finger area over replica area: 16 x Nx 5 over 16 x Nx 1 in each group
.csparam drawn_a = {80 / 16}
.csparam drawn_b = {80 / 16}

* REPLICA CURRENTS
* One replica is fed at a time, so the other group is off and the collector current is one group's.
.param irep_a = 600u
.param irep_b = 600u
.param on_a = 1
.param on_b = 0
ifeed_a 0 rep_a {on_a * irep_a}
ifeed_b 0 rep_b {on_b * irep_b}

* PINS
vout out 0 {vdd}
vhi hi 0 {vdd}
vhi_b hi_b 0 0
rin in 0 1meg

xdut in out rep_a rep_b hi hi_b 0 gotab_power

.options method=gear reltol=1e-4

.control
set num_threads=1

* A transient, not an operating point: a failed .op would silently become a transient one.
* GROUP A
save i(vout) @ifeed_a[current]
tran 100p 200n
meas tran collector_a avg i(vout) from=150n to=200n
meas tran feed_a avg @ifeed_a[current] from=150n to=200n
let ratio_a = -collector_a / feed_a
let ratio_a_error_pct = 100 * (ratio_a / drawn_a - 1)
echo "ratio_a = $&ratio_a"
echo "ratio_a_error_pct = $&ratio_a_error_pct"

* GROUP B
alterparam on_a = 0
alterparam on_b = 1
reset
save i(vout) @ifeed_b[current]
tran 100p 200n
meas tran collector_b avg i(vout) from=150n to=200n
meas tran feed_b avg @ifeed_b[current] from=150n to=200n
let ratio_b = -collector_b / feed_b
let ratio_b_error_pct = 100 * (ratio_b / drawn_b - 1)
echo "ratio_b = $&ratio_b"
echo "ratio_b_error_pct = $&ratio_b_error_pct"
.endc
.end
