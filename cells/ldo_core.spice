.include ldo_ea.spice
.include ldo_buf.spice
.include ldo_sched.spice
.include ldo_slew.spice

.subckt ldo_core VBAT VSS VREF FB VOUT PG TAIL TRK VBP VBN VCP VCN BIAS_OK SNS SEL
* the latch's set node, the soft reference, the schedule's comparators and the
* assist's enable, sense and comparison nodes are nets of the core, so
* that the benches reach them by one name in the schematic and in the extracted
* core
xea VBAT VSS VREF FB B A TAIL TRK VBP VBN VCP VCN BIAS_OK fold_fb ready xea_waking xea_vref_soft ldo_ea
xbuf VBAT VSS B PG VBP BIAS_OK ldo_buf
xsched VBAT VSS SNS VBP VBN A seg1 seg2 xsched_cmp1 xsched_cmp2 ldo_sched
xslew VBAT VSS VOUT SEL A SNS VBP VBN BIAS_OK ready xslew_on xslew_sense xslew_fall ldo_slew

* compensation, VOUT into the output-side cascode source
* 0.5 pF fixed, with 0.3 and 0.38 pF segments on A at light load
xcc VOUT A sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcc1 VOUT seg1 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcc2 VOUT seg2 sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
* C_B to VBAT so that B follows the battery
* 1.35 pF, which with about 0.3 pF of B's extracted wiring comes near the 1.5 pF that
* the loop was set with; at 0.5 pF the tracking currents race B through a 30 mA
* step and the output rails
xcb VBAT B sky130_fd_pr__cap_mim_m3_1 w=26 l=26

.ends ldo_core
