.subckt ldo_ea VBAT VSS VREF FB B A TAIL TRK VBP VBN VCP VCN BIAS_OK FOLD_FB READY WAKING VREF_SOFT

* soft start, 5 us on the reference
* the sink bias and the mirror stacks charge tens of pF from about 1 uA and settle
* some 20 us after power-up; until the mirror is up, B is held at VBAT and the
* reference at VSS, so the loop wakes balanced at VOUT = 0 and follows the ramp
* 250 kOhm and 20 pF rather than 1 MOhm and 5 pF, so that the tail ripple coupled
* through the input device's gate moves vref_soft less
xrsoft VREF VREF_SOFT VSS sky130_fd_pr__res_high_po w=0.35 l=275
xcsoft VREF_SOFT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xsoftclamp VREF_SOFT WAKING VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror_ok rises once a copy of the mirror carries more than an eighth unit,
* near a third of its settled current
xmirsense mirror_ok mirror VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirsink mirror_ok VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready latch, set once by mirror_ok and re-armed only by a loss of bias
* a load step can starve the mirror for a moment, and a hold that followed
* mirror_ok would then pin B at VBAT and leave the loop dead under load
xwakeset WAKING mirror_ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwakeup WAKING VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwakekeep WAKING READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm WAKING BIAS_OK VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* waking follows the battery ramp, so the latch powers up not ready
xcwake VBAT WAKING sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xreadyp READY WAKING VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyn READY WAKING VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdwake B READY VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed tail, a tenth of the vbp unit (0.1 uA)
xtail TAIL VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 200 um2 each for offset, weak inversion up to 3 uA
xinfb FOLD_FB FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=2 ad=58 as=58 pd=400.6 ps=400.6
xinref A VREF_SOFT TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=2 ad=58 as=58 pd=400.6 ps=400.6

* sink bias, 1.3 uA into a long diode
* three units rather than one, so the 30 pF of stack gates charges in about 15 us
* the sinks run at about 0.3 V overdrive to keep their offset share small, where vbn
* would give 0.2 V. l above 20 um leaves the model bins, so long devices are stacks.
xnbsrc sink_bias VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnbdiode1 sink_bias sink_bias sink_bias_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xnbdiode2 sink_bias_1 sink_bias sink_bias_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xnbdiode3 sink_bias_2 sink_bias sink_bias_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xnbdiode4 sink_bias_3 sink_bias sink_bias_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xnbdiode5 sink_bias_4 sink_bias sink_bias_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xnbdiode6 sink_bias_5 sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58

* folding sinks, about 1 uA, 2400 um2 each
xsinkfb1 FOLD_FB sink_bias sink_fb_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkfb2 sink_fb_1 sink_bias sink_fb_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkfb3 sink_fb_2 sink_bias sink_fb_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkfb4 sink_fb_3 sink_bias sink_fb_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkfb5 sink_fb_4 sink_bias sink_fb_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkfb6 sink_fb_5 sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkout1 A sink_bias sink_out_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkout2 sink_out_1 sink_bias sink_out_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkout3 sink_out_2 sink_bias sink_out_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkout4 sink_out_3 sink_bias sink_out_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkout5 sink_out_4 sink_bias sink_out_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkout6 sink_out_5 sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load tracking sinks, 1:1 copies of trk
* 1600 um2 is a compromise: larger cuts offset at full load but slows the trk node,
* which then lags the tail current during a load step.
* the sinks see TRK through 35 kOhm and their own 14 pF of gate, about 0.5 us,
* so that through a load step the 0.85 return, which takes TRK directly, leads
* them; led by the sinks instead, B is pulled down and the output overshoots
* toward the battery. a slower gate cuts that overshoot further, but 55 kOhm
* left 29 dB of supply rejection with ff devices against high passives
xrtrkslow TRK trk_slow VSS sky130_fd_pr__res_high_po w=0.35 l=38
xtrkdiode TRK TRK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=8 nf=2 ad=58 as=58 pd=400.6 ps=400.6
xtrkfb FOLD_FB trk_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=8 nf=2 ad=58 as=58 pd=400.6 ps=400.6
xtrkout A trk_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=8 nf=2 ad=58 as=58 pd=400.6 ps=400.6

* load tracking return from vbat, 0.85 of trk
* the mirror carries only the rest (1 to 3 uA at full load). a ratio near 1 would let
* the tail current starve the mirror.
* one matched mirror for both sides, because a mismatch between the two returns
* lands at B and, over gm1, moves the output by several percent at full load
xtrkp trk_p TRK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=85 l=8 ad=24.65 as=24.65 pd=170.58 ps=170.58
xtpdiode trk_p trk_p VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=7.5 ad=29 as=29 pd=200.58 ps=200.58
xtpfb trkp_fb trk_p VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=200 l=7.5 nf=2 ad=58 as=58 pd=400.6 ps=400.6
xtpout trkp_out trk_p VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=200 l=7.5 nf=2 ad=58 as=58 pd=400.6 ps=400.6

* nmos cascodes, moderate inversion at full load
xcasnfb mirror VCN FOLD_FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 10/1 on the output side, because the booster supplies the gm there and a
* smaller gate keeps the booster's own loop fast
xcasnout B cas_gate A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output cascode booster, 2 uA
* holds A at a_ref, which raises the pole of Cc at A several times over at
* light load without adding current through the branch
xbsttail bst_tail VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbsta cas_gate A bst_tail VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbstref bst_ref a_ref bst_tail VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbstdiode bst_ref bst_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbstmirror cas_gate bst_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 77 kOhm in series with 2 pF on the booster output
* a bare integrator there rang with Cc near 12 MHz (Q about 3) and collapsed the
* margin above 0.4 mA; the resistor makes the booster proportional, gain about 2,
* above 1 MHz, which damps the pair
xbstr cas_gate bst_zero VSS sky130_fd_pr__res_high_po w=0.35 l=84
xbstz bst_zero VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* a_ref, a quarter-scale copy of the fb-side fold node
* its sinks follow the folding sink and the tracking sink, so that A and FOLD_FB
* sit at the same voltage from 0.1 to 30 mA; a fixed 1 uA copy left A 60 mV
* above FOLD_FB at full load and moved the offset by 5 mV
xarefsrc VBAT VCN a_ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xarefsink1 a_ref sink_bias aref_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xarefsink2 aref_1 sink_bias aref_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xarefsink3 aref_2 sink_bias aref_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xarefsink4 aref_3 sink_bias aref_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xarefsink5 aref_4 sink_bias aref_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xarefsink6 aref_5 sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xareftrk a_ref trk_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58

* pmos cascodes, bodies on their own sources
* each sits in its own n-well. the lower threshold leaves the mirror about 0.5 V.
xcaspfb mirror VCP mirror_fb mirror_fb sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=2 ad=58 as=58 pd=400.6 ps=400.6
xcaspout B VCP mirror_out mirror_out sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=2 ad=58 as=58 pd=400.6 ps=400.6
xcastfb mirror VCP trkp_fb trkp_fb sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=3 ad=87 as=87 pd=600.6 ps=600.6
xcastout B VCP trkp_out trkp_out sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=3 ad=87 as=87 pd=600.6 ps=600.6

* mirror, 1440 um2 stacks at about 0.3 V overdrive
xmirfb1 mirror_fb mirror mirror_fb_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirfb2 mirror_fb_1 mirror mirror_fb_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirfb3 mirror_fb_2 mirror mirror_fb_3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirfb4 mirror_fb_3 mirror VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirout1 mirror_out mirror mirror_out_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirout2 mirror_out_1 mirror mirror_out_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirout3 mirror_out_2 mirror mirror_out_3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirout4 mirror_out_3 mirror VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hold-off while the bias is absent
* the second switch parks the mirror gate, which would otherwise float with vcp high.
xholdb B BIAS_OK VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdmirror mirror BIAS_OK VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
