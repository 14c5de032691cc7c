.subckt ldo_bias VBAT VSS IBIAS VBP VBN VCP VCN BIAS_OK VBPL

* reference diode
* w=1.1 rather than 1, so that a unit sink still carries 1.0 uA with the
* extra 0.2 uA that the 10 MOhm across the IBIAS source adds at 3 V
xref_a IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=2 ad=0.32 as=0.32 pd=2.78 ps=2.78
xref_b IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=2 ad=0.32 as=0.32 pd=2.78 ps=2.78

* vbn line, 5 kOhm tap and 3.2 pF hold
* the hold capacitor is large to keep VBN down while the 1 pF of the IBIAS
* source couples a battery ramp into the pin and fakes a bias current
xtap IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.69 l=10
xhold VBN VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* vbp line, two units each way
xsink_a VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_b VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_a VBP VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b VBP VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* limiter line, one unit on a diode of its own, low-pass to VBAT
* 3.3 MOhm and 5 pF, about 10 kHz. at full load the tracking limiter sets TRK,
* and the bias source's ripple on VBP then reached B through the tracking sinks'
* slow gate, which the return from VBAT leads; it cost 3.8 dB of supply
* rejection at 85 C. a diode of its own, because charging the hold from VBP
* slowed every copy and start-up by 3.5 us. the resistor lies in an n-well on VBAT
xlim_sink vbpl_diode VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlim_diode vbpl_diode vbpl_diode VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim_filter vbpl_diode VBPL VBAT sky130_fd_pr__res_high_po w=0.35 l=3600
xlim_hold VBAT VBPL sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vcn line
xcn_source VCN VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* l=10 puts the gate about 0.3 V above the unit vgs
xcn_diode VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcp line
xcp_sink VCP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=8 puts the gate about 0.3 V below the unit vsg
xcp_diode VCP VCP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias detector
* two-unit sink against 3.3 MOhm, trips near 1 uA of IBIAS
xsense_sink_a SENSE VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_sink_b SENSE VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a resistor rather than a long pfet, because its current scales with VBAT
* like the pin leakage and so still wins when VBAT is near 1 V
xsense_load VBAT SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=3600
* 5 pF to VBAT carries SENSE up with the battery ramp, and the sink then needs
* about 7 us to pull it down, so the loop starts from B and PG at VBAT only after
* the ramp; released earlier, the amplifier has no headroom, B collapses and
* VOUT follows the battery to 3 V
xsense_delay VBAT SENSE sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* output inverter, balanced drive
xok_p BIAS_OK SENSE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_n BIAS_OK SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_vbn VBN VSS 5f
cw_vbp VBP VSS 5f
cw_vbpl VBPL VSS 5f
cw_vcn VCN VSS 3f
cw_vcp VCP VSS 3f
cw_sense SENSE VSS 2f

.ends ldo_bias
