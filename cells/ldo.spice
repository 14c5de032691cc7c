.include ldo_bias.spice
.include ldo_core.spice
.include ldo_divider.spice

.subckt ldo VBAT VSS VOUT VREF IBIAS SEL
xbias VBAT VSS IBIAS VBP VBN VCP VCN BIAS_OK ldo_bias
xcore VBAT VSS VREF FB VOUT PGB TAIL TRK VBP VBN VCP VCN BIAS_OK ldo_core
xdiv VOUT FB SEL VBAT VSS ldo_divider

* pass device, 7 mm at 0.5 um spends headroom on overdrive rather than width
xpass DRN PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=70 ad=29 as=29 pd=200.6 ps=200.6

* load-tracking replica slices, same gate and source as the pass device
* the tracking slices see PG through a 2 us low-pass, so that their currents,
* which are many times the amplifier's own at B, follow the load as a bias
* and never race each other through a step
xrpgf PG PGF VSS sky130_fd_pr__res_high_po w=0.35 l=1100
xcpgf VBAT PGF sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 1:100 diode share at PG (300 uA at 30 mA)
xrpg PG PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 ad=20.3 as=20.3 pd=140.6 ps=140.6
* 1:6000 into the amplifier's tail (5 uA at 30 mA)
xrtail tail_rep PGF VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=0.5 ad=0.34 as=0.34 pd=2.92 ps=2.92
* 1:1000 into the folding sinks' mirror (30 uA at 30 mA)
xrtrk trk_rep PGF VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.6 ps=14.6

* limiters on VBP
* a replica leaves its 1:N ratio once the pass device drops out, and an
* unlimited copy then swamps the folding sinks and latches the loop with PG low
xltail TAIL VBP tail_rep VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xltrk TRK VBP trk_rep VBAT sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6

* estimated wire from the pass drains to the load, two squares of met4
rwire DRN VOUT {2*sw_sky130_fd_pr__res_generic_m4_rs}
* estimated wire from the buffer to the pass gates, twenty squares of met2
rpg PGB PG {20*sw_sky130_fd_pr__res_generic_m2_rs}

* estimated wire loads
cw_pg PG VSS 200f
cw_pgb PGB VSS 20f
cw_fb FB VSS 10f
.ends ldo
