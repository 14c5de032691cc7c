.include ldo_ea.spice
.include ldo_buf.spice

.subckt ldo_core VBAT VSS VREF FB VOUT PG TAIL TRK VBP VBN VCP VCN BIAS_OK
xea VBAT VSS VREF FB B A TAIL TRK VBP VBN VCP VCN BIAS_OK ldo_ea
xbuf VBAT VSS B PG VBP BIAS_OK ldo_buf

* compensation, VOUT into the output-side cascode source (0.5 pF)
xcc VOUT A sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* C_B to VBAT so that B follows the battery
* 1.5 pF (Cc/C_B = 0.33) holds 51 degrees from 1 to 30 mA at every corner
xcb VBAT B sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* estimated wire loads
cw_a A VSS 5f
cw_vout VOUT VSS 10f
.ends ldo_core
