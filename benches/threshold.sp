Bouvane slope threshold bench
.param ipass=0.2u
.include slewfixture.spice

vready ready 0 {vdd}
vselsrc selsrc 0 0
rsel selsrc sel 1k

* 0.5 V/us down at 5 us and up at 8 us, 3 V/us down at 12 us and up at 24 us,
* the second after the first event's hold and lockout
vramp ramp 0 pwl(0 1.1 5u 1.1 5.8u 0.7 8u 0.7 8.8u 1.1 12u 1.1 12.1u 0.8 24u 0.8 24.1u 1.1)

.control
set num_threads=1
save v(on)
tran 2n 26u 0 5n
meas tran on_slow max v(on) from=5u to=11.9u
meas tran on_fall max v(on) from=12u to=12.5u
meas tran on_rise max v(on) from=24u to=24.5u
let quiet = on_slow
let fires = min(on_fall, on_rise)
echo "quiet_on_v = $&quiet"
echo "fires_on_v = $&fires"
.endc
.end
