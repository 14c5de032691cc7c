Bouvane load step bench
.param sel=0 iload=100u late=0
.include fixture.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
* 0.1 to 30 mA with a 1 us edge
iload vout 0 pwl(0 100u 5u 100u 6u 30m)

.control
set num_threads=1
save v(vout)
tran 1n 30u
meas tran before find v(vout) at=5u
meas tran lowest min v(vout) from=5u to=30u
meas tran tlowest min_at v(vout) from=5u to=30u
meas tran final avg v(vout) from=28u to=30u
let undershoot = (before - lowest) * 1000
echo "undershoot_mv = $&undershoot"

* overshoot after the dip, as a share of the dip
let start = tlowest
meas tran rebound max v(vout) from=$&start to=30u
let ring = (rebound - final) / (before - lowest) * 100
echo "ring_pct = $&ring"
.endc
.end
