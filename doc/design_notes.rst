Design notes
============

These notes keep each failure met while the regulator was built, with its cause and its fix, and the measurements behind the open rows. The figures of the sections before Layout come from the schematic, taken before the core was drawn. Figures marked *sign-off run* come from ``signoff run signoff/ldo.toml`` on the committed netlists: the first cut's of 2026-12-22 where the text says first cut, and the schematic of 2026-12-23 otherwise. Figures marked *extracted sign-off run* come from the same command after the core was drawn, with ldo_core extracted (capacitance only) and ldo_bias and ldo_divider still schematics. The section Layout compares the two. Figures marked *settings sweep* come from ``make settings`` (``tools/settings.py``) at tt. Figures marked *scratch* come from single ``signoff sim`` runs on an intermediate netlist, named in the note, and were not repeated on the final one. Figures marked *block bench* come from a block's own bench run alone, in a folder outside the project. Every section but Slew assist and the end of Run time describes the design as it stood when it was measured. Route A, which several of them name, was removed with the slew assist, and its rows and benches went with it.

Load step
---------

The first cut lost its output on a 0.1 to 30 mA step in 1 us (1479 to 1785 mV, sign-off run of the first cut), because its light-load loop crossed near 0.4 MHz while 200 pF on a 30 mA/us ramp loses 100 mV in 36 ns. Two changes were built, in this order: route B, which raises the light-load gain of the Ahuja path and lowers it as the pass current rises, and route A, a slope detector that boosts the amplifier's tail during the event. Together they bring the undershoot to 664 to 813 mV at the three corners, which is still far from the specification's 100 mV. Route A has since been replaced by the slew assist (next section), and this section keeps its records as they were measured.

Route B, Cc scheduled by the pass current
   Cc is a fixed 0.5 pF and two segments of 0.3 and 0.38 pF (ldo_core). A segment's lower plate sits on A at light load and moves to arep, a low-impedance replica of A, as the pass current rises, so the path carries 1.18 pF below 0.15 mA, 0.8 pF up to 0.3 mA and 0.5 pF above. The schedule (ldo_sched) takes I_load/500 from an unfiltered slice on PG and compares four and two copies of it against a 1 uA unit, with 0.2 uA more while the segment is on, which gives about 20 % of hysteresis. The switch points come from the margin: the larger state holds 53 degrees or more just below each point at every corner (sign-off run), while the points at 0.3 and 0.6 mA left 38.9 degrees at 0.28 mA in the largest state (settings sweep). The output cascode is regulated by a booster of 2 uA (ldo_ea). It holds A at a_ref, a quarter-scale copy of the feedback-side fold node whose sinks follow the folding and tracking sinks, so both fold nodes sit at the same voltage from 0.1 to 30 mA.

Booster rang with Cc
   The first booster was a PMOS pair with a mirror load, an integrator on the cascode gate. With Cc near 0.8 pF it rang with the pole of Cc at A near 12 MHz: A moved 4 dB more than VOUT there and the margin fell from 70 degrees at 0.4 mA to -25 at 1 mA (scratch). A series 77 kOhm and 2 pF on the booster's output makes it proportional, with a gain near 2, above 1 MHz, which damps the pair. With it the margin rose everywhere against the plain cascode with the same Cc and C_B, from 56 to 62 degrees at 0.1 mA and from 50 to 59 at 1 mA (scratch).

A_ref off the fold node
   Referred to a fixed 1 uA copy, A sat up to 60 mV away from fold_fb at full load, the sinks then carried different currents through their output conductance, and the amplifier's offset rose to 11.3 mV (scratch). The copy's sinks now follow the folding sink and the tracking sink, and the offset is back to 5.9 mV (sign-off run).

Replica of A on VCN
   The first arep was a follower with its gate on VCN, the cascodes' bias. The parked segments then coupled VOUT through its gate into both cascode gates, which cost 7 to 18 degrees from 1 to 30 mA (scratch). arep has a gate bias of its own.

Comparator resting mid-rail
   In an operating point under mismatch at 30 mA, a comparator of the schedule balanced at 1.26 V, half-opened both switches of its segment and fed 0.13 uA from arep into A. That matched the light-load tail and held the output at 0 V in some samples at tt and ff_hot, at 30 mA in both ranges (worst error 99.9 %, scratch). The two switches of each segment are now driven from inverters of high and low threshold, so a comparator resting mid-rail opens both, and every sample regulates.

C_B kept
   The plan removes C_B. With C_B at 0.5 pF and the light-load Cc near 0.57 pF, the tracking currents raced B through the 30 mA step: the sinks at A led the amplifier's return, B fell to 0.09 V, the output rose to the battery and then, with the pass device off and the light-load tail left to slew B, stayed near 0 V for 25 us. The function row read 11 % at tt and 99 % at ss_cold (scratch). With C_B at 1 pF it still read 7.7 % at ss_cold. C_B stays at 1.5 pF and Cc is raised instead. The tracking sinks see TRK through 35 kOhm rather than 27, which cut the overshoot after a 30 mA step in the 1.1 V range from 0.38 to 1.08 V to 0.27 to 0.82 V over the three corners (scratch). 55 kOhm cut it to 0.17 V at tt (settings sweep before the change), but left 29.1 dB of supply rejection at the crossing of ff devices with high passives (crossings run), and 35 kOhm is what that crossing allows. With no C_B at all, 0.25 pF of Cc gave 63 degrees at 0.1 mA but 21 to 51 degrees above 0.2 mA (scratch, booster before its damping).

Route A, the slope detector
   ldo_slew senses VOUT through 0.85 pF into a class-AB common-gate pair, and compares half-scale copies of its currents in each direction against half a bias unit, so its window is 1.00 to 1.30 V/us over the corners. When it fires and the bias, the ready latch, the lockout and the SEL blanking allow, it switches on a tail boost of about 0.8 times I_load/5000 (3.4 uA at 30 mA and tt, clipped near 7 uA) into the amplifier's tail, and each folding sink by half of it, from one gate line. Three MIM timers give a hold of about 1 us, a ramp of 0.2 to 0.5 us and a lockout of about 5.4 us, and SEL blanking lasts about 3 us after either edge. At rest the output switches are open and the boost is a few pA. The block's own bench (benches/slew.sp) drives VOUT through 1 Ohm onto 200 pF, with the amplifier's nodes held at their operating levels.

.. list-table:: Slope detector alone (block bench, IPASS at 1:1000 when measured)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - standing current at 0.1 mA
     - 6.7 uA
     - 7.7 uA
     - 5.4 uA
   * - boost at 0.5 V/us, either direction
     - 0.1 pA
     - 0.2 pA
     - 0.1 pA
   * - fires at 3 V/us, either direction
     - yes
     - yes
     - yes
   * - start of a 30 mA/us edge to half the boost
     - 46 ns
     - 43 ns
     - 54 ns
   * - hold, ramp 90 to 10 %
     - 0.9 us, 460 ns
     - 1.0 us, 410 ns
     - 0.8 us, 500 ns
   * - tail boost against the two sinks at 10 mA
     - +1.9 %
     - +1.4 %
     - +2.5 %

Under 30 fixed-seed samples at tt the detector stayed off at 0.5 V/us and fired at 3 V/us in every sample (sign-off run, rows slew_quiet and slew_fires), and its edge time ran from 44 to 48 ns (block bench).

Detector too slow
   The edge reaches the threshold after about 7 ns, the common-gate input adds about 10 ns, and the long matched mirrors and threshold devices add about 20 ns more. A version with short mirrors reached 30 ns, but a third of its mismatch samples fired at 0.5 V/us and four missed 3 V/us in one direction (block bench). The matched version was kept, and row slew_timing (28 to 55 ns against 20) is open. A faster comparator, or more standing current in the common-gate input than the 10 uA budget allows, would be needed.

Boost too strong for the loop
   At I_load/1000 the boost held on left 29 to 46 degrees at 1 and 30 mA (scratch), and at 1:3000 44.2 degrees at 1 mA (settings sweep). At 1:5000 the boosted loop holds 45.5 degrees at 1 mA (sign-off run) and 40.8 degrees at 10 mA and ff_hot, which is outside the rows' points (scratch). The stronger settings would give 567 and 666 mV of undershoot against 691 mV at tt (settings sweep).

Boost moves the output at rest
   The tail boost runs 1.5 to 2.5 % above the two sinks, so while it is on about 0.1 uA at 30 mA lands at B. Fired at rest by a charge pulse into the detector's input, the boost moves VOUT by 4.2 to 6.1 mV at 0.1 mA and 14.5 to 28.4 mV at 30 mA (sign-off run, row boost_step open).

Settings sweep
   Each line below changes one setting of the committed design. At tt it runs the step in the 1.1 V range, the release in the 1.8 V range, the loop in the 1.1 V range at 0.1, 1, 10 and 30 mA and held in the larger state just below each switch point, and the loop with the boost held on at 1 and 30 mA (settings sweep of 2026-12-23). The first line is the committed design, and its figures agree with the sign-off run at tt. ``tools/settings.py`` now holds the settings of the slew assist instead, and its table is in Slew assist.

.. list-table::
   :header-rows: 1

   * - route
     - setting
     - undershoot (mV)
     - overshoot after the dip (mV)
     - release peak (V)
     - release dip (mV)
     - late peak-to-peak (mV)
     - smallest margin (deg)
     - boost held on (deg)
   * - B
     - Cc 1.18/0.8/0.5 pF, C_B 1.5 pF, points 0.15 and 0.3 mA, booster on
     - 691
     - 417
     - 2.391
     - 1495
     - 0.01
     - 53.6 (iload=140u segs=2)
     - 45.5 (iload=1m boost=1)
   * - B
     - Cc 0.5 pF fixed
     - 1025
     - 430
     - 2.391
     - 1804
     - 0.02
     - 58.4 (iload=1m)
     - 45.4 (iload=1m boost=1)
   * - B
     - Cc 1.48/0.88/0.5 pF
     - 601
     - 415
     - 2.390
     - 1109
     - 0.01
     - 43.1 (iload=140u segs=2)
     - 45.5 (iload=1m boost=1)
   * - B
     - C_B 1.0 pF
     - 481
     - 417
     - 2.288
     - 1293
     - 0.01
     - 43.8 (iload=140u segs=2)
     - 41.5 (iload=1m boost=1)
   * - B
     - C_B 0.5 pF
     - 346
     - 419
     - 2.168
     - 947
     - 0.01
     - 26.3 (iload=140u segs=2)
     - 31.3 (iload=1m boost=1)
   * - B
     - switch points 0.075 and 0.15 mA
     - 901
     - 423
     - 2.391
     - 1506
     - 0.01
     - 58.5 (iload=1m)
     - 45.4 (iload=1m boost=1)
   * - B
     - switch points 0.3 and 0.6 mA
     - 628
     - 416
     - 2.391
     - 1487
     - 0.01
     - 38.9 (iload=280u segs=2)
     - 45.5 (iload=1m boost=1)
   * - B
     - hysteresis about 40 %
     - 678
     - 417
     - 2.391
     - 1494
     - 0.01
     - 53.7 (iload=140u segs=2)
     - 45.5 (iload=1m boost=1)
   * - B
     - output cascode 40/1 on VCN, no booster
     - 717
     - 417
     - 2.405
     - 1546
     - 0.01
     - 48.2 (iload=140u segs=2)
     - 37.3 (iload=1m boost=1)
   * - A
     - no boost (IPASS slice 1:33000)
     - 895
     - 473
     - 2.395
     - 1387
     - 0.02
     - 53.6 (iload=140u segs=2)
     - 54.4 (iload=1m boost=1)
   * - A
     - boost scale 1:3000
     - 666
     - 416
     - 2.389
     - 1516
     - 0.01
     - 53.6 (iload=140u segs=2)
     - 44.2 (iload=1m boost=1)
   * - A
     - boost scale 1:1000
     - 567
     - 415
     - 2.384
     - 1597
     - 0.01
     - 53.6 (iload=140u segs=2)
     - 33.5 (iload=1m boost=1)
   * - A
     - hold about 0.5 us
     - 757
     - 465
     - 2.391
     - 1461
     - 0.02
     - 53.6 (iload=140u segs=2)
     - 45.5 (iload=1m boost=1)
   * - A
     - hold about 2 us
     - 691
     - 415
     - 2.391
     - 1496
     - 0.01
     - 53.6 (iload=140u segs=2)
     - 45.5 (iload=1m boost=1)
   * - A
     - Cs 0.6 pF, threshold near 1.6 V/us
     - 694
     - 418
     - 2.398
     - 1482
     - 0.01
     - 53.6 (iload=140u segs=2)
     - 45.5 (iload=1m boost=1)
   * - A
     - Cs 1.2 pF, threshold near 0.8 V/us
     - 691
     - 416
     - 2.378
     - 1504
     - 0.01
     - 53.7 (iload=140u segs=2)
     - 45.5 (iload=1m boost=1)
   * - A
     - replica low-pass 1 us
     - 693
     - 393
     - 2.466
     - 1310
     - 0.01
     - 53.7 (iload=140u segs=2)
     - 45.4 (iload=1m boost=1)
   * - A
     - replica low-pass 4 us
     - 690
     - 272
     - 2.349
     - 1484
     - 0.07
     - 53.6 (iload=140u segs=2)
     - 45.5 (iload=1m boost=1)

Records toward the undershoot row
   The row stays open at 664 to 813 mV (sign-off run). The records, all at tt unless named:

   1. Route B alone, first setting: C_B 0.5 pF, Cc 0.25 pF fixed with 0.12 and 0.2 pF segments, booster on. Undershoot 819 mV at tt (scratch), but the output rails after the step and the function row fails at every corner but ff_hot.
   2. Route B with C_B kept at 1.5 pF and Cc of 1.18, 0.8 and 0.5 pF. Undershoot 895, 862 and 994 mV at the three corners with the boost off (scratch), 1025 mV with the segments removed (settings sweep).
   3. Route A added at three boost scales: 567, 666 and 691 mV at 1:1000, 1:3000 and 1:5000 (settings sweep). Only the last holds 45 degrees with the boost on, so it stands.

   Every setting that lowers the undershoot further in the sweep (a smaller C_B, larger segments, a stronger boost) costs the margin below 45 degrees somewhere. The light-load crossover is now about 0.9 MHz at 53 degrees or more against the first cut's 0.37 MHz, which is as far as the margin allows, and the estimate of the plan (a 10 MHz loop from 0.1 mA) is out of reach with this pass device and buffer. The records and this analysis are offered for out-of-reach.

Release and overshoot
   After a 30 to 0.1 mA release the pass device is shut hard (PG at the battery), B rises to about 2.3 V, and the amplifier brings it back at its light-load tail of about 0.1 uA, which takes about 20 us. The output, discharged by the 0.1 mA load at 0.5 V/us, falls below any detector threshold and reaches 0 to 0.22 V before the loop catches it (rows release_dip and peak_release open, sign-off run). The late window, 30 us after the release, still holds the end of that recovery (2.5 to 6.2 mV peak-to-peak) rather than an oscillation. A larger fixed tail (0.27 uA) left the dip unchanged and cost 9 degrees at 1 mA (scratch). A slower replica low-pass (4 us) eased the release peak to 2.349 V and the overshoot after a step from 417 to 272 mV (settings sweep), but not enough for either row. The overshoot after the dip of a load step, up to 819 mV above nominal (30 mA step, 1.8 V range, ff_hot), and the 1.8 V range's peak of 2.10 to 2.62 V (row peak_step) stay open too (sign-off run).

First cut
   The first cut's records follow unchanged. They were taken with C_B at 1.5 pF, Cc at 0.5 pF, a 7 mm pass device and no schedule or detector.

At every setting tried, the undershoot on the 0.1 to 30 mA step is above 1 V, so the output collapses. The light-load loop crosses near 0.4 MHz, and 200 pF on a 30 mA/us ramp loses 100 mV in 36 ns. To supply the first 3 mA the pass gate must fall about 120 mV within that time, while the fast path through Cc moves B by only Cc/(Cc + C_B) of the output's fall. The table comes from the first cut's settings sweep, whose settings the present ``tools/settings.py`` no longer holds. It varies Cc/C_B (C_B of 2, 1.5 and 1 pF with Cc at 0.5 pF) and the diode share of the replica on PG.

.. list-table::
   :header-rows: 1

   * - Cc/C_B
     - PG diode share
     - undershoot (mV)
     - release peak (V)
     - smallest margin (deg)
   * - 0.25
     - 1:200
     - 1763
     - 2.543
     - 54.1
   * - 0.25
     - 1:100
     - 1915
     - 2.625
     - 56.7
   * - 0.25
     - 1:50
     - 2108
     - 2.719
     - 60.0
   * - 0.33
     - 1:200
     - 1401
     - 2.393
     - 46.7
   * - 0.33 (committed)
     - 1:100
     - 1523
     - 2.455
     - 49.7
   * - 0.33
     - 1:50
     - 1672
     - 2.527
     - 53.7
   * - 0.5
     - 1:200
     - 1027
     - 2.253
     - 35.5
   * - 0.5
     - 1:100
     - 1126
     - 2.297
     - 39.0
   * - 0.5
     - 1:50
     - 1247
     - 2.350
     - 43.8

Every smallest margin is at 1 mA in the 1.1 V range. A larger Cc/C_B trades margin for undershoot, and a larger diode share trades undershoot for margin, so no setting reaches 100 mV with 45 degrees.

The transient path that Bouvane regulator architecture (Budgets, Load step) names was then built in the buffer and measured in four forms, all at tt (scratch). None is in the committed netlist.

1. A starved inverter whose gate was coupled to VOUT by 1 pF over 1 MOhm pulled PG down on a fast fall. The slow fall of an unloaded output (0.5 V/us) also tripped it, so it pumped the output up and down at light load (function bench 166 %).
2. With a 20 ns window (0.2 pF over 100 kOhm) it tripped only above about 1.5 V/us and caught the first droop, but the follower restored PG to B plus its Vsg as soon as the kick ended. Acting on B instead, with a matching lift on fast rises, gave the lowest undershoot seen, 532 mV, but the output then rose to 2.96 V.
3. Proportional paths, in which the current of a sense capacitor was mirrored five times into B beyond a fixed dead zone, made no difference alone (3266 mV against 3266 mV without them, on the netlist before the amplifier's return was restored). With 1 pF sense capacitors, the fall and rise paths rang against each other through the buffer.
4. An error-driven slew boost in the amplifier used two 1:2 dead-zone pairs on FB against the soft reference, mirrored twenty times into B. It brought the undershoot to 1135 mV but made a limit cycle at light load (function bench 109 %), as a relay around the two integrators at B and VOUT must.

The undershoot row and the release-peak row therefore stay open, with 1479 to 1785 mV and 2.43 to 2.54 V (sign-off run). The output recovers from the collapse before each settled point of the function bench, which is met at every corner (0.075 % at tt, 0.39 % at ff_hot). The light-load loop is the limit of the architecture. A fast path whose gain is high at light load and falls with load would answer it, but a switched C_B cannot be used, because its charge dump undoes the movement of B that the step needs. That change belongs in the architecture and its review.

Slew assist
-----------

Routes A and B left the undershoot at 652 to 808 mV on the extracted core, because both scale their help with the pass current, which is smallest when the step begins. The plan's fourth revision replaced route A's boost with a slew assist: a slope path and an error path into B, each silent at rest, with a release ceiling on their rising halves. What is built is the slope path's sinking half, blanked for 3 us after a SEL edge. Route A's boost, timers, lockout and IPASS slice are gone, with the boost, threshold and slew_timing benches and rows.

The slope path (ldo_slope)
   Cs of 1 pF from VOUT lands on a class-AB common gate whose gates a local amplifier (about 2 uA) drives, so the sense current does not wait for SENSE to move by n*UT. Half copies of the sense current meet a threshold of about 0.55 uA plus a fifth of the schedule's SNS current on FALL_CMP, which a clamp holds 0.17 V below its trip. The trip drives, through a NOR with the enable, a switch that steers a biased gain stage's output between A and VBAT. A small capacitor from the switch's gate back to FALL_CMP makes the trip regenerative, and a second one presets the gain stage. The current reaches B through the output cascode, so nothing of the assist sits on B. The standing current of the assist is 3.4 to 4.1 uA over the corners (slew bench on ldo_slew's schematic alone, nominal). Its rest current into A is 0.3 pA, and on 0.5 V/us ramps it gives at most 0.02 nA, over 30 mismatch samples at tt (extracted sign-off run).

Lag of the slope path
   The first cut (block bench, 30 fF on each wire, 50 fF on SENSE) reached half its bound 36 to 38 ns behind its own static transfer on the 30 mA/us parabola (slew bench, schematic). A common gate whose rest current is below the sense current lags by about n*UT over the slope, near 18 ns at 3.7 V/us and 85 C, and doubling its rest current saved 4 ns. Driving both common-gate gates from a local amplifier took the lag to 17 to 20 ns on the block bench, and 16.1, 22.6 and 19.1 ns at tt, ss_cold and ff_hot on the slew bench with the committed gain (schematic, nominal). Over 30 mismatch samples at tt it spreads from 1.9 to 25.5 ns (extracted sign-off run). The rest is the comparison node, which must rise about 0.5 V on half the excess current before the trip, and about 2 ns per extra uA was the best any change gave (block bench). The plan asks about 10 ns, and the row slope_lag (12 ns) is open.

Error path, taken out
   A transconductor on FB against the soft reference was built (two PMOS pairs of 320 um2 a side, a dead zone of 17.6 mV at tt set by 0.3 uA across a poly resistor in each degenerated pair, 1.2 to 1.4 mV of edge sigma over 90 mismatch samples, rest current into A and B below 0.14 nA; block bench). Its lag was 155 to 200 ns against the plan's 30, because a 0.6 uA budget must charge FB's 0.45 pF load and its mirror gates. In the regulator it limit-cycled at 30 mA whenever its sourcing half could reach B (0.4 to 2 V peak-to-peak; tt, schematic, scratch), and its sinking half alone, with the slope path, sent the output to 2.92 V during start-up and to 2.98 V on a range change to 1.8 V (signoff sim at tt on the schematic), where FB lags the soft reference or the new tap by far more than the dead zone for microseconds. peak_startup and peak_range were met before, so the path is not in the design.

Rising halves and the release ceiling, taken out
   The slope path's rising half (gain about 14, bound 90 uA) and the error path's sourcing half were built, with a release ceiling that steered the lifting current to VSS once the pass current fell below 0.05 mA (trip at 0.10 to 0.11 uA of SNS, 63 to 110 ns). In the regulator (tt, a start-up from uic and a 30 mA step at 60 us, scratch) every combination that let any current lift B held the loop in a limit cycle of 0.2 to 2 V at 30 mA, and every combination without one was quiet (late peak-to-peak near 1 uV). Nothing lifts B, so the ceiling is not needed, and the release is the amplifier's alone, as before.

Gain and bound of the slope path
   At a gain of 20 and a bound of 90 uA the path pulled B 0.6 V below its full-load level within 50 ns of the edge, the pass device passed tens of mA while the load had reached 2 mA, and the output went to 2.99 V (scratch, tt, schematic, the faster input). In the extracted core at tt the Ahuja path and the path together took B from 1.42 to 1.05 V and PG from 2.24 to 1.99 V within 80 ns, where the pass device carries about 15 mA and the load 2.4 mA (scratch, gain 4). The extracted core is more sensitive than the schematic: at gain 4 the schematic at tt gave 224 mV with a highest output of 1.13 V, and the extracted core 359 mV with 2.90 V. The committed path gives 0.9 to 1.6 uA per V/us of falling slope past a threshold of 0.75 to 1.33 V/us, bounded at 5.9 to 6.8 uA (slew bench, nominal, three corners), and the step's overshoot after the dip stays open (621 to 1228 mV, extracted sign-off run).

Range changes
   A change from 1.8 to 1.1 V at 30 mA slews the output down at 150 V/us, which the path cannot tell from a load step. Unblanked, it took PG down and the output to 2.83 V (tt, schematic). Route A's select blanking (a starved inverter and 1 pF, about 3 us after either edge) now holds the assist's enable low, which is a change to the plan, which dropped the blanking with route A.

Records of the undershoot
   The row stays above 100 mV with the assist built. These are the recorded attempts, each measured with the extracted core on the step bench at every corner by ``signoff sim signoff/ldo.toml step`` unless the row says otherwise:

   .. list-table::
      :header-rows: 1

      * - attempt
        - undershoot, 1.1 V, tt / ss_cold / ff_hot
        - highest output after it, 1.1 V
        - late peak-to-peak
      * - none: the slope path switched off
        - 874 mV (tt)
        - 1.57 V
        - 0.03 mV
      * - 0: the first cuts, both halves of the slope path at gain 20 and bound 90 uA, the error path and the ceiling (schematic, tt only)
        - 847 mV
        - 2.98 V
        - 2025 mV, a limit cycle
      * - 1: sinking half only, two output copies, bound about 12 uA
        - 359 / 319 / 450 mV
        - 2.90 / 2.71 / 3.11 V
        - under 0.03 mV
      * - 2: half the output copies of attempt 1, bound about 6 uA
        - 391 / 352 / 484 mV
        - 1.84 / 2.26 / 1.95 V
        - under 0.05 mV
      * - 3, committed: one output copy, with the gain stage's preset
        - 377 / 337 / 468 mV
        - 1.90 / 2.33 / 2.02 V
        - under 0.05 mV

   Attempts 1 and 2 ran on copies of the tree with the one change, and attempt 3 is the CI run of this design (extracted sign-off run). In the 1.8 V range the three give 375 / 341 / 462, 437 / 395 / 538 and 417 / 373 / 516 mV.

   What limits it: the slope path's lag (17 to 20 ns against the plan's 10) and the extracted core's sensitivity to B, where a stronger path sends the output to the battery before the load has grown. The what-ifs in the plan put a slope path of gain 10 and 20 ns lag at about 157 mV with an error path of 50 ns lag beside it, and the error path could not be built faster than 155 ns in its current budget.

Held-active margin
   Not run. Held on by a bench current on FALL_CMP, the trip would send the gain stage's standing output and the held excess to A as DC current, by estimate several times the amplifier's light-load tail of 0.1 uA, which the loop could not balance at 0.1 mA. The loop bench has no held state, and the transient rows (late peak-to-peak under 10 mV on every step, release, range and train case at every corner, extracted sign-off run) stand in for it.

Settings sweep
   Each line changes one setting of the committed design and runs, at tt on the schematic, the 0.1 to 30 mA step in the 1.1 V range, the release in the 1.8 V range and the loop in the 1.1 V range at 0.1, 1, 10 and 30 mA and held just below each switch point (``make settings`` on the netlists of c4084c2, 2026-12-24). The schematic is kinder to a strong assist than the extracted core: gain 4 reads 224 mV with 30 mV of overshoot here, and 359 mV with a highest output of 2.90 V extracted (Records of the undershoot). A Cs of 2 pF, which lowers the threshold to about 0.5 V/us, leaves a limit cycle after the step (175 mV late peak-to-peak).

   .. list-table::
      :header-rows: 1

      * - part
        - setting
        - undershoot (mV)
        - overshoot after the dip (mV)
        - release peak, 1.8 V (V)
        - release dip, 1.8 V (mV)
        - late peak-to-peak (mV)
        - smallest margin (deg)
      * - assist
        - slope gain 2 (1 copy), bound about 5 uA, Cc 1.18/0.8/0.5 pF
        - 378
        - 431
        - 2.367
        - 1165
        - 0.02
        - 51.4 (iload=140u segs=2)
      * - assist
        - slope path off
        - 879
        - 472
        - 2.367
        - 1165
        - 0.02
        - 51.4 (iload=140u segs=2)
      * - assist
        - slope gain 4 (2 copies)
        - 224
        - 30
        - 2.367
        - 1165
        - 0.01
        - 51.4 (iload=140u segs=2)
      * - assist
        - slope gain 8 (4 copies)
        - 308
        - 30
        - 2.367
        - 1165
        - 0.01
        - 51.4 (iload=140u segs=2)
      * - assist
        - slope gain 20 (10 copies)
        - 333
        - 30
        - 2.367
        - 1165
        - 0.01
        - 51.4 (iload=140u segs=2)
      * - assist
        - Cs 0.5 pF, threshold near 2 V/us
        - 695
        - 462
        - 2.368
        - 1163
        - 0.02
        - 51.4 (iload=140u segs=2)
      * - assist
        - Cs 2 pF, threshold near 0.5 V/us
        - 188
        - 1760
        - 2.367
        - 988
        - 175.17
        - 51.5 (iload=140u segs=2)
      * - assist
        - input amplifier at half its current, longer lag
        - 258
        - 1157
        - 2.368
        - 1165
        - 0.01
        - 51.4 (iload=140u segs=2)
      * - schedule
        - Cc 0.5 pF fixed
        - 542
        - 448
        - 2.368
        - 1801
        - 0.02
        - 56.7 (iload=1m)
      * - schedule
        - Cc 1.48/0.88/0.5 pF
        - 309
        - 424
        - 2.367
        - 854
        - 0.01
        - 40.7 (iload=140u segs=2)
      * - schedule
        - C_B 1.0 pF
        - 224
        - 30
        - 2.287
        - 1053
        - 0.01
        - 43.8 (iload=140u segs=2)
      * - schedule
        - switch points 0.075 and 0.15 mA
        - 547
        - 449
        - 2.368
        - 1175
        - 0.02
        - 56.7 (iload=1m)
      * - schedule
        - switch points 0.3 and 0.6 mA
        - 325
        - 426
        - 2.368
        - 1159
        - 0.01
        - 36.5 (iload=280u segs=2)
      * - schedule
        - hysteresis about 40 %
        - 377
        - 431
        - 2.367
        - 1165
        - 0.02
        - 51.4 (iload=140u segs=2)
      * - schedule
        - output cascode 40/1 on VCN, no booster
        - 317
        - 427
        - 2.382
        - 1201
        - 0.01
        - 45.9 (iload=140u segs=2)
      * - tracking
        - replica low-pass 1 us
        - 397
        - 375
        - 2.451
        - 981
        - 0.01
        - 51.4 (iload=140u segs=2)
      * - tracking
        - replica low-pass 4 us
        - 372
        - 288
        - 2.324
        - 817
        - 0.07
        - 51.4 (iload=140u segs=2)

Rest check
   The light-load accuracy runs (0.1 mA, both ranges, 30 mismatch samples at tt, as sign-off runs every mismatch row) start from the operating point, run 20 us, and pull the assist's enable low at 10 us. The output moved by 0.001 to 0.035 mV and its late peak-to-peak stayed at most 0.23 mV (extracted sign-off run). The plan asked these samples at every corner; sign-off runs mismatch rows at the typical corner only.

Headroom
--------

At ss_cold, 2.8 V and 30 mA the first cut's pass device took 1.31 V and the follower 1.14 V, which left B at 0.35 V and A at 0.30 V, with the output cascode in triode. The plan's levers were tried in its order (block bench on the first cut's amplifier, then sign-off run on the present one).

1. A wider pass device. 14 mm at 0.5 um takes 86 mV less than 7 mm there. The replica slices keep their ratios to the load, and the follower's pole at ff_hot and 0.1 mA falls from 21 to 11.5 MHz.
2. A follower for the current it carries. 800 um rather than 400 um, and the diode share on PG at 1:200 rather than 1:100, take 85 mV more. A 1600 um follower gave 37 mV more again but cost 2 to 4 dB of supply rejection (30.0 dB at ff_hot).
3. Folding sinks at lower overdrive (w=56 l=14, twice the area) with a lower VCN (l=7 on its diode). B minus A rose by 60 mV but the amplifier's gain fell to 55 dB at ss_cold and 57 dB at tt, and the offset rose to 9.9 mV (scratch), so it was not kept.
4. A native output cascode was not simulated. It would not lower the floor, which is A plus the cascode's saturation voltage of 0.07 V, and it needs a gate bias of its own.

With 1 and 2, B minus A at ss_cold is 0.209 V (1.8 V range) and 0.233 V (1.1 V range) against the 0.35 V that 0.25 V above the floor needs, so row headroom is open. The amplifier's gain there is 60.8 and 61.4 dB (row ea_gain, met), and the supply rejection is 33 dB or more at every corner (row psr, met).

Loop
----

Replica latch with PG low
   The first operating point of the whole regulator sat with VOUT at VBAT and PG near 1.3 V. Once the pass device leaves saturation, its replica slices stop copying I_load/N and carry milliamps. The tracking sinks then crush the folding nodes, which holds B and PG low. Each tracking slice now feeds its port through a PMOS limiter on VBP of about twice its full-load share.

Loop break missed the tracking loops
   With Tian's probe in the wire from the pass drains to VOUT, the return ratio at 30 mA climbed to +270 degrees of phase while its magnitude fell, which is a right-half-plane pole in T (scratch, first amplifier netlist). The loop from PG through the replica, the amplifier's bias and B back to PG never crosses that wire, so a break there cannot give a valid margin once the replica tracks the load. Every loop of the regulator passes through PG, so the top level now has an estimated wire from the buffer (PGB) to the pass gates (PG), and the loop bench breaks that wire.

Cascode pole at node A
   With the amplifier's output cascode at 100/2 um, the margin at 1 mA was 29 to 36 degrees (scratch). Its gate capacitance at A, beside Cc, put the pole of Cc through the cascode near 7 MHz. The cascodes are now 40/1 um. A 100/0.5 um cascode held the margin too, but it cost 2 dB of supply rejection at tt and gained nothing in the load step once the slew boost below was removed.

Cc/C_B in the first cut
   With C_B at 1 pF the worst margin was 42.6 degrees at ff_hot and 10 mA (scratch). At 1.5 pF (Cc/C_B = 0.33) the smallest margin is 49.7 degrees at tt, 51.2 at ss_cold and 49.8 at ff_hot, all at 1 mA in the 1.1 V range (sign-off run).

Tracking race through a load step
   The amplifier's return of 0.85 of TRK goes through one more mirror node than the TRK sinks, so through a load step the sinks at A led the return into B by several microamps, against the amplifier's own 1 uA. That pulled B down, which raised the replica current again. Feeding the return from two separate replica slices removed the lag but then led the sinks, and their mismatch, about 1 uA of 25 uA at B over a gm1 of 60 uS, failed the accuracy row at 30 mA (9 of 120 samples, worst 5.2 %). The fix has two parts. The tracking slices now see PG through a 2 us low-pass (1 MOhm and 2 pF to VBAT), so that their currents follow the load as a bias. And the TRK sinks see TRK through 27 kOhm and their own 14 pF of gate, so that the single matched return mirror leads them. With that, the function row is met at every corner. A 100 kOhm resistor there cost 4 dB of supply rejection at 50 kHz, because the sinks and the return then differ in phase on the ripple that TRK carries.

Start-up
--------

Output followed the battery to 3 V
   BIAS_OK rose when the battery passed about 1 V, long before the amplifier had headroom. B collapsed, the pass device turned fully on, and B then took about 40 us to slew back. The deeper cause was the amplifier's sink bias line, which charges about 24 pF of stacked sink and diode gates from 0.44 uA. Until it is up, both folding nodes float and the loop wakes far from balance. The fix has three parts. The sink bias branch was tripled. A soft start was added: VREF reaches the input pair through 250 kOhm and 20 pF. And a ready latch now holds B at VBAT and the soft-start node at VSS until a copy of the amplifier's mirror carries a third of its current. The start-up peak is now 1.141 to 1.856 V and the settling time 61 to 79 us at the three corners (sign-off run).

Ready signal that followed the mirror
   The first version of that hold followed the mirror detector directly. A 30 mA load step starves the mirror for a moment, so the hold pinned B at VBAT and left the loop dead under load (scratch, function bench at 0 V through both 30 mA points). The ready signal is now a latch, set once by the mirror detector and re-armed only when BIAS_OK falls. A 0.2 pF capacitor from VBAT makes it power up not ready.

Bias detector pull-up
   The first bias detector used a 10 MOhm res_xhigh_po pull-up, which ngspice models poorly here. It is now 3.3 MOhm of res_high_po against a two-unit sink. BIAS_OK stays below 1 mV from a 0.4 V battery upward while IBIAS is absent, and the bias block draws 7.1 uA with IBIAS present.

Start-up time
   After the ready latch releases B at about 28 us, B slews from the battery to its operating level at the light-load tail of 0.1 uA across C_B and the 1.18 pF of Cc, which takes about 35 us at ss_cold. The start-up row reads 92.6 us there against its 100 us (sign-off run), up from 79 us in the first cut, whose Cc was 0.5 pF.

Testbench
---------

- ``gnd`` is node 0 in ngspice, so the sensed ground pin is ``vssdut``.
- At VBAT = 0 the operating point of the start-up transient came out with VOUT near -9 V. The start-up and function benches now start from rest (``uic``), as a power-up from a dead battery does.
- An ideal 100 uA sink drags VOUT negative before the regulator is up, which a digital core never does. In the benches that start from rest, the load current is scaled by tanh(VOUT/50 mV), which is exact at any regulated level.
- In the load bench the DC sweep lost convergence above a few milliamps. It now takes two operating points.
- An operating point of the whole regulator has several valid solutions. The ready latch held not ready gives one with the pass device off, and under ngspice's HSPICE-compatible mode, which signoff sets, gmin stepping failed at some loads and mismatch samples. The benches that take an operating point include ``guess.spice``: 100 kOhm on the latch's set node, which stands for the latch having powered up, and node sets near regulation and at the schedule's state for the load. The sign-off configurations skip gmin stepping and let ngspice fall back on 300 us of start-up transient (``optran``) where source stepping fails (see Run time). signoff notes where that fallback was used.
- Every bench now draws its load through tanh(VOUT/50 mV), so that no operating point search finds VOUT tens of volts below ground.
- With the limiter's bias line added to ldo_bias, the mismatch draws moved, and in one sample of the offset bench source stepping settled the ready latch not ready, which read 1432 mV of offset. The bench now holds the powered-up state with 100 kOhm on the latch's set node, as ``guess.spice`` does, and that sample reads 9.7 mV.
- A ``.nodeset`` in the shared fixture acted as an initial condition under ``uic`` in that mode and started VOUT at 1.4 V in the start-up bench (scratch). Node sets are kept out of the fixture.
- The loop bench holds the schedule's state with a current source of its own on each comparator node (10 kOhm against the chosen level), and holds the slope boost on by pulling its hold and switch timers to VBAT through 100 kOhm. With the parameter left at its free value the sources carry no current.
- The function bench first built its settled error with ngspice's ``compose`` from expressions such as ``$&v1/1.1``. These were not evaluated, so the bench printed 0.215 % at tt while the sample 35 us after the 30 mA step read -2.5 mV. The error is now computed by ``tools/sampled.py`` from the waveform, with tests that include a collapsed output. Every function figure before that change was wrong, including the passes that drove the choices above, which were checked again on the printed samples.

Run time
--------

Before this section's changes the whole of ``.ci/run`` took 59 to 65 minutes on 8 cores, and 81 on a loaded machine, against an aim of 30. Two causes held most of it, and both lay in the benches and the sign-off settings rather than in the circuit.

- A ``tran`` without TMAX never steps further than TSTEP, so every transient stepped at 1 to 20 ns through the quiet microseconds. Every transient deck now gives its TMAX (table below).
- Every operating point on the extracted core failed Newton's first pass, then failed dynamic and true gmin stepping (15 to 18 s together), and then either finished by source stepping (3 to 4 s) or fell back on the start-up transient (about 22 s). A loop run takes three operating points and cost 50 to 190 s. Node sets do not mend the first pass. On the dc and loop benches at 0.1 mA it converged only with PG, B, A and FOLD_FB set within a few millivolts of the answer, and a guess fitted to the operating points of the lock's three corners (23 mV off at worst) still missed at 36 of 60 loop points. Both configurations now skip gmin stepping (``optran 1 0 1``), and the loop bench prints its own operating point only when run with ``--at diagnose=1``.

Rows whose runs were the same circuit under another parameter set are split, so that every run serves every row that reads it. step_overshoot and late_step now take the 0.1 to 30 mA step of the undershoot and peak_step rows, and step_overshoot_small and late_step_small the steps to 1 and 10 mA. peak_startup takes the start-up row's on-time runs and peak_startup_late the late ones, and peak_range and late_range take the range row's 1 mA run and its 30 mA companion, with peak_range_down and late_range_down for the change back. Each corner now runs 6 step runs instead of 8, 6 start-up runs instead of 8 and 4 range runs instead of 5. The divider fault is caught by function_typical, one function run at tt, instead of by the accuracy row's 120 operating points.

.. list-table:: Transient settings of each bench
   :header-rows: 1

   * - bench
     - before
     - now
   * - step, release
     - ``tran 1n 40u``
     - ``tran 1n 40u 0 20n``
   * - range
     - ``tran 10n 140u``
     - ``tran 10n 140u 0 50n``
   * - startup
     - ``tran 10n 170u uic``
     - ``tran 10n 170u 0 50n uic``
   * - function
     - ``tran 20n 450u uic``
     - ``tran 20n 450u 0 50n uic``
   * - quiescent
     - ``tran 10n 60u``
     - ``tran 10n 60u 0 50n``
   * - boost
     - ``tran 2n 20u``
     - ``tran 2n 20u 0 10n``
   * - slew, threshold
     - ``tran 1n 125u 0 5n``, ``tran 2n 26u 0 5n``
     - unchanged

The table below compares every figure that each bench printed at tt, extracted core, between ``signoff sim signoff/ldo.toml BENCH --corner tt --samples 0`` on 4205867 and on this tree (both of 2026-12-23). The comparison was made by a script over the printed figures of both logs, and the largest move of each bench is given. Every move over 1 % comes from the failure below.

.. list-table:: Figures at tt before and after (extracted core)
   :header-rows: 1

   * - bench
     - figures
     - largest move
     - where
   * - boost
     - 16
     - 0.30 %
     - late_pp_mv at 30 mA, 0.912 to 0.909 mV
   * - dc
     - 1
     - 0.00 %
     - error_pct, 0.0220 %
   * - function
     - 4
     - 0.00 %
     - error_pct, 0.0751 %
   * - headroom
     - 8
     - 0.03 %
     - ea_gain_db at 30 mA, 66.24 to 66.26 dB
   * - load
     - 1
     - 384 %
     - load_reg_mv, 0.196 to 0.949 mV (unsettled start, below)
   * - loop
     - 198
     - 2.7 % (1.3 % on the margin)
     - 0.1 mA in the 1.8 V range, margin 73.36 to 72.43 degrees, dc gain 109.4 to 106.4 dB (unsettled start); elsewhere 0.1 % at most
   * - offset
     - 1
     - 0.24 %
     - offset_mv, 0.1350 to 0.1353 mV
   * - psr, quiescent, slew, threshold
     - 4, 4, 58, 5
     - 0.00 %
     -
   * - range
     - 12
     - 0.19 %
     - settle_us at 30 mA, 1.572 to 1.575 us
   * - release
     - 22
     - 0.72 %
     - dip_v in the 1.1 V range, 9.98 to 9.91 mV (dip_mv 1090.0 to 1090.1)
   * - startup
     - 24
     - 0.10 %
     - off_v with IBIAS late, 1.673 to 1.672 mV
   * - step, 1.1 V range
     - 39
     - 0.34 %
     - ring_pct at 10 mA, 68.93 to 68.69 %
   * - step, 1.8 V range
     - 39
     - 34 %
     - overshoot_mv at 30 mA, 695.8 to 461.7 mV; peak_v 2.496 to 2.262 V; undershoot_mv 918.1 to 904.7 mV (unsettled start)

Unsettled start
   The start-up transient that stands in for a failed operating point ran 150 us, and it had not settled. At 0.1 mA in the 1.8 V range, where source stepping fails, it left VOUT 1.2 mV short of the operating point. The load bench read 0.196 mV of load regulation from it where the settled start gives 0.949 mV (tt, extracted), the 1.8 V range's steps started from it and read 696 mV of overshoot after the 30 mA step where the settled start gives 462 mV, and the loop bench read 73.36 degrees where the settled point gives 72.43. The first trial of the faster settings moved from the 150 us transient to source stepping at that loop point and so showed the move first. On the schematic the load bench read 3.995 mV after 150 us and 0.952 mV after 300 us and after 600 us of transient, so the fallback now runs 300 us. The figures of earlier sign-off runs that came through the fallback in the 1.8 V range at light load are wrong by as much as these; only the ones that moved by more than 1 % at tt are listed here.

Probe names in the two views
   ``benches/guess.spice`` and the loop and boost benches named the extracted core's flat nets (xdut.xcore.xea_waking). In the schematic the same net is xdut.xcore.xea.waking, so every bench that included the guess failed under ``--schematic``. The nets that benches probe (the ready latch's set node, the soft reference, the schedule's comparators, and the slope detector's sense and timer nodes) are now ports of their blocks and nets of ldo_core, named as Magic's flat extraction named them, so one name serves both views. The layout script orders its tracks and trunks by net name, so it sorts such a net with its block's own nets, and the drawn core is the same polygon for polygon as that of 4205867 (compared with gdstk). ``signoff sim signoff/ldo.toml BENCH --corner tt --schematic`` now runs every bench, the model bench included (2026-12-23).

Fits by scipy
   ``tools/fit_model.py`` fits with ``scipy.optimize.least_squares`` in place of its own Levenberg-Marquardt loop, in parameters divided by their scale and within bounds where the old residuals returned a penalty. The trust-region reflective method stalled on the boost reference's fit (0.268 in log rms where the old fit reached 0.012), because its ratio and gate shift trade against each other once the shift is bounded, so the fit uses the dogleg method with box bounds. The pass device's law has a second valley at strong mobility reduction, which the old loop reached from the starts given and the new one reaches only from a third start of theta (30). No tool of the project bounds a simulation by wall-clock seconds any more, so a run that hangs is ended by signoff's own time-out.

.. list-table:: The model's fit before (own Levenberg-Marquardt, 4205867) and after (scipy), ``signoff sim signoff/ldo.toml model`` of 2026-12-23, extracted core
   :header-rows: 1

   * - corner
     - pass fit, log rms
     - replica fits, log rms
     - other fits
     - model undershoot
     - transistor undershoot
     - agreement
   * - tt
     - 0.01749, unchanged
     - 0.02887, unchanged
     - unchanged
     - 698.74 to 702.01 mV
     - 683.06 to 684.32 mV
     - 2.30 to 2.59 %
   * - ss_cold
     - 0.01892 to 0.01736
     - 0.02705 to 0.02653
     - unchanged
     - 690.75 to 696.13 mV
     - 652.09 to 652.34 mV
     - 5.93 to 6.71 %
   * - ff_hot
     - 0.01530, unchanged
     - 0.00835, unchanged
     - unchanged
     - 791.60 to 795.62 mV
     - 805.76 to 807.86 mV
     - 1.76 to 1.51 %

At tt and ff_hot every fitted parameter is the same to the six digits that the card prints, and the undershoots moved by the step bench's TMAX alone (0.2 to 0.5 %). At ss_cold the pass fit now lands in the better valley (theta 36.6 against 2.37, threshold 1.210 V against 1.112 V), the boost reference's ratio moves from 6712 to 6733 and the tail and tracking ratios by 1.9 and 2.5 %. The model's undershoot there rises by 0.78 %, and the agreement figure, a difference of two undershoots, moves from 5.93 to 6.71 %.

.. list-table:: Wall time of ``.ci/run`` on a clean clone of 13f68d9, 8 cores, empty HOME, 2026-12-23
   :header-rows: 1

   * - part
     - wall time
   * - set-up, tables, layout, matching check and unit tests
     - 40 s
   * - ``signoff run signoff/ldo_core.toml``
     - 67 s
   * - ``signoff run signoff/ldo.toml``
     - 19 min 56 s
   * - whole
     - 21 min 44 s

The models configuration spent 130 CPU-minutes on 392 runs. The accuracy row's 120 mismatch operating points took the most (46 CPU-minutes, up to 96 s each), because source stepping fails on many samples and each then pays the 300 us transient. Then come the loop bench (19 CPU-minutes over 66 runs), the start-up bench (15), step (11), range (11) and function (7.5, the longest single runs at 134 to 158 s). The model bench took 78 to 149 s a corner, against about 6 minutes before.

With the slew assist (CI run of c4084c2, 2026-12-24, 8 cores) the whole of ``.ci/run`` took 12 minutes 3 seconds. ``signoff run signoff/ldo_core.toml`` took about 1.5 minutes (SIGNOFF PASS), and ``signoff run signoff/ldo.toml`` about 10.5 minutes: 523 s for the rows and 103 s for the two circuit faults. Against the run of 13f68d9 the boost, threshold and slew-timing benches are gone, the step bench has 12 runs a corner against 6, the light-load accuracy runs each add a 20 us transient, and the slew bench runs the assist alone under 30 samples. Sign-off noted that operating points of the loop, step, dc, psr, range, quiescent, release, offset and headroom benches converged only by the transient fallback at some points; how many was not counted.

Supply rejection
----------------

In the first cut the error entered at the amplifier's input. A node-by-node AC run at tt showed 1 mV/V of ripple on the soft-start node, coupled from the tail through the input device's gate, and FB sitting 11 mV/V from the reference from the amplifier's own supply asymmetry. The soft start moved from 1 MOhm and 5 pF to 250 kOhm and 20 pF, which gained 0.5 dB. Part of the remainder is TRK ripple, which the sinks' slower gate now carries with a phase lag. With the wider pass device and follower, the amplifier has its gain at ss_cold and the rejection is 32.6 dB worst (ss_cold, 1.8 V range) against 21.7 dB in the first cut (sign-off run). The resistor on the tracking sinks' gate trades rejection against the overshoot after a step: at 55 kOhm the crossing of ff devices with high passives read 29.1 dB, at 35 kOhm 30.8 dB (scratch), and 100 kOhm misses the row at ff_hot itself (29.7 dB, scratch).

Bias ripple at 85 C
   The row psr_hot runs the supply rejection bench at 85 C and both battery ends with each lock corner's devices and passives, because the lock's corners put 85 C with fast devices only. On 0c390eb it read 28.90 dB with slow devices, high passives, 2.8 V and the 1.8 V range (29.24 and 29.55 dB at 3.0 and 3.3 V, 29.89 dB with typical devices at 2.8 V), and psr at ff_hot 30.58 dB (``signoff sim`` of the psr bench, extracted core). The 1 pF across the bench's bias source puts about 16 % of the unit per volt of battery ripple on every copy of IBIAS at 50 kHz. Node-by-node AC runs of that case (scratch), each holding one consumer's gate on a copy of its line with no ripple, found the tracking limiter the largest path (13.5 mV/V of 35.9 mV/V at the output, 3.9 dB). At full load it sets TRK, and TRK's ripple reaches B because the return from VBAT takes TRK directly while the tracking sinks see it through their slow gate. The sink bias source came next (6.4 mV/V), and B's wiring to ground in the drawn core about 1.3 dB. The limiter's gate now takes VBPL, one unit on a PMOS diode of its own followed by 3.3 MOhm and 5 pF to VBAT, and psr_hot reads 31.84 dB worst and psr 33.16 dB (sign-off run of 400e55f). VBPL settles with a time constant of about 20 us and is still 8 mV short of its level 100 us after power-up. Through the function bench's 30 mA step at 110 us the output now swings down to 0.25 V against 0.35 V before (tt, extracted core), while the step bench, which starts from an operating point, reads the same undershoot as before (376.8 / 337.2 / 467.9 mV).

   Four other forms were tried first, on the start-up row at ss_cold in the 1.8 V range, which holds 98.9 us against its 100 us. VBP low-passed for every copy (3.3 MOhm and 10 or 20 pF to VBAT, bypassed while BIAS_OK was low) gave 32.48 dB, but BIAS_OK rises while the battery still ramps, the hold was left near VBAT and the output never came up. VBN low-passed (3.3 MOhm and 10 pF) with its tap bypassed until the detector saw the bias gave 31.85 dB and 106.0 us of start-up, and with a native bypass on a delayed detector 92.6 to 93.1 us on the schematic against 89.6 us, because the larger hold is charged from the 2 uA of the reference and the bypass barely conducts while the battery is near 1 V. The limiter's low-pass fed from VBP itself gave 31.81 dB and 102.4 us, because charging its hold took 0.35 uA from the VBP diode and slowed every copy. In the layout, a VBAT strip under B's trunk and C_B with B on its top plate moved B's wiring to ground by 3.5 and 8 fF and the rejection by 0.02 and 0.1 dB, so neither was kept.

Block benches
-------------

Each block was first benched alone at tt with plain ngspice decks that are kept outside the project, except the slope detector's, which is benches/slew.sp. The figures below are from those runs, on the blocks as they were handed over, before the changes above.

- ldo_divider: tap ratio error 2e-5 % in both ranges, 7.49 uA at 1.8 V, 0.07 % sigma of the ratio over 30 samples, FB settled to 0.1 % within 120 ns of a SEL edge. The path from VOUT to FB has a pole near 10 MHz, which lies in the gm1 path and is inside every loop run since.
- ldo_bias: 1.0 uA unit currents on VBP and VBN, BIAS_OK high 0.5 us after IBIAS arrives and low from a 1 V battery while it is absent.
- ldo_ea: 77.6 dB of gain at the fixed currents and 68.7 dB at full tracking, offset sigma 2.3 to 2.8 mV over 30 samples at the three corners. The gain falls below 60 dB for B under about 0.6 V (44 dB at 0.5 V, fixed currents). At ss_cold and 30 mA, B sits in that region, which is part of why supply rejection misses there. The output cascode reaches 0.41 mS at full tracking, short of the 0.5 to 1 mS aimed at. That item is not a row, and the margin is met without it.
- ldo_slew (benches/slew.sp, with IPASS at 1:1000 then): see the table under Load step.
- Output stage at ss_cold, 2.8 V, 30 mA, on the first cut's amplifier: with a 14 mm pass device, an 800 um follower and the diode share at 1:200, B rose from 0.351 to 0.522 V in the 1.8 V range and the amplifier's gain from 34.2 to 61.1 dB, and the supply rejection from 21.7 to 32.4 dB. The smallest margin moved from 49.7 to 50.2 degrees.

Corners
-------

Every locked row and every row of the project's own was run at tt, ss_cold and ff_hot, with 30 fixed-seed mismatch samples at tt for accuracy, ea_offset and the detector's thresholds (sign-off run of 2026-12-23, figures in the README's results table). The locked rows that the first cut met are still met. Three rows now hold little margin: the start-up time (92.6 us at ss_cold in the 1.8 V range against 100 us), the supply rejection (32.6 dB at ss_cold in the 1.8 V range against 30 dB, 30.8 dB at the crossing of ff devices with high passives) and the margin with the boost held on (45.5 degrees at tt, 1 mA, 1.1 V range). The undershoot and the project's rows for the release, the overshoot after the dip, the headroom, the boost's own step and the detector's timing are open, and signoff/pending lists each with its figure.

Mismatch reaches the regulated output through the amplifier (5.9 mV worst of 60 samples, alone), the divider and the schedule's segments. The segments carry no DC current, and their switches open before they close, so the schedule adds no offset of its own: the accuracy row reads 0.99 % worst over 120 samples, against 0.93 % in the first cut. The detector's threshold under mismatch is held by rows slew_quiet and slew_fires.

Layout
------

The core (ldo_ea, ldo_buf, ldo_sched, ldo_slew and the compensation capacitors of ldo_core) is drawn by ``layout/ldo_core.py`` with gdstk (``make layout``). The script reads each device's size and nets from the schematic, so the drawing follows the circuit, and holds the floorplan itself: the rows, their order, the splits for matching and the finger widths. ``signoff run signoff/ldo_core.toml`` holds it to Magic's and the kit's DRC, to LVS by Magic and netgen, and to the row phase_margin_core. ``doc/layout.png`` (``make layout-plot``) shows it.

Floorplan
   Rows from the bottom: the tracking sinks with their diode, the folding sinks, the sinks' bias diodes, the a_ref sinks with the remaining tracking NMOS, the rest of the amplifier's NMOS; then the mirror, the tracking PMOS, the input pair with the four cascodes, the buffer and the rest of the amplifier's PMOS; then the schedule and the slope detector, NMOS and PMOS rows each, packed in netlist order; then the resistors with the small MIMs, and the large MIMs. Each device terminal is a first-metal strip that rises into the channel above its row. There each net takes one second-metal track, the lowest one free over its span. A net of two neighbouring device rows climbs on a third-metal riser over the upper row, at the median of its pins. Any other net that appears in more than one channel, or is a port, climbs on a third-metal trunk in a bay at the right, where the ports are labelled. Every row ends at the bay, so that its tracks to the trunks are no longer than the row allows, and B's trunk runs between those of VBAT and VBP, which move with the battery as B must. Fingers are at most 20 um wide (25 um for the tracking sinks and 12.5 um for the input pair, so that their parts are equal). The drawn core is 384.7 by 606.9 um (area 0.233 mm2, figure ldo_core.area_um2 of the run), most of it channels and the bay: the floorplan favours a plain wiring rule over density.

Matching
   The input pair is split into four parts of 50 um a side, laid a b b a a b b a with a two-finger dummy on TAIL at each end, all in the pair's own n-well on TAIL. The folding sinks' two stacks are interleaved level by level (fb1 out1 out2 fb2 ...), as are the mirror's. The tracking sinks are four parts of 50 um each for the two outputs, interleaved with the diode's parts, and the tracking PMOS read fb out diode out fb. ``make check-layout`` (``tools/centroid.py``, part of ``make test``) reads where the script placed each part and holds the centres of each matched pair within 0.5 um: all five pairs read 0.000 um. The planted layout fault drops the pair's cross-coupling (a b a b), which LVS cannot see, and this check catches it (sign-off run of signoff/ldo_core.toml).

Where the drawing departs from the plan
   - The MIMs sit in rows of their own above the devices, not over the core. Their bottom plates are third metal and carry A, seg1, seg2 and B, and over the device rows they would lie over the second-metal tracks of other nets.
   - Each MIM is one plate of its schematic size rather than an array of unit cells, so that LVS pairs it with its schematic device one to one. The segments' ratio to Cc is not a matching figure of the design: the switch points come from the margin, not from a ratio.
   - The slope detector sits in its own rows above the schedule rather than beside the amplifier's tail, so TAIL, fold_fb and A reach it on trunks.

Wells and taps
   One n-well covers each run of PMOS on one body net (VBAT, TAIL, the four cascodes' sources, PG for the follower, and two in the detector), with 2.6 um between wells on different nets. Every diffusion island is at most 22 um long with a tap on each side, so that no diffusion lies more than 15 um from a tap.

DRC and LVS failures met on the way
   1. Contacts at 0.06 um from a diffusion's end left the local interconnect and the tap short of their overlaps (licon.7, li.5, about 1,000 errors on the schedule drawn alone). The contacts now stay 0.1 um inside (0.12 in a tap).
   2. The via stack that brings a MIM's top plate down sat 0.9 um from the MIM, against 1.34 um to unrelated third metal (capm.11). It now sits 1.5 um above the plate.
   3. Trunks of a port used in one channel alone were shorter than third metal's least area (met3.6). Every trunk is now at least 1 um long.
   4. The first drawing of the whole core had 152 points of diffusion more than 15 um from a tap (LU.2, LU.3) in devices of many fingers. The fingers now sit in islands of at most 22 um with taps between them.
   5. LVS refused the schematic because of the estimated wire loads (ideal capacitors) in the drawn blocks. They are removed; the extracted capacitance replaces them.

   After these, DRC is clean in Magic and in the kit's KLayout deck, and LVS matches uniquely (sign-off runs of signoff/ldo_core.toml, 2026-12-23).

The drawn core in the loop
   The first drawing left every track of a trunk net running from its leftmost pin to the bay, and each row started at the left edge, so short rows had long tracks. Extracted, the core carried 13.2 pF of wiring: 501 fF on A (20 fF in the schematic's estimate, 50 fF of it to B), 498 fF on B (111 fF to ground), 255 fF on PG and 94 to 143 fF on each comparison and input line of the slope detector. The first extracted sign-off run (ldo.toml, 2026-12-23, on ``3466a66``) missed five rows that the schematic meets:

   - Supply rejection read 29.15 dB at ff_hot and 29.84 dB at ss_cold in the 1.8 V range (32.6 dB worst on the schematic). B must move 1.07 times the battery ripple at 50 kHz, so every femtofarad from B to a quiet node needs the amplifier's current, while one to VBAT needs only the 0.07 left over. Node-by-node AC runs of the extracted ff_hot deck (scratch) showed it: with B's wiring removed except to VBAT the rejection rose by 2.4 dB, with 111 fF moved from ground to VBAT by 1.3 dB, and with 0.5 pF taken off C_B by only 0.4 dB.
   - Start-up took 105.7 us at ss_cold in the 1.8 V range, and with the bias 20 us late the output was still rising at the end of the 120 us run, so the peak and held-off rows gave no value there. After the ready latch lets go, B slews from VBAT to the pass device's threshold on the 0.1 uA fixed tail, and the wiring added to C_B lengthened that by about 10 us.
   - The boost bench's 50 ns kick of 3 uA into the detector's input no longer fired it (switch line at 9 uV). The detector's comparison nodes carry a fraction of a microamp, and their wiring is several times their devices' own capacitance.
   - The margin with the boost held on fell to 40.82 degrees at ff_hot, 1 mA, 1.1 V range.
   - The late peak-to-peak after a release read 13.8 mV at ss_cold in the 1.8 V range.

   Fixes, in order. Every row now ends at the bay, B's trunk runs between VBAT and VBP, and nets of two neighbouring device rows take a riser over the upper row instead of a trunk. The wiring fell to 10.1 pF (A 295 fF, B 352 fF with 76 fF to ground), the rejection rose to 30.2 dB and the boost margin to 45.07 degrees at ff_hot, but start-up stayed at 101.5 us (scratch, C_B still 1.5 pF). C_B then came down against B's wiring: at 1.2 pF start-up took 96.1 us but the loop's margin fell to 45.99 degrees at ss_cold and 30 mA and the boost margin to 43.27; 1.35 pF stands, with 99.05 us and 49.38 degrees (sign-off run). The boost margin at ff_hot, 44.33 degrees there, is listed in signoff/pending with these three records. The risers cut the detector's lines by only 3 to 5 %, because most of their length lies within the detector's own 310 um row of NMOS. The boost bench's kick is now 200 ns long, which the drawn detector takes. The start-up bench runs for 170 us, so that the cases with a late bias settle inside the run.

Schematic against extracted core
   The schematic column is the sign-off run of 2026-12-23 on ``7b8d649``, before the core was drawn. The extracted column is ``signoff run signoff/ldo.toml`` on the drawn core as committed, with ldo_core extracted (capacitance only) and ldo_bias and ldo_divider as schematics. The rows ea_offset, slew_quiet, slew_fires and slew_timing run block schematics alone in both, and the DC rows (accuracy, load_regulation, headroom, ea_gain) cannot move with capacitance, apart from the mismatch draws of devices that the drawing splits into parts.

   .. list-table::
      :header-rows: 1

      * - row
        - schematic
        - extracted core
        - cause of the move
      * - phase_margin
        - 58.5 to 75.0 deg
        - 49.38 to 74.0 deg
        - C_B 1.35 pF rather than 1.5, B's wiring to ground
      * - phase_margin_core
        - (not run)
        - 49.38 to 74.0 deg
        - the row of signoff/ldo_core.toml
      * - undershoot
        - 664 to 813 mV
        - 652 to 806 mV
        - less capacitance at B to slew
      * - psr
        - 32.6 to 37.9 dB
        - 30.34 to 35.73 dB
        - B's wiring to quiet nodes
      * - startup
        - 67.3 to 92.6 us
        - 73.6 to 99.05 us
        - B slews further on the fixed tail
      * - phase_margin_schedule_low
        - 53.2 to 70.3 deg
        - 48.68 to 67.81 deg
        - as phase_margin
      * - phase_margin_schedule_high
        - 56.3 to 73.6 deg
        - 52.11 to 72.4 deg
        - as phase_margin
      * - phase_margin_boost
        - 45.5 to 72.1 deg
        - 44.33 to 71.62 deg
        - as phase_margin
      * - peak_release
        - 2.34 to 2.51 V
        - 2.38 to 2.57 V
        - not traced
      * - release_dip
        - 1098 to 1582 mV
        - 1090 to 1460 mV
        - not traced
      * - late_release
        - 2.5 to 6.2 mV
        - 1.67 to 7.80 mV
        - not traced
      * - step_overshoot
        - 38 to 819 mV
        - 40 to 870 mV
        - not traced
      * - peak_step
        - 2.10 to 2.62 V
        - 2.11 to 2.66 V
        - not traced
      * - boost_step
        - 4.2 to 28.4 mV, 50 ns kick
        - 21.0 to 55.3 mV, 200 ns kick
        - the longer kick the drawn detector needs
      * - late_boost
        - 0.07 to 4.9 mV
        - 0.76 to 9.79 mV
        - the longer kick
      * - ground_current
        - 55.7 to 59.6 uA
        - 55.9 to 59.7 uA
        - none expected
      * - accuracy
        - 0.99 %
        - 1.05 %
        - other mismatch draws on split devices
      * - function
        - 0.074 to 0.081 %
        - 0.075 to 0.259 %
        - not traced

   Not run on the extracted core: the settings sweep and the crossings, whose tables below and in Load step are the schematic's, and the detector's own timing, which the slew fixture takes on ldo_slew's schematic alone.

Behavioural model
-----------------

With the slew assist the model's route A boost was replaced by the slope path: a sense capacitor into a common-gate input with a 2 ns lag, a threshold on the sense current that rises with the pass current, a bounded gain, a first-order lag and a charge drawn from A as the path trips. ``tools/fit_model.py`` fits them from the assist alone on the bias block: the currents at the ends of falling and rising ramps of 1.2 to 6 V/us at two SNS levels give the gain and threshold, the 30 mA/us parabola gives the bound (at its steepest point), the lag (against the static law at half the bound) and the trip's charge (what the transistors drew beyond the lagged law). The model's undershoot is 98 to 160 % above the transistors' on the extracted core (extracted sign-off run), so model_agreement is open. The transistor path's transfer on slow ramps is irregular, because its trip is regenerative and fires or not near the threshold, and the charge it draws as it trips is most of its help; a lagged static law cannot follow either. An earlier fit with the bound taken as the parabola's highest current (the trip's pulse, 56 uA) and no charge gave 112 to 144 % at tt (scratch). Forcing the fitted gain to 20, as a relay would have it, gave 11 % at tt but 53 % at ss_cold and 56 % at ff_hot (scratch), so it was not kept.

``model/ldo.va`` describes the regulator by its equations. The input pair's tail is split by a tanh and clamped by the folding sinks, the output cascode is an exponential-to-square law whose booster is an integrator, and node A has its capacitance and a loss that grows with the cascode current. Cc and its two segments are parked on a replica of A by a smooth function of the pass current, C_B holds B's parasitics, the follower is given by its gain, offset and output conductance, and the pass device is a smooth exponential-to-square law with channel-length modulation and mobility reduction. Each replica slice is the pass device's law at a gate shift of its own, over a ratio and under the soft limit of its VBP limiter, and the tail and tracking slices see PG through the 2 us low-pass. The slope detector is a sense capacitor into the input lag of its common-gate stage, and a hold capacitor that a smooth threshold fills and a resistor empties, so the boost needs no timer. The divider takes either tap by a smooth function of SEL. The model leaves out the ready latch, the hold-off while BIAS_OK is low, the detector's lockout and blanking and the schedule's hysteresis, so it describes a regulator that has powered up.

The model bench of ``signoff/ldo.toml`` runs ``tools/fit_model.py`` at each corner. It simulates, on the kit's devices at that corner, the pass device and the top level's replica slices with their limiters, the follower with its bias, the amplifier alone at six tail and boost settings, the division of a current injected at A from 3 kHz to 1 GHz at five loads, the capacitance at B, and ldo_slew's trip and boost. The leaf blocks are their schematics, and the drawn core adds the capacitance of its wiring, read from the extracted netlist that sign-off hands the bench: wires from B, A and PG to nets that hold still go to C_B, A's capacitance and the gate wiring, the wire from B to PG to the follower's gate-source capacitance, the wire from A to VOUT to Cc, and the wire from VOUT to the sense node to the sense capacitor. The fitted card then runs the step bench's 0.1 to 30 mA step in the 1.1 V range, and the transistors, with the extracted core, run the same bench in the same folder. The model is built by ``make model`` with OpenVAF and reaches ngspice through ``[spice] osdi``.

.. list-table:: Model against transistors on the 0.1 to 30 mA step, 1.1 V range (``signoff sim signoff/ldo.toml model`` of 2026-12-23 on 68387f8, extracted core)
   :header-rows: 1

   * - corner
     - model
     - transistors
     - error
   * - tt
     - 698.74 mV
     - 683.06 mV
     - 2.30 %
   * - ss_cold
     - 690.75 mV
     - 652.09 mV
     - 5.93 %
   * - ff_hot
     - 791.60 mV
     - 805.76 mV
     - 1.76 %

The model bench took about 6 minutes a corner on one core, of which the transistors' load step on the extracted core was about 4, before the step bench gave its TMAX; it now takes 78 to 149 s (Run time). The undershoot is set mostly by the Ahuja path: in the first fit at tt, 20 % more C_B took the model's undershoot from 660 to 794 mV, and with the boost removed it reached 1032 mV. The model does not ring after the boost ends, where the transistors ring by about 180 mV, and it gives about 2 mV of overshoot against their 417 mV at tt, so it is not a model of the overshoot or the settling.

Replicas off their width ratios
   The replica slices are 2.33 to 28 um wide against 100 um fingers of the pass device, so they fall in other bins of the kit's models, whose thresholds differ. At tt the tail slice gives one part in about 12000 of the pass current with its gate 38 mV stronger, and its limiter caps it at 3.0 uA (2.2 uA at 29 mA), where the drawn ratio of 6000 would give 5 uA. The tracking slice gives one part in 2020 and is capped at 15.6 uA, about 10 uA at 29 mA against the 30 uA of a 1:1000 copy. The boost reference is one part in 6430 with a 64 mV shift, so it runs from 1/1830 of the pass current at 0.25 mA to 1/4700 at 115 mA. The first model took the drawn ratios. It now fits each slice from the block simulation of the top level's devices (``replicas`` in the fit folder), which is also how the second circuit fault reaches it.

Trip sweep under the regulator's settings
   Run by sign-off, ldo_slew's dc trip sweep ran past the fit's 600 s limit at every corner, where the same deck took 25 s alone. Sign-off's init file sets the hsa behaviour and a 150 us transient for an operating point that fails, which the regulator's power-up needs, and every hard point of the detector's sweep paid for both. An ``optran`` line in the deck's control section did not undo the init file's. The block decks now run in a folder of their own whose init file sets one thread and nothing else, and the regulator's load steps keep sign-off's settings. The fit has since lost its wall-clock limit altogether (Run time). The sweep takes 20 nA steps from -3 to 3 uA, which interpolation resolves to well under the 50 nA width of the model's trip.

Pass device fit at ss_cold
   The first fit at ss_cold gave a negative channel-length modulation and no mobility reduction, 0.213 in log rms against 0.018 at tt, and OpenVAF's bounds stopped the card in ngspice. The fit started from thresholds of 0.8 and 1 V, and the slow devices in the cold settle only from 1.2 V. It now starts from three thresholds and two mobility factors, keeps the modulation at zero or more, and fails when the law misses its curves by more than 0.1 in log rms. At ss_cold it now fits to 0.019.

Second circuit fault
   ``tests/faults/tail_replica_widened.patch`` draws the tail replica 23.3 um wide for 2.33, a slipped decimal point. The phase_margin row catches it: in a first trial run of the loop bench (``signoff sim`` on a copy with the replica 23.3 um wide and its junction areas scaled to match, 2026-12-23) the margin at 10 mA in the 1.1 V range fell to 37.9 degrees at tt, 41.8 at ss_cold and 36.5 at ff_hot, against 61.9, 59.5 and 65.1 on the clean design. The model sees the slip through the replica fit: at tt the tail slice's fitted ratio falls from 11970 to 1770 and its limit rises from 3.0 to 5.8 uA. The model's undershoot moves from 698.7 to 1099.5 mV, and the transistors' from 683.1 to 1060.5 mV, so the model still agrees within 3.7 % (model bench on the patched copy at tt, 2026-12-23).

Records on the model
   ``make records`` fits a card at each corner through the model bench and runs ``tools/model_records.py`` on them. Every figure below comes from the model, run on the cards of the model bench of 2026-12-23 on 68387f8. The undershoot against step size and edge time is in the first two tables. The fastest edges of the 1.1 V range take the output below 0.1 V, where the testbench's load lets go of its current, so those figures are lower bounds. In the 1.8 V range at 0.1 us the model's dip passes 1.4 V.

   The supply-rejection records fail as a record of the design. At 50 kHz and 30 mA the model reads 43.9 to 50.0 dB over the corners, where the transistors read 30.3 to 35.7 dB on the psr bench. The fit matches the model to the transistors on the load step alone, and the supply's paths into the amplifier's mirrors, the bias and the follower's pull-up are not fitted, so the model's rejection is 10 to 14 dB high. The third table is kept as the model's, and the datasheet's curve of rejection against frequency comes from the transistors.

.. records tables begin

Written by ``tools/model_records.py --table`` (``make records``) from the model bench's cards of 2026-12-23 on 68387f8.

.. table:: Undershoot in mV from the model against step size, 1 us edge (ldo_tt.mod, ldo_ss_cold.mod, ldo_ff_hot.mod)

   =====  ============  ===  =======  ======
   range  step          tt   ss_cold  ff_hot
   =====  ============  ===  =======  ======
   1.1 V  0.1 to 1 mA   244  234      296
   1.1 V  0.1 to 3 mA   319  314      373
   1.1 V  0.1 to 10 mA  496  490      569
   1.1 V  0.1 to 30 mA  699  691      792
   1.8 V  0.1 to 1 mA   278  268      329
   1.8 V  0.1 to 3 mA   341  338      394
   1.8 V  0.1 to 10 mA  516  512      586
   1.8 V  0.1 to 30 mA  719  716      807
   =====  ============  ===  =======  ======

.. table:: Undershoot in mV from the model against edge time, 0.1 to 30 mA (ldo_tt.mod, ldo_ss_cold.mod, ldo_ff_hot.mod)

   =====  ======  ======  =======  ======
   range  edge    tt      ss_cold  ff_hot
   =====  ======  ======  =======  ======
   1.1 V  0.1 us  1071 *  1071 *   1078 *
   1.1 V  0.3 us  978     981      1039 *
   1.1 V  1 us    699     691      792
   1.1 V  3 us    497     491      571
   1.1 V  10 us   323     318      378
   1.8 V  0.1 us  1448    1452     1561
   1.8 V  0.3 us  1027    1032     1135
   1.8 V  1 us    719     716      807
   1.8 V  3 us    517     513      587
   1.8 V  10 us   345     342      398
   =====  ======  ======  =======  ======

The figures marked * took VOUT below 0.1 V, where the testbench's load lets go of its current, so they are lower bounds.

.. table:: Supply rejection in dB from the model, VBAT ripple through the bench's 0.1 Ohm (ldo_tt.mod, ldo_ss_cold.mod, ldo_ff_hot.mod)

   =======  =====  ======  =====  =======  =====  ======
   corner   range  load    1 kHz  100 kHz  1 MHz  10 MHz
   =======  =====  ======  =====  =======  =====  ======
   tt       1.1 V  0.1 mA  60.7   23.9     12.8   20.6
   tt       1.1 V  1 mA    67.0   27.0     6.2    7.0
   tt       1.1 V  10 mA   78.9   39.7     18.5   -1.5
   tt       1.1 V  30 mA   83.4   44.7     25.4   1.9
   tt       1.8 V  0.1 mA  56.4   22.6     12.9   20.5
   tt       1.8 V  1 mA    62.5   22.9     6.6    7.2
   tt       1.8 V  10 mA   74.4   35.2     15.8   0.0
   tt       1.8 V  30 mA   79.0   40.3     21.9   3.2
   ss_cold  1.1 V  0.1 mA  61.7   24.4     13.9   21.0
   ss_cold  1.1 V  1 mA    67.8   27.9     6.7    7.4
   ss_cold  1.1 V  10 mA   79.4   40.7     19.4   -0.6
   ss_cold  1.1 V  30 mA   83.9   45.6     26.6   1.6
   ss_cold  1.8 V  0.1 mA  57.4   23.0     14.1   20.9
   ss_cold  1.8 V  1 mA    63.3   23.7     7.1    7.7
   ss_cold  1.8 V  10 mA   74.8   36.2     16.7   1.0
   ss_cold  1.8 V  30 mA   79.4   41.1     23.1   2.9
   ff_hot   1.1 V  0.1 mA  58.3   22.6     11.3   20.5
   ff_hot   1.1 V  1 mA    64.6   24.7     5.0    7.1
   ff_hot   1.1 V  10 mA   77.4   38.0     16.2   -2.2
   ff_hot   1.1 V  30 mA   82.1   43.0     23.0   0.4
   ff_hot   1.8 V  0.1 mA  54.1   21.7     11.4   20.4
   ff_hot   1.8 V  1 mA    60.1   20.8     5.4    7.3
   ff_hot   1.8 V  10 mA   72.9   33.5     14.0   -1.1
   ff_hot   1.8 V  30 mA   77.8   38.7     19.6   1.8
   =======  =====  ======  =====  =======  =====  ======

.. records tables end

Crossings
---------

The crossings add five corners inside the specification's ranges to the lock's three: slow and cold at 3.3 V, slow and hot at 2.8 V, fast and hot at 2.8 V, fast devices with high resistors and capacitors, and slow devices with low ones. Each block's shortest bench ran there once, outside CI, with its rows' mismatch samples, and the table below is signoff's own verdict on each row. The locked rows that the three corners meet are met at the crossings too. The supply rejection was the first to fall: with 55 kOhm on the tracking sinks' gate it read 29.1 dB with fast devices against high passives, so the resistor went back to 35 kOhm. With slow or typical devices at 85 C it later fell below 30 dB on the extracted core, which the row psr_hot now holds in CI at the lock's devices and passives (Supply rejection, Bias ripple at 85 C). After that fix the psr bench at the five crossings reads 31.84 dB worst (slow and hot, 1.8 V range) and 32.41 dB with fast devices against high passives (``signoff sim`` of the psr bench on 400e55f, extracted core). The table below was not rerun after it. The margin with the boost held on falls to 40.2 degrees at 1 mA in the 1.1 V range with slow devices against low passives, which no lock corner shows. It is listed in signoff/pending rather than mended, because a weaker boost gives back undershoot that the main row needs. The undershoot reaches 578 to 905 mV there, and the overshoot rows are open as at the lock's corners.

.. crossings table begins

Written by ``tools/crossings.py`` (``make crossings``) on 2026-12-23 from ``signoff sim build/crossings.toml BENCH --corner ss_cold_high,ss_hot_low,ff_hot_low,ff_passives_high,ss_passives_low``, on the schematic.
Each line is signoff's own verdict on a row over the crossings that its bench ran.

.. list-table::
   :header-rows: 1

   * - bench
     - stands for
     - row
     - verdict
     - worst case
   * - offset
     - ldo_ea (with ldo_bias)
     - ea_offset
     - met
     - 6.22854 mV (at most 15) at ss_hot_low load=1 sample 11; 300 values from 0.0057404 to 6.2285
   * - headroom
     - ldo_ea and ldo_buf at full load
     - headroom
     - met
     - 0.424356 V (at least 0.35) at ss_hot_low iload=30m sel=1; 10 values from 0.42436 to 0.7477
   * - headroom
     - ldo_ea and ldo_buf at full load
     - ea_gain
     - met
     - 61.661 dB (at least 60) at ss_hot_low iload=30m sel=1; 10 values from 61.661 to 72.853
   * - dc
     - ldo_divider and the whole loop, under mismatch
     - accuracy
     - met
     - 1.0772 % (at most 3) at ss_hot_low iload=30m sel=0 sample 11; 600 values from 2.3956e-05 to 1.0772
   * - loop
     - ldo_buf, ldo_sched and the loop
     - phase_margin
     - met
     - 56.07 deg (at least 45) at ss_passives_low iload=1m sel=0; 40 values from 56.07 to 75.79
   * - loop
     - ldo_buf, ldo_sched and the loop
     - phase_margin_schedule_low
     - met
     - 51.64 deg (at least 45) at ss_passives_low iload=140u segs=2 sel=0; 20 values from 51.64 to 71.64
   * - loop
     - ldo_buf, ldo_sched and the loop
     - phase_margin_schedule_high
     - met
     - 54.11 deg (at least 45) at ss_passives_low iload=280u segs=1 sel=0; 20 values from 54.11 to 75.31
   * - loop
     - ldo_buf, ldo_sched and the loop
     - phase_margin_boost
     - missed
     - 40.16 deg (at least 45) at ss_passives_low boost=1 iload=1m sel=0; 30 values from 40.16 to 74.41, 1 outside
   * - threshold
     - ldo_slew
     - slew_quiet
     - met
     - 5.85749e-08 V (at most 0.5) at ss_hot_low ipass=20n sample 13; 300 values from 1.8565e-08 to 5.8575e-08
   * - threshold
     - ldo_slew
     - slew_fires
     - met
     - 2.80556 V (at least 1.5) at ff_passives_high ipass=6u sample 16; 300 values from 2.8056 to 3.3119
   * - startup
     - ldo_bias and the start-up chain
     - startup
     - met
     - 91.09 us (at most 100) at ss_hot_low iload=100u sel=1; 10 values from 71.123 to 91.09
   * - startup
     - ldo_bias and the start-up chain
     - peak_startup
     - met
     - 1.826 V (at most 1.95) at ss_passives_low iload=100u late=0 sel=1; 30 values from 1.1069 to 1.826
   * - startup
     - ldo_bias and the start-up chain
     - held_off
     - met
     - 0.00235982 V (at most 0.2) at ss_cold_high iload=100u late=2 sel=0; 20 values from 0.0015147 to 0.0023598
   * - step
     - the whole regulator on a load step
     - undershoot
     - missed
     - 904.585 mV (at most 100) at ss_hot_low sel=0; 5 values from 577.56 to 904.59, 5 outside
   * - step
     - the whole regulator on a load step
     - undershoot_stretch
     - missed
     - 904.585 mV (at most 50) at ss_hot_low sel=0; 5 values from 577.56 to 904.59, 5 outside
   * - step
     - the whole regulator on a load step
     - step_overshoot
     - missed
     - 752.689 mV (at most 100) at ff_hot_low iend=30m sel=0; 30 values from 33.299 to 752.69, 23 outside
   * - step
     - the whole regulator on a load step
     - peak_step
     - missed
     - 2.52248 V (at most 1.95) at ss_passives_low sel=1; 5 values from 2.124 to 2.5225, 5 outside
   * - step
     - the whole regulator on a load step
     - late_step
     - met
     - 0.0913612 mV (at most 10) at ff_passives_high iend=10m sel=1; 30 values from 0.00048178 to 0.091361
   * - psr
     - the whole regulator, supply rejection
     - psr
     - met
     - 30.4662 dB (at least 30) at ss_hot_low iload=30m sel=1; 10 values from 30.466 to 39.201
   * - psr
     - the whole regulator, supply rejection
     - psr_stretch
     - missed
     - 30.4662 dB (at least 40) at ss_hot_low iload=30m sel=1; 10 values from 30.466 to 39.201, 10 outside

.. crossings table ends
