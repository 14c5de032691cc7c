Design notes
============

These notes keep each failure met while the first cut was built, with its cause and its fix, and the measurements behind the open rows. Every figure here comes from the schematic (no block is drawn yet). Figures marked *sign-off run* come from ``signoff run signoff/ldo.toml`` of 2026-12-22 on the committed netlists. Figures marked *settings sweep* come from ``make settings`` (``tools/settings.py``) at tt on the same day. Figures marked *scratch* come from single ``signoff sim`` runs at tt on an intermediate netlist, named in the note, and were not repeated on the final one.

Loop
----

Replica latch with PG low
   The first operating point of the whole regulator sat with VOUT at VBAT and PG near 1.3 V. Once the pass device leaves saturation, its replica slices stop copying I_load/N and carry milliamps. The tracking sinks then crush the folding nodes, which holds B and PG low. Each tracking slice now feeds its port through a PMOS limiter on VBP of about twice its full-load share.

Loop break missed the tracking loops
   With Tian's probe in the wire from the pass drains to VOUT, the return ratio at 30 mA climbed to +270 degrees of phase while its magnitude fell, which is a right-half-plane pole in T (scratch, first amplifier netlist). The loop from PG through the replica, the amplifier's bias and B back to PG never crosses that wire, so a break there cannot give a valid margin once the replica tracks the load. Every loop of the regulator passes through PG, so the top level now has an estimated wire from the buffer (PGB) to the pass gates (PG), and the loop bench breaks that wire.

Cascode pole at node A
   With the amplifier's output cascode at 100/2 um, the margin at 1 mA was 29 to 36 degrees (scratch). Its gate capacitance at A, beside Cc, put the pole of Cc through the cascode near 7 MHz. The cascodes are now 40/1 um. A 100/0.5 um cascode held the margin too, but it cost 2 dB of supply rejection at tt and gained nothing in the load step once the slew boost below was removed.

Cc/C_B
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

Testbench
---------

- ``gnd`` is node 0 in ngspice, so the sensed ground pin is ``vssdut``.
- At VBAT = 0 the operating point of the start-up transient came out with VOUT near -9 V. The start-up and function benches now start from rest (``uic``), as a power-up from a dead battery does.
- An ideal 100 uA sink drags VOUT negative before the regulator is up, which a digital core never does. In the benches that start from rest, the load current is scaled by tanh(VOUT/50 mV), which is exact at any regulated level.
- In the load bench the DC sweep lost convergence above a few milliamps. It now takes two operating points.
- The function bench first built its settled error with ngspice's ``compose`` from expressions such as ``$&v1/1.1``. These were not evaluated, so the bench printed 0.215 % at tt while the sample 35 us after the 30 mA step read -2.5 mV. The error is now computed by ``tools/sampled.py`` from the waveform, with tests that include a collapsed output. Every function figure before that change was wrong, including the passes that drove the choices above, which were checked again on the printed samples.

Load step
---------

At every setting tried, the undershoot on the 0.1 to 30 mA step is above 1 V, so the output collapses. The light-load loop crosses near 0.4 MHz, and 200 pF on a 30 mA/us ramp loses 100 mV in 36 ns. To supply the first 3 mA the pass gate must fall about 120 mV within that time, while the fast path through Cc moves B by only Cc/(Cc + C_B) of the output's fall. The table comes from the settings sweep. It varies Cc/C_B (C_B of 2, 1.5 and 1 pF with Cc at 0.5 pF) and the diode share of the replica on PG.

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

Supply rejection
----------------

At 30 mA the loop gain at 50 kHz is 53 dB in the 1.1 V range and 46 dB in the 1.8 V range (scratch). Yet the rejection is 34.3 to 39.4 dB at tt and ff_hot (sign-off run), so the error enters at the amplifier's input. A node-by-node AC run at tt showed 1 mV/V of ripple on the soft-start node, coupled from the tail through the input device's gate. It also showed the rest as the amplifier's own supply asymmetry, FB sitting 11 mV/V from the reference. The soft start moved from 1 MOhm and 5 pF to 250 kOhm and 20 pF, which gained 0.5 dB. Part of the remainder is TRK ripple. PG over-tracks the battery by a few percent to hold the pass device's current against its channel-length modulation, and the low-passed gate of the replica follows it, although the replica, cascoded by its limiter, needs no such correction. At ss_cold in the 1.8 V range (2.8 V in, 30 mA) the amplifier sits near its floor and the rejection is 21.7 dB (sign-off run, 30.3 dB in the 1.1 V range), so that row stays open.

Block benches
-------------

Each block was first benched alone at tt with plain ngspice decks that are not kept in the project. The figures below are from those runs, on the blocks as they were handed over, before the changes above.

- ldo_divider: tap ratio error 2e-5 % in both ranges, 7.49 uA at 1.8 V, 0.07 % sigma of the ratio over 30 samples, FB settled to 0.1 % within 120 ns of a SEL edge. The path from VOUT to FB has a pole near 10 MHz, which lies in the gm1 path and is inside every loop run since.
- ldo_bias: 1.0 uA unit currents on VBP and VBN, BIAS_OK high 0.5 us after IBIAS arrives and low from a 1 V battery while it is absent.
- ldo_ea: 77.6 dB of gain at the fixed currents and 68.7 dB at full tracking, offset sigma 2.3 to 2.8 mV over 30 samples at the three corners. The gain falls below 60 dB for B under about 0.6 V (44 dB at 0.5 V, fixed currents). At ss_cold and 30 mA, B sits in that region, which is part of why supply rejection misses there. The output cascode reaches 0.41 mS at full tracking, short of the 0.5 to 1 mS aimed at. That item is not a row, and the margin is met without it.
