Design review
=============

The architecture (Bouvane regulator architecture) was reviewed before any design work against the specification and the locked limits, by hand calculation from the kit's model cards. A second review later added the last two cases. Each row gives the case that failed, its severity, what was changed, and where the case is now run. The figures that these runs print are in the README and in the design notes.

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
     - row peak_startup in both ranges, with IBIAS and VREF on time and late; row startup.
   * - A load release from 30 to 0.1 mA in 1 us in the 1.8 V range needs PG to rise quickly, and the output can overshoot past 1.95 V. No row looked at the peak after a load step.
     - serious
     - A release bench was added, and its peak is held under 1.95 V.
     - row peak_release (release bench, 1.8 V range, every corner).
   * - When the battery ramps while IBIAS is absent, every amplifier and buffer current is off and only capacitances set B and PG, so the pass device can conduct with no regulation.
     - serious
     - ldo_bias gives BIAS_OK, low while no bias current flows. PMOS switches on BIAS_OK pull B and PG to VBAT until the bias arrives.
     - rows held_off and peak_startup with IBIAS 20 us late and with VREF 20 us late.

Changes made during design
--------------------------

The first cut changed the architecture in the places below. Each was found by simulation while the blocks were built. None has yet had the review that a change to the architecture needs, by reviewers with no part in it.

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
     - rows startup, peak_startup and held_off.
   * - The light-load loop cannot hold the output through a 0.1 to 30 mA step (undershoot above 1 V at every setting tried).
     - serious
     - None yet. A fast path whose gain falls with load is needed in the architecture.
     - row undershoot, open.
