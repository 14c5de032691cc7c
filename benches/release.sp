Bouvane load release bench
.param sel=1 iload=30m late=0
.include fixture.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
* 30 to 0.1 mA with a 1 us edge
iload vout 0 pwl(0 30m 5u 30m 6u 100u)

.control
set num_threads=1
save v(vout)
tran 1n 40u
meas tran before find v(vout) at=5u
meas tran highest max v(vout) from=5u to=40u
let overshoot = (highest - before) * 1000
echo "peak_v = $&highest"
echo "overshoot_mv = $&overshoot"
.endc
.end
