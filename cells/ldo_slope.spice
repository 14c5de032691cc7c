.subckt ldo_slope VBAT VSS VOUT A SNS VBP VBN ON ON_B SENSE FALL_CMP

* sense capacitor, 1 pF
xsense VOUT SENSE sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* input amplifier, about 2 uA
* xin_amp holds SENSE and moves both common-gate gates together, so the sense
* current no longer waits for SENSE to shift by n*UT. its source sits about
* 0.17 V up on a bypassed resistor, which leaves bat_low room for its sink at
* ss, 0 C.
xin_load in_gate VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2.1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_amp in_gate SENSE in_source VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_degen in_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
xin_bypass in_source VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* class-ab battery, 0.25 uA
* the cap passes fast steps of in_gate to bat_low. a larger one slows the
* sense current, because bat_low then loads in_gate.
xbat_n in_gate in_gate bat_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbat_p bat_low bat_low bat_mid bat_mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbat_sink bat_low VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbat_cap in_gate bat_low sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* common-gate input, four battery copies, about 0.9 uA at rest
xcg_n up in_gate SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg_p down bat_low SENSE SENSE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 8 um2 per device for matching. with 2 um2 and 1.4 uA at rest a quarter of
* the mismatch samples fired at 0.5 V/us.
xup up up VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown down down VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparison, half copies
* FALL_CMP takes half the sense current against 0.55 unit plus a fifth of SNS.
* a bench current of about 1 uA into FALL_CMP holds the half active.
xfall_src FALL_CMP up VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfall_copy FALL_CMP down VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two sinks in series, about 0.55 unit. w=1.15 rather than 1 keeps every
* mismatch sample silent at 0.5 V/us at ss_cold.
xfall_th1 FALL_CMP VBN fall_th VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.15 l=2 ad=0.33 as=0.33 pd=2.88 ps=2.88
xfall_th2 fall_th VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.15 l=2 ad=0.33 as=0.33 pd=2.88 ps=2.88
* l=5 copies about a fifth of SNS, which halves the output at 1 mA. the cascode
* clips it at six units, so at full load the half stays silent to 3 V/us.
xfall_sns_lim FALL_CMP VBN fall_sns VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_sns fall_sns SNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rest clamp
* fall_hold_1 is a replica of the detector at a fifth of its load current, and
* the follower pair sets FALL_CMP about 0.17 V below it (clamp w=1 against w=8).
* with a smaller gap the detector crept to its trip on slow ramps.
xfall_hold_src fall_hold VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_hold_rep fall_hold fall_hold fall_hold_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfall_hold_trip fall_hold_1 fall_hold_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfall_clamp VBAT fall_hold FALL_CMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trip and drive
* l=1 on the detector and its replica, because at l=0.5 the drain-induced shift
* at 3 V of drain left the detector drawing its whole load at rest
xfall_det fall_b FALL_CMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half a unit
xfall_load fall_b VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nor with ON_B. the weak fall_b pulldown raises its threshold, so fall_b has
* less to fall before fall_on rises.
xfall_on_pa fall_on_1 ON_B VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfall_on_pb fall_on fall_b fall_on_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfall_on_na fall_on ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_on_nb fall_on fall_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the kick lifts FALL_CMP past the catch once fall_on rises and makes the trip
* regenerative; it is returned when fall_on falls. the preset lifts fall_gain
* toward its working point, which saves about 4 ns at ff_hot. larger presets
* gave pulses of 30 to 80 uA at A when the slope sat at the threshold.
xfall_kick fall_on FALL_CMP sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xfall_preset fall_on fall_gain sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* bound
* replica of the limiter and of the gain diode at the bound, a twentieth of the
* current at a twentieth of the size; l=5 matches the diode's density at 2 uA
xfall_limit_src fall_limit VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_limit_rep fall_limit fall_limit fall_limit_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xfall_limit_gain fall_limit_1 fall_limit_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* gain, about 2 on the excess
* the catch body sits on FALL_CMP, which brings its turn-on down to the trip level
xfall_catch fall_catch VSS FALL_CMP FALL_CMP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_limit fall_catch fall_limit fall_gain VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* about 13 nA keeps the gain gate biased, and what it sets at the output goes
* to VBAT
xfall_bias1 fall_gain VBP fall_bias VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfall_bias2 fall_bias VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4 in width but about 2 in current, because the diode runs at 0.7 V of drain
* and the outputs at 0.25 V; the bound is about 5 uA. with the Ahuja path's own
* share this moves B about 0.35 V within 80 ns of a 30 mA/us edge, and twice
* it sent the extracted core's output to 2.9 V
xfall_diode fall_gain fall_gain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfall_out fall_sink fall_gain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering
* the switch to A sees VBAT on its gate when on and 0 V when off, so its
* leakage at rest is a few pA. the dump gate on VBN holds fall_sink near
* 0.1 V, below A, so that the switch never pushes charge into A.
xfall_to_a A fall_on fall_sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfall_dump VBAT VBN fall_sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ldo_slope
