.subckt ldo_divider VOUT FB SEL VBAT VSS

* 33 units of 7.27 kohm, 7.5 ua at 1.8 v
* the 1.41 um kit width holds the 3-sigma ratio mismatch, heads included, near 0.22 %
.param unit_w=1.41 unit_l=30.4

* lower section, tap n11 for 1.8 v
xr1 n1 VSS VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr2 n2 n1 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr3 n3 n2 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr4 n4 n3 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr5 n5 n4 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr6 n6 n5 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr7 n7 n6 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr8 n8 n7 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr9 n9 n8 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr10 n10 n9 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr11 n11 n10 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}

* middle section, tap n18 for 1.1 v
xr12 n12 n11 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr13 n13 n12 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr14 n14 n13 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr15 n15 n14 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr16 n16 n15 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr17 n17 n16 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr18 n18 n17 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}

* upper section
xr19 n19 n18 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr20 n20 n19 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr21 n21 n20 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr22 n22 n21 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr23 n23 n22 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr24 n24 n23 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr25 n25 n24 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr26 n26 n25 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr27 n27 n26 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr28 n28 n27 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr29 n29 n28 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr30 n30 n29 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr31 n31 n30 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr32 n32 n31 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xr33 VOUT n32 VSS sky130_fd_pr__res_high_po w={unit_w} l={unit_l}

* tap switches
* small devices, 3 kohm on beside a 53 kohm tap
xm1 FB SEL n11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 FB selb n18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sel inverter
* drives one switch gate
xm3 selb SEL VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 selb SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_fb FB VSS 5f
cw_n11 n11 VSS 1f
cw_n18 n18 VSS 1f
cw_selb selb VSS 2f

.ends ldo_divider
