.subckt ldo_buf VBAT VSS B PG VOUT VBP VBN BIAS_OK
* follower, body on its own source in its own n-well
* 400 um keeps it near weak inversion at ss_cold so that B stays above the amplifier floor
xfol VSS B PG PG sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=4 ad=29 as=29 pd=200.6 ps=200.6

* pull-up, 40 units of the VBP contract (40 uA)
xpu PG VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6

* hold-off while the bias is missing
xhold PG BIAS_OK VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6

* slope detectors on VOUT, starved inverters on one coupled gate node
* 100 kOhm and 0.2 pF give 20 ns, so only slopes above about 1.5 V/us trip them;
* the slow fall of an unloaded output and a range change stay below that
xcf VOUT sense sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrs sense VBN VSS sky130_fd_pr__res_high_po w=0.35 l=110

* fall detector: the 4-unit sink beats its 2 uA load and holds droop near VSS
xdsink droop sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdload droop VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass-gate pull-down, a few times the pull-up while the droop lasts
xkick PG droop kick_en VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off while the bias is missing, when VBP would let the droop node float up
xkick_en kick_en BIAS_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rise detector: the 1-unit sink loses to its 2 uA load and holds surge near VBAT
xusink surge sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuload surge VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass-gate pull-up while the surge lasts
xlift PG surge VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_pg PG VSS 20f
cw_b B VSS 5f
cw_droop droop VSS 5f
cw_surge surge VSS 5f
cw_sense sense VSS 5f
.ends ldo_buf
