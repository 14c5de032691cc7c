# Bouvane

Bouvane is a capacitor-less low-dropout regulator on SKY130 for the digital core of a capsule-endoscope image sensor. It delivers 1.8 V or 1.1 V, chosen by one pin, at 0.1 to 30 mA from a 2.8 to 3.3 V battery, over a die temperature of 0 to 85 C. The only output capacitance is the core's own 200 pF of cap_mim_m3_1. Every device is one of the kit's 5 V devices, and every block is a hand-written ngspice netlist.

A folded-cascode error amplifier with a PMOS input pair drives a PMOS source follower, which drives the gate of a 14 mm PMOS pass device. The loop is compensated by Cc from VOUT into the source of the amplifier's output cascode (node A), with C_B from B to VBAT. The output cascode is regulated by a small booster, which keeps the pole of Cc at A high without adding current to the branch. Cc is scheduled by the pass current: two segments sit on A at light load and move to a replica of A as the load rises, so the path carries 1.18 pF below 0.15 mA, 0.8 pF to 0.3 mA and 0.5 pF above. A slope detector on VOUT boosts the amplifier's tail and folding sinks for about 1 us when the output moves faster than about 1.1 V/us. A 1:N replica of the pass device, seen through a 2 us low-pass on its gate, adds load-tracking current to the amplifier's tail and folding sinks, and a diode-connected share of it sits on the pass gate. A soft start on the reference and a ready latch hold the pass device off until the amplifier has settled after power-up, and BIAS_OK holds it off while the bias current is missing.

```
                 VBAT
       ┌───────────┼──────────────┬──────────────────────────────┐
       │     ┌─────┴─────┐   B   ┌┴─────────┐ PGB ─wire─ PG ┌────┴─────────┐
 VREF ─┼────►│ ldo_ea    ├──────►│ ldo_buf  ├──────────┬────►│ pass, 14 mm  │
   FB ─┼────►│ folded    │       │ follower │          │     │ replicas     │
       │     │ cascode,  │◄─ TAIL, TRK ◄─ PGF, 2 us ◄──┤     └──┬───┬───────┘
       │     │ boosted   │◄─ boost ◄── ldo_slew ◄──────┼── IPASS┘   │ DRN
       │     └──A──▲─────┘                │ VOUT       │            │
       │       │   │ bias          ldo_sched ◄── SNS ──┘            │
 IBIAS ┼──► ldo_bias               segments                         │
       │       └── Cc, 0.5 pF + 2 segments ◄────────────────────────┼───► VOUT
  SEL ─┴──────► ldo_divider, 33 units, taps 11 and 18 ◄─────────────┘
                      └──► FB
```

## Results

All figures are from the schematic (no block is drawn yet), at the corners of the lock: tt (3.0 V, 27 C), ss_cold (ss, 2.8 V, 0 C, high resistors and capacitors) and ff_hot (ff, 3.3 V, 85 C, low). They come from the run `signoff run signoff/ldo.toml` of 2026-12-23 on the committed netlists, whose rows below met or missed as shown. Mismatch rows ran 30 fixed-seed samples at tt. The rows under the line are the project's own.

| row | limit | over the corners | worst at | status |
|---|---|---|---|---|
| function_typical, settled output error | 3 % | 0.074 % | tt | met |
| function | 3 % | 0.074 to 0.081 % | ss_cold | met |
| phase_margin, 0.1 to 30 mA, both ranges | 45 deg min | 58.5 to 75.0 deg | tt, 1 mA, 1.1 V | met |
| undershoot, 0.1 to 30 mA in 1 us, 1.1 V | 100 mV | 664 to 813 mV | ff_hot | open |
| accuracy, both ranges, 0.1 and 30 mA | 3 % | 0.99 % worst sample | tt, 30 mA | met |
| load_regulation, 1.8 V | 10 mV | 0.92 to 1.08 mV | ss_cold | met |
| psr at 50 kHz and 30 mA | 30 dB min | 32.6 to 37.9 dB | ss_cold, 1.8 V | met |
| range_change, 1.1 to 1.8 V within 1 % | 100 us | 5.1 to 5.7 us | ff_hot | met |
| ground_current at 0.1 mA | 100 uA | 55.7 to 59.6 uA | tt, 1.8 V | met |
| startup, within 3 % after a 10 us ramp | 100 us | 67.3 to 92.6 us | ss_cold, 1.8 V | met |
| model_agreement | 15 % | | | not built |
| peak_startup, IBIAS or VREF on time or 20 us late | 1.95 V | 1.11 to 1.82 V | ff_hot | met |
| held_off, output while IBIAS or VREF is missing | 0.2 V | 2.1 mV | tt | met |
| peak_range, both directions at 1 and 30 mA | 1.95 V | 1.80 to 1.87 V | ff_hot | met |
| late_range, last 5 us of a range change | 10 mV | 0 mV | | met |
| peak_release, 30 to 0.1 mA in 1 us, 1.8 V | 1.95 V | 2.34 to 2.51 V | ff_hot | open |
| release_dip, below nominal after the peak | 100 mV | 1098 to 1582 mV | ff_hot, 1.8 V | open |
| late_release, last 5 us after a release | 10 mV | 2.5 to 6.2 mV | ss_cold, 1.8 V | met |
| step_overshoot, above nominal after the dip, steps to 1, 10 and 30 mA | 100 mV | 38 to 819 mV | ff_hot, 30 mA, 1.8 V | open |
| peak_step, 0.1 to 30 mA, 1.8 V | 1.95 V | 2.10 to 2.62 V | ff_hot | open |
| late_step, last 5 us after a load step | 10 mV | under 0.05 mV | | met |
| phase_margin_schedule_low, 0.14 mA in either state | 45 deg min | 53.2 to 70.3 deg | ff_hot | met |
| phase_margin_schedule_high, 0.28 mA in either state | 45 deg min | 56.3 to 73.6 deg | tt | met |
| phase_margin_boost, boost held on at 0.1, 1 and 30 mA | 45 deg min | 45.5 to 72.1 deg | tt, 1 mA, 1.1 V | met |
| ea_offset, amplifier alone | 15 mV | 5.9 mV worst sample | tt | met |
| headroom, B above A at 30 mA | 0.35 V min | 0.209 to 1.197 V | ss_cold, 1.8 V | open |
| ea_gain, amplifier's gain at 30 mA | 60 dB min | 60.8 to 84.9 dB | ss_cold, 1.8 V | met |
| boost_step, output step from a boost at rest | 10 mV | 4.2 to 28.4 mV | ff_hot, 30 mA | open |
| late_boost, last 5 us after a boost at rest | 10 mV | 0.07 to 4.9 mV | tt | met |
| slew_quiet, detector off at 0.5 V/us | 0.5 V | under 0.1 uV on its switch line | | met |
| slew_fires, detector on at 3 V/us | 1.5 V min | 3.01 V | | met |
| slew_timing, edge to half the boost | 20 ns | 28 to 55 ns | ff_hot, 30 mA | open |

![VOUT through the function bench at tt](doc/function.png)

The plot is VOUT through the function bench at tt on the schematic, written by `tools/plot_function.py` from `make sim` (power-up at 1.1 V, 30 mA at 110 us, 1 mA at 150 us, 1.8 V at 190 us, 30 mA at 250 us, 0.1 mA at 290 us, 1.1 V at 340 us). Every settled point is within 0.081 %, but the 30 mA step at 110 us takes the output down to 0.04 V and then up to 2.96 V before the loop recovers, the step at 250 us dips the 1.8 V range to 1.32 V, and the release at 290 us peaks at 2.39 V and then lets the output fall to 0.31 V. The step bench, which starts from an operating point rather than from power-up, sees a smaller overshoot of the same step (417 mV at tt), so the overshoot depends on the state that the replica's tracking has reached.

The undershoot is the main figure of the regulator and is not met. Scheduling Cc with the pass current and boosting the amplifier on a fast slope brought it from 1.48 to 1.79 V in the first cut to 0.66 to 0.81 V, and every setting that goes lower costs the loop its 45 degrees somewhere. The design notes give the settings sweep and the records. The release still shuts the pass device hard and lets the output fall, which is the largest open fault after the undershoot. The phase margin is taken with Tian's probe in the wire from the buffer to the pass gates, which every loop crosses (see the design review).

## Ports

| port | direction | description |
|---|---|---|
| VBAT | supply | battery, 2.8 to 3.3 V |
| VSS | ground | ground of every internal current |
| VOUT | output | 1.8 V or 1.1 V, 0.1 to 30 mA, sensed by the divider at the load |
| VREF | input | 0.6 V reference, drives a gate only |
| IBIAS | input | 2 uA bias current, sunk by an NMOS diode |
| SEL | input | battery-level logic, high selects 1.8 V |

## Use

Two commands do all the set-up on a fresh machine of this project's kind. Both need `make`, Python 3 with `venv`, ngspice 45, the SKY130 kit under `PDK_ROOT`, and `signoff`.

```
make sim     # the function bench at tt: power-up, load steps, both range changes; plot in build/function.png
make test    # gm/ID tables, unit tests, then signoff run signoff/ldo.toml
```

`signoff` is the project's sign-off tool, which this project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row, cell and fault that is not met or not built yet is listed in `signoff/pending`, which `make test` prints. While these stand, the verdict is SIGNOFF OPEN.

The `signoff run`, the longest part of `make test`, took 8.6 minutes of wall time on 8 cores (run of 2026-12-23). Two longer runs stay outside CI: `make settings` runs the sweep of both load-step routes that the design notes tabulate, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes its table into the design notes.

## Files

| path | contents |
|---|---|
| cells/ | ldo (top level with the pass device and its replicas), ldo_core, ldo_ea, ldo_buf, ldo_sched (Cc schedule), ldo_slew (slope detector), ldo_bias, ldo_divider |
| benches/ | one ngspice deck per row, with a shared fixture (battery, reference through 10 kOhm, bias source with 10 MOhm and 1 pF, SEL through 1 kOhm, 200 pF load) |
| signoff/ | the configuration, the locked limits and the pending list |
| tools/ | gm/ID tables, the phase margin from Tian's probe, settling time and late peak-to-peak, the function bench's settled error, the settings sweep, the crossings run, the plot |
| tests/ | unit tests of those tools, test decks in tests/cases, the planted fault in tests/faults |
| doc/ | design review and design notes |

The gm/ID tables of the 5 V devices (tt, ss_cold and ff_hot, L of 0.5 to 20 um) are written to build/gmid by `make` and are not committed.
