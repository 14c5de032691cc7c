* the slope detector alone, its amplifier nodes held at their operating levels
.include ../cells/ldo_bias.spice
.include ../cells/ldo_slew.spice

vbat vbat 0 {vdd}
vsupply vbat slewbat 0

* bias block from 2 uA with 10 MOhm and 1 pF across the source
ibias vbat ibias 2u
rib vbat ibias 10meg
cib vbat ibias 1p
xbias vbat 0 ibias vbp vbn vcp vcn bias_ok ldo_bias

* pass replica share, I_load/5000
iipass vbat ipass {ipass}

* amplifier nodes held at their operating levels
vtail tail 0 1.6
vfold bfb 0 0.35
vside bout 0 0.35

rdrive ramp vout 1
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10
xslew slewbat 0 vout sel bias_ok ready ipass vbp vbn tail bfb bout sense on hold held ldo_slew
