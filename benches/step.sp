Bouvane load step bench
.param sel=0 iload=100u late=0 iend=30m edge=1u train=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
* 0.1 mA to iend with a set edge, or with train=1 a train of 0.1 to 30 mA
* steps with 1 us edges every 2 us, whose second rising edge starts at 9 us,
* 1 us after a release has ended
.param single={1-train}
vsingle single_demand 0 pwl(0 100u 5u 100u {5u+edge} {iend})
vtrain train_demand 0 pwl(0 100u 5u 100u 6u 30m 7u 30m 8u 100u 9u 100u 10u 30m 11u 30m 12u 100u
+ 13u 100u 14u 30m 15u 30m 16u 100u)
bdemand demand 0 v={single}*v(single_demand)+{train}*v(train_demand)
vnominal nominal 0 {1.1+0.7*sel}

.control
set num_threads=1
save v(vout) v(nominal)
tran 1n 40u 0 20n
wrdata vout.dat v(vout)
meas tran nominal find v(nominal) at=1u
meas tran before find v(vout) at=5u
meas tran lowest min v(vout) from=5u to=40u
meas tran tlowest min_at v(vout) from=5u to=40u
meas tran final avg v(vout) from=38u to=40u
meas tran highest max v(vout) from=5u to=40u
let undershoot = (before - lowest) * 1000
echo "undershoot_mv = $&undershoot"

* overshoot after the dip, against nominal and as a share of the dip
let start = tlowest
meas tran rebound max v(vout) from=$&start to=40u
let overshoot = (rebound - nominal) * 1000
let ring = (rebound - final) / (before - lowest) * 100
echo "overshoot_mv = $&overshoot"
echo "ring_pct = $&ring"
echo "peak_v = $&highest"

* second rising edge of the train, against nominal
meas tran second min v(vout) from=9u to=11u
let second_mv = (nominal - second) * 1000
echo "second_mv = $&second_mv"

* late window, load settled
meas tran late pp v(vout) from=35u to=40u
let late_mv = late * 1000
echo "late_pp_mv = $&late_mv"
.endc
.end
