Design review
=============

The architecture (Bouvane regulator architecture) was reviewed before any design work against the specification and the locked limits, by hand calculation from the kit's model cards. A review of the first cut added the last two cases of the first table. Two later rounds reviewed the revised load-step plan and are in their own tables below. Each row gives the case that failed, its severity, what was changed, and where the case is now run. The figures that these runs print are in the README and in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The path from VOUT through Cc, node A, node B, the buffer and the pass device is a loop of its own. With 100 fF at B and Cc = 1 pF it crosses unity near 1.4 GHz at 30 mA, with the pass-gate and cascode poles inside it, which gives a right-half-plane pair from about 0.3 mA upward.
     - serious
     - The compensation is budgeted as a nested loop whose crossover follows the pass device's transconductance. A 1:N replica of the pass device feeds load-tracking current to the buffer (a diode share on PG), the amplifier's tail and its folding sinks. A MIM capacitor from B to VBAT sets Cc/C_B near 0.5. The tail no longer switches with SEL.
     - loop bench at 0.1, 1, 10 and 30 mA in both ranges at every corner (row phase_margin); ringing figure of the step bench; table of settings in the design notes.
   * - The pole table and the loop bench disagreed: at light load the bench crosses near the minor loop's own crossover, and at full load a wrapped phase near -235 degrees would read as 55 degrees of margin.
     - serious
     - The loop bench breaks the wire from the pass drains to VOUT with Tian's probe, so every feedback path crosses the break. The phase is unwrapped from the lowest frequency, every unity crossing is found and the smallest margin is printed. No figure is printed for a loop that never crosses or lacks negative feedback at DC.
     - tests of the margin measurement (tests/test_loopmargin.py): a two-pole network with a known margin in Python and in ngspice, a crossing past -180 degrees, three crossings with the worst first and last, positive feedback, no crossing, and damaged input files.
   * - In the 1.1 V range the folding sinks, held at a high gm/ID by the floor of B, count four to five times gm1 when referred to the input, and the random offset reaches 5 to 6% at three sigma.
     - serious
     - Every offset term is referred by its gm ratio to gm1. The sinks and the mirror run at low gm/ID with large area, the input pair is at least 40 um² a side, and the divider units are at least 0.69 um wide.
     - row accuracy (30 mismatch samples at each corner, both ranges, 0.1 and 30 mA); row ea_offset on the amplifier alone under 30 samples.
   * - C_B cannot stay at 100 fF. At ff_hot and 0.1 mA the buffer's own gate adds 0.18 to 0.24 pF that is not bootstrapped near crossover, and the split pole falls to 6 to 9 MHz.
     - serious
     - C_B is a deliberate 1 pF MIM capacitor plus the buffer's gate, and the light-load crossover is budgeted at 85 C, where the pass device's transconductance is lowest.
     - row phase_margin at ff_hot and 0.1 mA.
   * - A 40 uA buffer cannot hold the pass-gate pole of a 9 to 15 pF gate at 0.1 mA and ff_hot, and more current would break the ground current limit.
     - minor
     - The narrower pass device (7 mm at 0.5 um) and the nested-loop budget need only a few MHz at light load. The full-load part of the buffer's current comes from the replica, which the ground current limit does not count.
     - rows phase_margin and ground_current.
   * - At ff_hot the pass device conducts from a battery near 1 V, before the amplifier has headroom, so VOUT follows the battery at first.
     - minor
     - The architecture no longer claims that the pass device stays off until 2.1 V. The peak of VOUT is held under 1.95 V, the limit of the core's 1.8 V devices.
     - rows peak_startup (IBIAS and VREF on time) and peak_startup_late in both ranges; row startup.
   * - A load release from 30 to 0.1 mA in 1 us in the 1.8 V range needs PG to rise quickly, and the output can overshoot past 1.95 V. No row looked at the peak after a load step.
     - serious
     - A release bench was added, and its peak is held under 1.95 V.
     - row peak_release (release bench, 1.8 V range, every corner).
   * - When the battery ramps while IBIAS is absent, every amplifier and buffer current is off and only capacitances set B and PG, so the pass device can conduct with no regulation.
     - serious
     - ldo_bias gives BIAS_OK, low while no bias current flows. PMOS switches on BIAS_OK pull B and PG to VBAT until the bias arrives.
     - rows held_off and peak_startup_late with IBIAS 20 us late and with VREF 20 us late.

Second and third rounds
-----------------------

The first cut measured the load step at 1.48 to 1.79 V, the release peak at 2.43 to 2.54 V and the supply rejection at ss_cold at 21.7 dB. The revised plan was read twice more by hand calculation, the second time with a behavioural model of the step and what-ifs on the first cut's transistors. The plan changed as stated below, and these are the cases as the design now answers them. Route A (the slope detector's boost of the amplifier) was removed in the fourth round, with its rows phase_margin_boost, boost_step, late_boost, slew_quiet, slew_fires and slew_timing; the rows below that name them record what covered the case while route A was built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A path that injects only the current of a slope detector above its threshold throws away 1 to 2 pC over a 1 us edge, and goes idle once the loop slows the fall of VOUT.
     - serious
     - Nothing is injected into B or PG. The slope detector (ldo_slew) raises the amplifier's tail and both folding branches for about 1 us instead, so that the amplifier, steered by the error, moves B through the whole edge.
     - rows undershoot, step_overshoot (to 30 mA) and step_overshoot_small (to 1 and 10 mA); rows slew_quiet and slew_fires.
   * - Above its threshold a slope-triggered injection is a linear path of gain 4 to 8 whose two halves set each other off, and its charge follows the slope rather than what the pass device needs.
     - serious
     - Ruled out. Route A boosts the amplifier; route B schedules Cc linearly with the pass current.
     - rows late_step, late_step_small, late_release, late_range, late_range_down and late_boost (late peak-to-peak under 10 mV); row step_overshoot; range bench at 30 mA in both directions.
   * - The detector's response was counted from the wrong instant. From the start of a 30 mA/us edge the threshold alone takes 6.7 to 13.3 ns, and its lag comes on top.
     - serious
     - The timing is counted from the start of the edge, with a window of 1.0 to 1.3 V/us. The detector built reaches half its boost 28 to 55 ns after the edge, so the row is open.
     - row slew_timing (slew bench), open and listed.
   * - Cc/C_B of 0.5 and a light-load tail of 1 to 5 uA both cost the light-load and 1 mA margin.
     - serious
     - Cc rises at light load only through its schedule, and the tail rises only during a boost. The loop is held at 45 degrees with the boost forced on.
     - rows phase_margin, phase_margin_schedule_low, phase_margin_schedule_high and phase_margin_boost.
   * - After a release the pass device is shut hard and VOUT falls at the unloaded rate below any threshold, so it dips below nominal.
     - serious
     - Measured, and not answered: the dip reaches nearly the whole output (1.10 to 1.58 V below nominal) because B slews back at the light-load tail current. The release bench prints the minimum after the peak.
     - row release_dip, open and listed.
   * - Extra DC current in the output cascode branch, as the what-ifs used, swamps the 0.13 uA light-load tail and puts sinks and mirror near 47 times gm1.
     - serious
     - The output cascode is regulated by a booster of 2 uA that drives its gate and carries no current through B. Its reference a_ref is a quarter-scale copy of the feedback-side fold node, so that A and fold_fb sit at the same voltage at every load.
     - rows accuracy and ea_offset at every corner.
   * - The schedule's switch points leave 0.15 to 1 mA below 45 degrees, where the loop bench did not look.
     - serious
     - The switch points (0.15 and 0.3 mA, with about 20 % hysteresis) were set from the margin, and the loop bench holds the schedule in either state just below each point.
     - rows phase_margin_schedule_low (0.14 mA) and phase_margin_schedule_high (0.28 mA), both ranges, every corner.
   * - With the boost on, the light-load loop loses its margin and its ringing can re-fire the detector.
     - serious
     - The boost scales with the unfiltered pass current (a 1:5000 slice), a lockout of about 5 us follows each hold, and the boost ends on a ramp.
     - row phase_margin_boost at 0.1, 1 and 30 mA; rows late_boost, late_step and late_step_small.
   * - Range changes under route B slew inside the detector's window, and no bench ran a 30 mA step in the 1.8 V range.
     - serious
     - The detector is blanked for about 3 us after either SEL edge. The range bench runs both directions at 1 and 30 mA, and the step bench runs the 1.8 V range.
     - rows peak_range, peak_range_down, late_range, late_range_down and peak_step.
   * - The boost's own switching moves VOUT by Q/Cc when the tail and the sinks do not move together.
     - serious
     - Each sink rises by half the tail's boost from one gate line, and the boost ends on a ramp. The tail still runs 1.5 to 2.5 % above the two sinks, which at 30 mA moves VOUT by 14.5 to 28.4 mV, so the row is open.
     - row boost_step (boost bench at 0.1 and 30 mA), open and listed.

Fourth round: the slew assist
-----------------------------

Routes A and B together left the undershoot at 652 to 806 mV on the extracted core. Both scale their help with the pass current, which is smallest at the start of the step, and what-ifs with ideal elements at B showed that a dead-zoned slope path and error path into B reach the limit when they are fast. One reviewer read that plan with the netlists and design notes, by hand calculation. These are its cases and how the design answers them. The assist as built keeps the slope path's sinking half only; the design notes (Slew assist) give the measurements that took the rest out.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A slope path whose gain stage sits cut off at rest must first charge its mirror gates from a sense excess that grows at about 0.15 uA/ns. On a 30 mA/us edge at ff_hot that costs 16 to 26 ns past the threshold, where the undershoot lands at 150 to 260 mV.
     - serious
     - The gain stage stays biased (about 13 nA in its diode) and its standing output is steered between A and VBAT by a switch that a small comparison node trips. The input is a common gate whose gates a local amplifier drives, so the sense current does not wait for SENSE to move by n*UT. The lag measured 17 to 20 ns, against about 10 asked, so the row is open.
     - row slope_lag (slew bench, every corner, 30 samples, estimated line loads), open and listed; rows slope_quiet and assist_rest.
   * - A dead zone of 10 mV at FB is about four sigma of the amplifier's offset alone. A fast error pair adds its own, and a sample resting near the edge puts tens of uS beside gm1 of about 1 uS, so the light-load loop cycles.
     - serious
     - An error path with a dead zone of 17 mV (a bias current across a poly resistor in a degenerated pair) was built and met its offset budget, but its lag was 155 to 200 ns. With it the output overshot to 2.9 V at start-up and on a range change, and with its sourcing half the loop cycled at 30 mA. It is not in the design.
     - rows rest_moved and late_rest (the whole regulator at 0.1 mA, both ranges, 30 samples at every corner) for the slope path.
   * - NMOS drains and wire on B toward quiet nodes cost 0.5 to 1.2 dB of supply rejection, where the extracted core held 0.3 dB above the limit.
     - serious
     - The slope path sinks at A and reaches B through the output cascode. Nothing of the assist connects to B.
     - row psr on the extracted core with the assist drawn.
   * - The rising half, whose gain grows as the pass current falls, parks PG at the battery after a release, and the output dips. A step that arrives in that dip needs PG to fall about 0.76 V more before the pass device conducts.
     - serious
     - Rising halves (the slope path's and the error path's) with a release ceiling were built. Any of them with a sinking half held the loop in a limit cycle of 0.2 to 2 V at 30 mA, so no current lifts B and the ceiling is not needed. The release is the amplifier's alone, as before.
     - rows peak_release, release_dip and late_release (open and listed for the first two); row second_edge (a train of steps every 2 us) with late_step_train and peak_step_train.
   * - While the slope path is active it adds about 20 pF to Cc, and the minor loop crosses near 17 MHz at 0.1 mA and 70 to 90 MHz from 1 mA up, near its own lag and the follower's pole. Only the dead zone ends a ring, and no bench looked at the active state.
     - serious
     - The path's gain is about 1 to 1.6 on the sense current beyond its threshold, measured on 2 and 4 V/us ramps, and its current is bounded near 6 uA, because at gain 20 and 90 uA it pulled B 0.6 V below its full-load level within 50 ns and sent the output to the battery. Its threshold rises with the pass current. The held-active margin was not measured (see the design notes). The transient rows gate.
     - rows late_step, late_step_small, late_step_fast and peak_step_fast (100 ns edges), late_range and late_range_down (30 mA range changes), late_release.
   * - Found in design: a range change from 1.8 to 1.1 V at 30 mA slews the output down at 150 V/us, which the slope path takes for a load step. It pulled PG down and sent the output to 2.83 V at tt.
     - serious
     - The slope path is blanked for about 3 us after either SEL edge, with route A's blanking circuit.
     - rows peak_range_down and late_range_down at 1 and 30 mA.

Changes made during design
--------------------------

The first cut changed the architecture in the first four places below, and the revised plan now takes them in. The last rows are changes made while the load step was built. Each was found by simulation. These last rows have not had the review that a change to the architecture needs, by reviewers with no part in it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Change
     - Covered by
   * - The replica's tracking loop (PG, replica, the amplifier's bias, B, PG) never crosses the wire from the pass drains to VOUT. With the break there, the return ratio at 30 mA had a right-half-plane pole and no valid margin.
     - serious
     - Tian's probe sits in the estimated wire from the buffer to the pass gates, which every loop crosses.
     - row phase_margin; tests of the margin measurement.
   * - Once the pass device drops out, its replica slices leave their 1:N ratio, and the tracking sinks hold B and PG low. This is a second, latched operating point.
     - serious
     - Each tracking slice feeds its port through a PMOS limiter on VBP.
     - rows function and accuracy (operating points and power-up).
   * - Through a load step the tracking currents, many times the amplifier's own at B, race each other and pull B the wrong way.
     - serious
     - The tracking slices see PG through a 2 us low-pass, and the amplifier's tracking sinks see TRK through 27 kOhm, so that its matched return leads them.
     - rows undershoot and function.
   * - After power-up the amplifier's large matched devices take some 20 us to bias. Released earlier, the loop wakes far from balance and VOUT follows the battery.
     - serious
     - Soft start on the reference (250 kOhm, 20 pF) and a ready latch that holds B at VBAT until the amplifier's mirror carries a third of its current.
     - rows startup, peak_startup, peak_startup_late and held_off.
   * - The plan removes C_B and leaves B with its parasitic capacitance. Measured with C_B at 0.5 pF and below, the tracking currents race B through a 30 mA step, the output goes to the battery and then stays collapsed for 20 to 30 us, and the function row fails (11 % at tt, 99 % at ss_cold). With no C_B, 0.25 pF of Cc left 21 to 51 degrees above 0.2 mA (measured before the booster was damped).
     - serious
     - C_B stays at 1.5 pF, and route B raises Cc instead (1.18, 0.8 and 0.5 pF), which keeps the light-load Ahuja gain near 0.8.
     - rows function and phase_margin at every corner; settings table in the design notes.
   * - The booster of the regulated cascode, built as an integrator, rings with Cc near 12 MHz (Q about 3), and the margin collapses above 0.4 mA.
     - serious
     - The booster's output load is 77 kOhm in series with 2 pF, so that it is proportional (gain about 2) above 1 MHz.
     - row phase_margin; settings table (booster off).
   * - A comparator of the schedule resting mid-rail half-opens both switches of a segment and shorts A to its replica. An operating point found such a balance at 30 mA, with the output at 0 V.
     - serious
     - Each segment's two switches are driven from inverters of high and low threshold, so that a mid-rail comparator opens both.
     - row accuracy at every corner (operating points under mismatch).
   * - The plan asks for about 1 uA of boost in all at 1 mA. At a tenth of the pass current's 1:1000 share the loop with the boost held on keeps only 29 to 46 degrees at 1 and 30 mA.
     - serious
     - The tail boost is about 0.8 times I_load/5000, so about 0.16 uA at 1 mA and 3.4 uA at 30 mA (tt), which holds 45.5 degrees at 1 mA. The undershoot rises from 567 to 691 mV at tt against 1:1000.
     - row phase_margin_boost; settings table (boost scale).
   * - The replica of A for the parked segments, with its gate on VCN, couples VOUT into both cascode gates and costs 7 to 18 degrees from 1 to 30 mA.
     - minor
     - The replica has a gate bias of its own.
     - row phase_margin.
   * - At 85 C with slow devices, ripple through the bias source's 1 pF reached TRK by the limiter's gate, and supply rejection fell to 28.9 dB.
     - serious
     - The limiter has its own bias line, low-passed to VBAT.
     - rows psr, psr_hot.
