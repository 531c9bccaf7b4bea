GOTAB output stage collector current over replica current, high range

* REPLICA CURRENTS
.param irep_a = 155u
.param irep_b = 470u
ifeed_a 0 rep_a {irep_a}
ifeed_b 0 rep_b {irep_b}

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
save i(vout) @ifeed_a[current] @ifeed_b[current]
tran 100p 200n
let collector = -i(vout)
let replica = @ifeed_a[current] + @ifeed_b[current]
meas tran collector_mean avg collector from=150n to=200n
meas tran replica_mean avg replica from=150n to=200n
let mirror_ratio = collector_mean / replica_mean
print mirror_ratio
.endc
.end
