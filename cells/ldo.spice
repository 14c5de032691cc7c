.include ldo_bias.spice
.include ldo_core.spice
.include ldo_divider.spice

.subckt ldo VBAT VSS VOUT VREF IBIAS SEL
xbias VBAT VSS IBIAS VBP VBN VCP VCN BIAS_OK VBPL ldo_bias
xcore VBAT VSS VREF FB VOUT PGB TAIL TRK VBP VBN VCP VCN BIAS_OK SNS SEL ldo_core
xdiv VOUT FB SEL VBAT VSS ldo_divider

* pass device, 14 mm at 0.5 um
* the width buys back about 90 mV of gate drive at ss_cold and 30 mA, which B
* needs to keep the amplifier's output cascode saturated at a 2.8 V battery
xpass DRN PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=140 ad=29 as=29 pd=200.6 ps=200.6

* load-tracking replica slices, same gate and source as the pass device
* the tracking slices see PG through a 2 us low-pass, so that their currents,
* which are many times the amplifier's own at B, follow the load as a bias
* and never race each other through a step
xrpgf PG PGF VSS sky130_fd_pr__res_high_po w=0.35 l=1100
xcpgf VBAT PGF sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 1:200 diode share at PG (150 uA at 30 mA)
* halved from 1:100, so the follower carries less at full load and B sits higher
xrpg PG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 ad=20.3 as=20.3 pd=140.6 ps=140.6
* 1:6000 by width into the amplifier's tail; the narrow slice and its limiter
* give about 2.2 uA at 30 mA at tt
xrtail tail_rep PGF VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2.33 l=0.5 ad=0.68 as=0.68 pd=5.26 ps=5.26
* 1:1000 by width into the folding sinks' mirror; about 10 uA at 30 mA at tt,
* where the narrow slice's own bin and its limiter take it
xrtrk trk_rep PGF VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.6 ps=28.6

* 1:500 unfiltered into the compensation schedule and the slew assist
xrsns SNS PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58

* limiters on VBP, the tracking one on its filtered copy
* a replica leaves its 1:N ratio once the pass device drops out, and an
* unlimited copy then swamps the folding sinks and latches the loop with PG low
xltail TAIL VBP tail_rep VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xltrk TRK VBPL trk_rep VBAT sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6

* estimated wire from the pass drains to the load, two squares of met4
rwire DRN VOUT {2*sw_sky130_fd_pr__res_generic_m4_rs}
* estimated wire from the buffer to the pass gates, twenty squares of met2
rpg PGB PG {20*sw_sky130_fd_pr__res_generic_m2_rs}

* estimated wire loads
cw_pg PG VSS 200f
cw_pgb PGB VSS 20f
cw_fb FB VSS 10f
.ends ldo
