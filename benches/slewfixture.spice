* the slew assist alone, its nodes in the amplifier held at their operating levels
.include ../cells/ldo_bias.spice
.include ../cells/ldo_slew.spice

vbat vbat 0 {vdd}
vsupply vbat slewbat 0

* bias block from 2 uA with 10 MOhm and 1 pF across the source
ibias vbat ibias 2u
rib vbat ibias 10meg
cib vbat ibias 1p
xbias vbat 0 ibias vbp vbn vcp vcn bias_ok vbpl ldo_bias

* pass current over 500, into the schedule's sense diode
isns vbat sns {sns}
xsnsdiode sns sns 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select through 1 kOhm, held low
vselsrc selsrc 0 0
rsel selsrc sel 1k

* output cascode source, held at its rest level
va a 0 0.3

* the output, driven through 1 Ohm into the core's 200 pF
rdrive ramp vout 1
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10
xslew slewbat 0 vout sel a sns vbp vbn bias_ok ready on sense fall_cmp ldo_slew

* estimated line loads of the drawn slope path, 30 fF on each wire and 50 fF
* on the sense line
cw_sense sense 0 50f
cw_up xslew.xslope.up 0 30f
cw_down xslew.xslope.down 0 30f
cw_fall_catch xslew.xslope.fall_catch 0 30f
cw_fall_cmp fall_cmp 0 30f
cw_fall_th xslew.xslope.fall_th 0 30f
cw_fall_sns xslew.xslope.fall_sns 0 30f
cw_fall_hold xslew.xslope.fall_hold 0 30f
cw_fall_hold_1 xslew.xslope.fall_hold_1 0 30f
cw_fall_b xslew.xslope.fall_b 0 30f
cw_fall_on_1 xslew.xslope.fall_on_1 0 30f
cw_fall_on xslew.xslope.fall_on 0 30f
cw_fall_gain xslew.xslope.fall_gain 0 30f
cw_fall_limit xslew.xslope.fall_limit 0 30f
cw_fall_limit_1 xslew.xslope.fall_limit_1 0 30f
cw_fall_sink xslew.xslope.fall_sink 0 30f
cw_in_gate xslew.xslope.in_gate 0 30f
cw_in_source xslew.xslope.in_source 0 30f
cw_bat_mid xslew.xslope.bat_mid 0 30f
cw_bat_low xslew.xslope.bat_low 0 30f
cw_fall_bias xslew.xslope.fall_bias 0 30f
