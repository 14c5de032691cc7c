Bouvane load release bench
.param sel=1 iload=30m late=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
* 30 to 0.1 mA with a 1 us edge
vdemand demand 0 pwl(0 30m 5u 30m 6u 100u)
vnominal nominal 0 {1.1+0.7*sel}

.control
set num_threads=1
save v(vout) v(nominal)
tran 1n 40u 0 20n
wrdata vout.dat v(vout)
meas tran nominal find v(nominal) at=1u
meas tran before find v(vout) at=5u
meas tran highest max v(vout) from=5u to=40u
meas tran thighest max_at v(vout) from=5u to=40u
let overshoot = (highest - before) * 1000
echo "peak_v = $&highest"
echo "overshoot_mv = $&overshoot"

* the dip once the pass device has been shut hard
let start = thighest
meas tran lowest min v(vout) from=$&start to=40u
let dip = (nominal - lowest) * 1000
echo "dip_v = $&lowest"
echo "dip_mv = $&dip"

* late window, load settled
meas tran late pp v(vout) from=35u to=40u
let late_mv = late * 1000
echo "late_pp_mv = $&late_mv"
.endc
.end
