Bouvane slew assist bench
.param sns=0.2u
.include slewfixture.spice

* ready low from 50 to 53 us
vready ready 0 pwl(0 {vdd} 50u {vdd} 50.01u 0 53u 0 53.01u {vdd})

* output: rest, 0.5 V/us down at 5 us and up at 8 us, 3 V/us down at 11 us and
* up at 13 us, 2 V/us at 15 and 17 us, 4 V/us at 19 and 21 us, the 30 mA/us
* parabola on 200 pF at 25 us, a slow return, and 3 V/us at 51 us while not ready
vramp ramp 0 pwl(
+ 0u 1.1 5u 1.1 5.8u 0.7 8u 0.7 8.8u 1.1 11u 1.1 11.1u 0.8 13u 0.8 13.1u 1.1
+ 15u 1.1 15.15u 0.8 17u 0.8 17.15u 1.1 19u 1.1 19.075u 0.8 21u 0.8 21.075u 1.1 25u 1.1
+ 25.002u 1.0997 25.004u 1.0988 25.006u 1.0973 25.008u 1.0952 25.01u 1.0925
+ 25.012u 1.0892 25.014u 1.0853 25.016u 1.0808 25.018u 1.0757 25.02u 1.07 25.022u 1.0637
+ 25.024u 1.0568 25.026u 1.0493 25.028u 1.0412 25.03u 1.0325 25.032u 1.0232
+ 25.034u 1.0133 25.036u 1.0028 25.038u 0.9917 25.04u 0.98 25.042u 0.9677 25.044u 0.9548
+ 25.046u 0.9413 25.048u 0.9272 25.05u 0.9125 25.052u 0.8972 25.054u 0.8813
+ 25.056u 0.8648 25.058u 0.8477 25.06u 0.83 25.062u 0.8117 25.064u 0.7928 25.066u 0.7733
+ 25.068u 0.7532 25.07u 0.7325 25.072u 0.7112 25.074u 0.6893 25.076u 0.6668
+ 25.078u 0.6437 25.08u 0.62 28u 0.62 30.4u 1.1 51u 1.1 51.1u 0.8 52u 0.8 52.1u 1.1
+ )

.control
set num_threads=1
save i(va) i(vsupply) v(vout)
tran 0.2n 55u 0 2n

* drawn from A by the assist, either way
let sink = -i(va)
let size = abs(sink)

* rest
meas tran rest max size from=3u to=4.9u
meas tran standing avg i(vsupply) from=3u to=4.9u
let rest_na = rest * 1e9
let standing_ua = standing * 1e6
echo "rest_na = $&rest_na"
echo "standing_ua = $&standing_ua"

* 0.5 V/us each way
meas tran fall05 max size from=5u to=7.9u
meas tran rise05 max size from=8u to=10.9u
let fall_05_na = fall05 * 1e9
let rise_05_na = rise05 * 1e9
let quiet_na = max(fall_05_na, rise_05_na)
echo "fall_05_na = $&fall_05_na"
echo "rise_05_na = $&rise_05_na"
echo "quiet_na = $&quiet_na"

* static transfer near the end of each falling ramp, and the rising ramps,
* which must give nothing
meas tran fall3 find sink at=11.09u
meas tran fall2 find sink at=15.14u
meas tran fall4 find sink at=19.07u
meas tran rise3 max size from=13u to=14.9u
let fall_2_ua = fall2 * 1e6
let fall_3_ua = fall3 * 1e6
let fall_4_ua = fall4 * 1e6
let rise_3_na = rise3 * 1e9
echo "fall_2_ua = $&fall_2_ua"
echo "fall_3_ua = $&fall_3_ua"
echo "fall_4_ua = $&fall_4_ua"
echo "rise_3_na = $&rise_3_na"

* gain on the sense current and threshold slope, from 2 and 4 V/us
let per_slope = (fall4 - fall2) / 2e6
let threshold = 2e6 - fall2 / per_slope
let gain_ua_per_vus = per_slope * 1e12
let threshold_vus = threshold / 1e6
echo "gain_ua_per_vus = $&gain_ua_per_vus"
echo "threshold_vus = $&threshold_vus"

* the 30 mA/us parabola: 150 V/us per us of slope; the lag is the time to half
* the bound less the time that the static transfer needs for the same current
meas tran bound max sink from=25u to=25.5u
let half = bound / 2
meas tran t_half when sink=half rise=1 from=25u
let t_ideal = (threshold + half / per_slope) / 150e12
let lag_ns = (t_half - 25u - t_ideal) * 1e9
let half_ns = (t_half - 25u) * 1e9
let bound_ua = bound * 1e6
echo "bound_ua = $&bound_ua"
echo "half_ns = $&half_ns"
echo "lag_ns = $&lag_ns"

* not ready, after the enable has settled
meas tran unready max size from=50.5u to=53u
let ready_low_na = unready * 1e9
echo "ready_low_na = $&ready_low_na"
.endc
.end
