Bouvane slew boost bench
.param ipass=0.2u
.include slewfixture.spice

* ready low from 107 to 113 us
vready ready 0 pwl(0 {vdd} 107u {vdd} 107.01u 0 113u 0 113.01u {vdd})

* select edges at 90 and 100 us through 1 kOhm
vselsrc selsrc 0 pwl(0 0 90u 0 90.01u {vdd} 100u {vdd} 100.01u 0)
rsel selsrc sel 1k

* output ramps: 0.5 V/us at 20 and 24 us, 3 V/us at 30 and 40 us, the 30 mA/us
* parabola at 50 us, range-change ramps at 90 and 100 us, ready low at 110 us
vramp ramp ring pwl(
+ 0u 1.1 20u 1.1 20.8u 0.7 24u 0.7 24.8u 1.1 30u 1.1 30.1u 0.8 40u 0.8 40.1u 1.1 50u 1.1
+ 50.002u 1.0997 50.004u 1.0988 50.006u 1.0973 50.008u 1.0952 50.01u 1.0925
+ 50.012u 1.0892 50.014u 1.0853 50.016u 1.0808 50.018u 1.0757 50.02u 1.07 50.022u 1.0637
+ 50.024u 1.0568 50.026u 1.0493 50.028u 1.0412 50.03u 1.0325 50.032u 1.0232
+ 50.034u 1.0133 50.036u 1.0028 50.038u 0.9917 50.04u 0.98 50.042u 0.9677 50.044u 0.9548
+ 50.046u 0.9413 50.048u 0.9272 50.05u 0.9125 50.052u 0.8972 50.054u 0.8813
+ 50.056u 0.8648 50.058u 0.8477 50.06u 0.83 50.062u 0.8117 50.064u 0.7928 50.066u 0.7733
+ 50.068u 0.7532 50.07u 0.7325 50.072u 0.7112 50.074u 0.6893 50.076u 0.6668
+ 50.078u 0.6437 50.08u 0.62 58u 0.62 60.4u 1.1 90.05u 1.1 90.283u 1.8 100.05u 1.8
+ 100.283u 1.1 110u 1.1 110.1u 0.8 111u 0.8 112.5u 1.1 118u 1.1 118.1u 0.8
+ )
* ringing at 2 MHz from 70 us, 4 V/us peak slope, 2.5 us decay
vring ring 0 sin(0 0.32 2Meg 70u 4e5)

.control
set num_threads=1
save all
tran 1n 125u 0 5n

let tail = i(vtail)
let fold = -i(vfold)
let side = -i(vside)
let supply = i(vsupply)

* rest
meas tran rest_tail max tail from=15u to=19.9u
meas tran rest_sinks max fold from=15u to=19.9u
meas tran rest_supply avg supply from=15u to=19.9u
let rest_na = rest_tail * 1e9
let standing_ua = rest_supply * 1e6
echo "rest_boost_na = $&rest_na"
echo "standing_ua = $&standing_ua"

* slopes
meas tran fall05 max tail from=20u to=23.9u
meas tran rise05 max tail from=24u to=29.9u
meas tran fall3 find tail at=30.5u
meas tran rise3 find tail at=40.5u
meas tran spike max tail from=30u to=30.2u
let fall05_ua = fall05 * 1e6
let rise05_ua = rise05 * 1e6
let fall3_ua = fall3 * 1e6
let rise3_ua = rise3 * 1e6
echo "fall_05_ua = $&fall05_ua"
echo "rise_05_ua = $&rise05_ua"
echo "fall_3_ua = $&fall3_ua"
echo "rise_3_ua = $&rise3_ua"
let spike_ua = spike * 1e6
echo "spike_ua = $&spike_ua"

* detector decisions, as the level of its switch line
meas tran on_fall05 max v(on) from=20u to=23.9u
meas tran on_rise05 max v(on) from=24u to=29.9u
meas tran on_fall3 max v(on) from=30u to=30.5u
meas tran on_rise3 max v(on) from=40u to=40.5u
let quiet = max(on_fall05, on_rise05)
let fires = min(on_fall3, on_rise3)
echo "quiet_on_v = $&quiet"
echo "fires_on_v = $&fires"

* 30 mA/us edge from 50 us
meas tran held find tail at=50.5u
meas tran held_fold find fold at=50.5u
meas tran held_side find side at=50.5u
let half = held / 2
let high = held * 0.9
let low = held * 0.1
meas tran t_flow when tail=half rise=1 from=50u
meas tran t_high when tail=high fall=1 from=50.5u
meas tran t_low when tail=low fall=1 from=50.5u
let edge_ns = (t_flow - 50u) * 1e9
let hold_us = (t_high - t_flow) * 1e6
let ramp_ns = (t_low - t_high) * 1e9
let held_ua = held * 1e6
let mismatch_pct = (held - held_fold - held_side) / held * 100
let halves_pct = (held_fold - held_side) / held * 200
echo "edge_ns = $&edge_ns"
echo "held_ua = $&held_ua"
echo "hold_us = $&hold_us"
echo "ramp_ns = $&ramp_ns"
echo "mismatch_pct = $&mismatch_pct"
echo "halves_pct = $&halves_pct"
let into_side = tail / 2 - side
let into_fold = tail / 2 - fold
meas tran q_side integ into_side from=49.9u to=56u
meas tran q_fold integ into_fold from=49.9u to=56u
let side_fc = q_side * 1e15
let fold_fc = q_fold * 1e15
echo "charge_side_fc = $&side_fc"
echo "charge_fold_fc = $&fold_fc"
meas tran q_on integ into_side from=49.9u to=50.2u
let on_fc = q_on * 1e15
echo "charge_on_fc = $&on_fc"

* lockout after the 30 us event, from the switches opening
meas tran switch_off when v(on)=1.5 fall=1 from=30u
meas tran lock_end when v(xslew.lock)=1.5 fall=1 from=30u
let lockout_us = (lock_end - switch_off) * 1e6
echo "lockout_us = $&lockout_us"

* after the event
meas tran late1 find tail at=57u
meas tran late2 max tail from=62u to=69.9u
let late1_na = late1 * 1e9
let late2_na = late2 * 1e9
echo "late_boost_na = $&late1_na"
echo "late_max_na = $&late2_na"

* ringing from 70 us, fires counted on the switch line
let window = (time gt 70u) & (time lt 89u)
let up = (v(on) gt 1.5) * window
let count = length(up)
let step = up[1,count-1] - up[0,count-2]
let fires = mean(step gt 0) * (count - 1)
echo "ring_fires = $&fires"

* blanked range changes and ready low
meas tran blanked max tail from=90u to=109.9u
meas tran unready max tail from=110u to=113u
meas tran restored max tail from=118u to=124u
let blanked_na = blanked * 1e9
let unready_na = unready * 1e9
let restored_ua = restored * 1e6
echo "blanked_na = $&blanked_na"
echo "unready_na = $&unready_na"
echo "restored_ua = $&restored_ua"
.endc
.end
