.subckt ldo_slew VBAT VSS VOUT SEL BIAS_OK READY IPASS VBP VBN TAIL BFB BOUT SENSE ON HOLD HELD

* sense capacitor, 0.85 pF
* sized against the half-unit thresholds below, so that both directions trip
* near 1.1 V/us at tt
xsense VOUT SENSE sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4

* common-gate bias, about 0.6 uA
xbias_src cg_gate VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_n cg_gate cg_gate cg_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_p VSS VSS cg_mid cg_mid sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-ab common-gate input, eight times the bias loop
* both devices answer the sense current, so the input lag is Cs over the sum
* of their gm, about 10 ns at 3 uA
xcg_n up cg_gate SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg_p down VSS SENSE SENSE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=8 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* l=4 for matching; at l=1 a third of the mismatch samples fired at 0.5 V/us
xup up up VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown down down VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* falling slope, half copies against half a unit
* the cascode gate on the down line holds the copy's drain near the diode's own
xfall_src fall_cas up VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfall_cas fall down fall_cas VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfall_sink fall down VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_th_src1 fall_th_1 VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_th_src2 fall_th VBP fall_th_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_th_rep fall_th fall_th fall_ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4.4 rather than 4 centres the falling threshold on the rising one
xfall_th fall fall_th fall_ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.4 l=4 ad=1.28 as=1.28 pd=9.38 ps=9.38
* fall rests on fall_ref, and the detector is a 1:40 copy of that diode, so it
* stays below its 0.25 uA load until fall_th saturates
xfall_ref fall_ref fall_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 mult=40 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_det fall_b fall VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_load fall_b VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rising slope
xrise_src rise up VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrise_sink rise_cas down VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_cas rise up rise_cas VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_th_src1 rise_th_1 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrise_th_src2 rise_th VBN rise_th_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrise_th_rep rise_th rise_th rise_ref VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 9 rather than 8, because the replica works at a larger source-drain voltage
xrise_th rise rise_th rise_ref VBAT sky130_fd_pr__pfet_g5v0d10v5 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xrise_ref rise_ref rise_ref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 mult=80 m=80 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_det rise_t rise VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_load rise_t VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrise_inv_p rise_b rise_t VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_inv_n rise_b rise_t VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trip
xtrip_pa trip fall_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_pb trip rise_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_na trip fall_b trip_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_nb trip_1 rise_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable
xenable_pa enable_b BIAS_OK VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_pb enable_b READY VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_na enable_b BIAS_OK enable_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_nb enable_1 READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_inv_p enable enable_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_inv_n enable enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* arm
* gates on the slow timer nodes are long, to limit their crossbar current
xarm_pa arm_1 lock VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm_pb arm_2 blank arm_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xarm_pc arm enable_b arm_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xarm_na arm lock VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_nb arm blank VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm_nc arm enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fire
xfire_pa fire_b trip VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfire_pb fire_b arm VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfire_na fire_b trip fire_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfire_nb fire_1 arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold timer, about 1 us
xhold_charge HOLD fire_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_drain HOLD VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_cap HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* switch timer, hold plus ramp
xswitch_charge HELD fire_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_drain HELD VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_cap HELD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* lockout timer
* it is charged for as long as the boost is on and runs down about 5 us
* after the switches open. its rise also ends the fire pulse.
xlock_charge lock on_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlock_drain1 lock VBN lock_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlock_drain2 lock_1 VBN lock_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlock_drain3 lock_2 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlock_cap lock VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* boost on
xheld_pa held_b HELD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheld_pb held_b enable VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheld_na held_b HELD held_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xheld_nb held_1 enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_pa ON fire_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon_pb ON held_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon_na ON fire_b on_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon_nb on_1 held_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon_inv_p on_b ON VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon_inv_n on_b ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp after the hold
* fire_b keeps the line linked while the hold timer is still charging
xhold_inv_p hold_b HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_inv_n hold_b HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlink_pa link ON VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_pb link hold_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_pc link fire_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_na link ON link_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_nb link_1 hold_b link_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_nc link_2 fire_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_inv_p ramp link VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_inv_n ramp link VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select blanking, about 3 us after either edge
xsel_starve1 sel_p1 VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel_starve2 sel_p VBP sel_p1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel_up sel_delay SEL sel_p VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_down sel_delay SEL sel_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_sink1 sel_n VBN sel_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_sink2 sel_n1 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_cap sel_delay VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xlate_inv_p sel_late sel_delay VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_inv_n sel_late sel_delay VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate_b_p sel_late_b sel_late VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlate_b_n sel_late_b sel_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_b_p sel_b SEL VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel_b_n sel_b SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsame_pa same_1 SEL VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsame_pb same_1 sel_late_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsame_pc same sel_b same_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsame_pd same sel_late same_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsame_na same SEL same_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsame_nb same_2 sel_late_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsame_nc same sel_b same_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsame_nd same_3 sel_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblank_p blank same VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblank_n blank same VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, half of IPASS clipped near 4 uA
xipass IPASS IPASS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_copy ref IPASS ref_clip VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_clip ref_clip VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_diode ref ref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out diode ref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost gate line
* the line stays biased at rest, so that the output switches turn the boost on
* at once. at the end of the hold the diode is unlinked and the line runs down
* on 0.5 uA, which the weak-inversion outputs turn into a smooth decay.
* 2 pF keeps the line still when the sinks' sources are switched.
xlink_sw diode link boost_gate VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_diode diode boost_gate diode_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_sw diode_s VBAT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_cap boost_gate VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xramp_sw boost_gate ramp ramp_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_sink1 ramp_1 VBN ramp_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_sink2 ramp_2 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding sinks, matched halves
* the half-size dummies on the opposite phase take back the switch charge
xsink_fb BFB boost_gate fb_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfb_sw fb_s ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_dummy fb_s on_b fb_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_out BOUT boost_gate out_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xout_sw out_s ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_dummy out_s on_b out_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail source, twice one sink
* the cascode, gated from fall_th near 1.7 V, keeps the doubled sink's drain
* near 1 V rather than 2 V; without it the tail ran 3 % above the two sinks.
* the diode branches carry always-on copies of the output switches.
xtwice_cas tail_diode fall_th twice_d VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtwice_a twice_d boost_gate twice_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtwice_b twice_d boost_gate twice_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtwice_sw twice_s VBAT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_diode tail_diode tail_diode tail_diode_s VBAT sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtail_diode_sw tail_diode_s VSS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail TAIL tail_diode tail_s VBAT sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtail_sw tail_s on_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_dummy tail_s ON tail_s VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ldo_slew
