Bouvane load regulation bench
.param sel=1 iload=100u late=0
.include fixture.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
iload vout 0 {iload}

.control
set num_threads=1
dc iload 100u 30m 100u
meas dc light find v(vout) at=100u
meas dc full find v(vout) at=30m
let regulation = abs(light - full) * 1000
echo "load_reg_mv = $&regulation"
.endc
.end
