Bouvane boost toggle bench
.param sel=0 iload=100u late=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
vdemand demand 0 {iload}

* a 200 ns pulse of 3 uA into the detector's common-gate input at 10 us, which
* it takes for a falling slope of 3.5 V/us while VOUT stands still; the drawn
* detector, with the wiring on its comparison nodes, did not fire on 50 ns
ikick xdut.xcore.xslew_sense 0 pwl(0 0 10u 0 10.005u 3u 10.2u 3u 10.205u 0)

.control
set num_threads=1
save v(vout) v(xdut.xcore.xslew_on) v(xdut.tail)
tran 2n 20u 0 10n
meas tran before avg v(vout) from=8u to=10u
meas tran highest max v(vout) from=10u to=20u
meas tran lowest min v(vout) from=10u to=20u
meas tran fired max v(xdut.xcore.xslew_on) from=10u to=12u
let step_mv = max(highest - before, before - lowest) * 1000
let fired_v = fired
echo "boost_step_mv = $&step_mv"
echo "boost_fired_v = $&fired_v"
meas tran late pp v(vout) from=15u to=20u
let late_mv = late * 1000
echo "late_pp_mv = $&late_mv"
.endc
.end
