.subckt ldo_buf VBAT VSS B PG VBP BIAS_OK
* follower, body on its own source in its own n-well
* 800 um holds it near weak inversion at its full-load 190 uA (40 uA plus the
* diode share) at ss_cold. a wider follower lifts B further, but its larger gate
* at B costs supply rejection (1600 um gave 30.0 dB at ff_hot).
xfol VSS B PG PG sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=8 ad=29 as=29 pd=200.6 ps=200.6

* pull-up, 40 units of the VBP contract (40 uA)
xpu PG VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6

* hold-off while the bias is missing
xhold PG BIAS_OK VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6

.ends ldo_buf
