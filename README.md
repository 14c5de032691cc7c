# Bouvane

Bouvane is a capacitor-less low-dropout regulator on SKY130 for the digital core of a capsule-endoscope image sensor. It delivers 1.8 V or 1.1 V, chosen by one pin, at 0.1 to 30 mA from a 2.8 to 3.3 V battery, over a die temperature of 0 to 85 C. The only output capacitance is the core's own 200 pF of cap_mim_m3_1. Every device is one of the kit's 5 V devices, and every block is a hand-written ngspice netlist.

A folded-cascode error amplifier with a PMOS input pair drives a PMOS source follower, which drives the gate of a 14 mm PMOS pass device. The loop is compensated by Cc from VOUT into the source of the amplifier's output cascode (node A), with C_B from B to VBAT. The output cascode is regulated by a small booster, which keeps the pole of Cc at A high without adding current to the branch. Cc is scheduled by the pass current: two segments sit on A at light load and move to a replica of A as the load rises, so the path carries 1.18 pF below 0.15 mA, 0.8 pF to 0.3 mA and 0.5 pF above. A slew assist senses VOUT through 1 pF and, while the output falls faster than about 1.1 V/us, draws up to about 6 uA from A, which pulls B and the pass gate down through the output cascode. It is silent at rest and on slower slopes, and blanked for about 3 us after a SEL edge. A 1:N replica of the pass device, seen through a 2 us low-pass on its gate, adds load-tracking current to the amplifier's tail and folding sinks, and a diode-connected share of it sits on the pass gate. The tracking slice's limiter takes its gate from a bias line of its own, low-passed to VBAT at about 10 kHz, so that the battery ripple that the bias source's capacitance puts on IBIAS does not reach the tracking current. A soft start on the reference and a ready latch hold the pass device off until the amplifier has settled after power-up, and BIAS_OK holds it off while the bias current is missing.

```
                 VBAT
       ┌───────────┼──────────────┬──────────────────────────────┐
       │     ┌─────┴─────┐   B   ┌┴─────────┐ PGB ─wire─ PG ┌────┴─────────┐
 VREF ─┼────►│ ldo_ea    ├──────►│ ldo_buf  ├──────────┬────►│ pass, 14 mm  │
   FB ─┼────►│ folded    │       │ follower │          │     │ replicas     │
       │     │ cascode,  │◄─ TAIL, TRK ◄─ PGF, 2 us ◄──┤     └──────┬───────┘
       │     │ regulated │◄─ A ◄── ldo_slew ◄── SNS ───┤            │ DRN
       │     └──A──▲─────┘          ▲ VOUT, SEL        │            │
       │       │   │ bias          ldo_sched ◄── SNS ──┘            │
 IBIAS ┼──► ldo_bias               segments                         │
       │       └── Cc, 0.5 pF + 2 segments ◄────────────────────────┼───► VOUT
  SEL ─┴──────► ldo_divider, 33 units, taps 11 and 18 ◄─────────────┘
                      └──► FB
```

## Results

The [datasheet](doc/datasheet.rst) gives every row with its typical and worst figures, the pins, the operating conditions and the main curves.

The figures come from `signoff run signoff/ldo.toml` on 400e55f (2026-12-24, SIGNOFF OPEN), with the core (amplifier, buffer, schedule, slew assist, Cc, its segments and C_B) drawn by `layout/ldo_core.py` and extracted with its wiring capacitance, and ldo_bias and ldo_divider as schematics. The corners are those of the lock: tt (3.0 V, 27 C), ss_cold (ss, 2.8 V, 0 C, high resistors and capacitors) and ff_hot (ff, 3.3 V, 85 C, low). Mismatch rows ran 30 fixed-seed samples at tt. The column "from" says whether the row's bench ran the extracted core in the regulator or a block's schematic alone. The rows under the line are the project's own.

| row | limit | over the corners | worst at | from | status |
|---|---|---|---|---|---|
| function_typical, settled output error | 3 % | 0.071 % | tt | extracted core | met |
| function | 3 % | 0.071 to 0.236 % | ss_cold | extracted core | met |
| phase_margin, 0.1 to 30 mA, both ranges | 45 deg min | 50.9 to 74.0 deg | ss_cold, 30 mA, 1.1 V | extracted core | met |
| phase_margin_core, the same in signoff/ldo_core.toml | 45 deg min | 50.9 to 74.0 deg | ss_cold, 30 mA, 1.1 V | extracted core | met |
| undershoot, 0.1 to 30 mA in 1 us, 1.1 V | 100 mV | 337 to 468 mV | ff_hot | extracted core | open |
| accuracy, both ranges, 0.1 and 30 mA | 3 % | 1.15 % worst sample | tt, 30 mA, 1.8 V | extracted core | met |
| load_regulation, 1.8 V | 10 mV | 0.94 to 1.08 mV | ss_cold | extracted core | met |
| psr at 50 kHz and 30 mA | 30 dB min | 33.2 to 38.7 dB | ff_hot, 1.8 V | extracted core | met |
| range_change, 1.1 to 1.8 V within 1 % | 100 us | 5.4 to 6.0 us | ff_hot | extracted core | met |
| ground_current at 0.1 mA | 100 uA | 53.9 to 57.6 uA | tt, 1.8 V | extracted core | met |
| startup, within 3 % after a 10 us ramp | 100 us | 73.4 to 98.9 us | ss_cold, 1.8 V | extracted core | met |
| model_agreement, model against transistors on the undershoot | 15 % | 98 to 157 % | ss_cold | model and extracted core | open |
| psr_hot, the same at 85 C, 2.8 and 3.3 V, with each corner's devices and passives | 30 dB min | 31.8 to 37.7 dB | ss devices, high passives, 2.8 V, 1.8 V | extracted core | met |
| peak_startup at 0.1 mA, IBIAS and VREF on time | 1.95 V | 1.11 to 1.82 V | tt | extracted core | met |
| peak_startup_late, IBIAS or VREF 20 us late | 1.95 V | 1.11 to 1.82 V | tt | extracted core | met |
| held_off, output while IBIAS or VREF is missing | 0.2 V | 2.1 mV | ff_hot | extracted core | met |
| peak_range, 1.1 to 1.8 V at 1 and 30 mA | 1.95 V | 1.84 to 1.87 V | ff_hot, 1 mA | extracted core | met |
| peak_range_down, 1.8 to 1.1 V at 1 and 30 mA | 1.95 V | 1.80 V | tt | extracted core | met |
| late_range and late_range_down, last 5 us of a range change | 10 mV | 0 mV | | extracted core | met |
| peak_release, 30 to 0.1 mA in 1 us, 1.8 V | 1.95 V | 2.38 to 2.56 V | ff_hot | extracted core | open |
| release_dip, below nominal after the peak | 100 mV | 966 to 1138 mV | tt, 1.8 V | extracted core | open |
| late_release, last 5 us after a release | 10 mV | 0.39 to 1.14 mV | ss_cold, 1.8 V | extracted core | met |
| step_overshoot, above nominal after the dip of the 0.1 to 30 mA step | 100 mV | 620 to 1232 mV | ss_cold, 1.1 V | extracted core | open |
| step_overshoot_small, the same after steps to 1 and 10 mA | 100 mV | 40 to 976 mV | tt, 10 mA, 1.8 V | extracted core | open |
| peak_step, 0.1 to 30 mA, 1.8 V | 1.95 V | 2.42 to 2.54 V | ss_cold | extracted core | open |
| late_step, late_step_small and late_step_fast, last 5 us after a load step | 10 mV | under 0.08 mV | | extracted core | met |
| peak_step_fast, 100 ns edges to 10 and 30 mA, 1.8 V | 1.95 V | 2.07 to 2.67 V | ff_hot, 10 mA | extracted core | open |
| second_edge, second 30 mA edge of a train every 2 us | 100 mV | 91 to 564 mV | ff_hot, 1.8 V | extracted core | open |
| late_step_train, last 5 us after the train | 10 mV | 0.69 to 4.48 mV | ff_hot, 1.8 V | extracted core | met |
| peak_step_train, 1.8 V | 1.95 V | 2.80 to 3.30 V | ff_hot | extracted core | open |
| phase_margin_schedule_low, 0.14 mA in either state | 45 deg min | 48.7 to 67.9 deg | ff_hot | extracted core | met |
| phase_margin_schedule_high, 0.28 mA in either state | 45 deg min | 52.4 to 72.2 deg | ff_hot | extracted core | met |
| rest_moved, output moved by the assist at rest, 0.1 mA | 1 mV | 0.034 mV worst sample | tt, 1.8 V | extracted core | met |
| late_rest, peak-to-peak at rest with the assist on | 10 mV | 0.26 mV worst sample | tt | extracted core | met |
| ea_offset, amplifier alone | 15 mV | 9.7 mV worst sample | tt | ldo_ea schematic | met |
| headroom, B above A at 30 mA | 0.35 V min | 0.209 to 1.198 V | ss_cold, 1.8 V | extracted core | open |
| ea_gain, amplifier's gain at 30 mA | 60 dB min | 60.7 to 82.3 dB | ss_cold, 1.8 V | extracted core | met |
| slope_quiet, assist's current on 0.5 V/us ramps | 10 nA | 0.021 nA worst sample | tt | ldo_slew schematic | met |
| assist_rest, assist's current into A at rest | 0.3 nA | 0.0003 nA worst sample | tt | ldo_slew schematic | met |
| slope_lag, behind the static transfer at half the bound | 12 ns | -1.3 to 26.8 ns over the samples | tt | ldo_slew schematic | open |

The drawn core is DRC-clean in Magic and in the kit's KLayout deck and LVS-matched by netgen (`signoff run signoff/ldo_core.toml`, SIGNOFF PASS, 2026-12-24). It measures 329.0 by 519.3 um.

![The drawn core](doc/layout.png)

![VOUT through the function bench at tt](doc/function.png)

The function plot is VOUT through the function bench at tt with the extracted core, from the same sign-off run, written by `tools/plot_function.py` (`make sim` writes the same plot to build/function.png). The bench powers up at 1.1 V, steps to 30 mA at 110 us and to 1 mA at 150 us, changes to 1.8 V at 190 us, steps to 30 mA at 250 us and to 0.1 mA at 290 us, and returns to 1.1 V at 340 us. Every settled point is within 0.071 %. Through the 30 mA step at 110 us the output swings between 0.25 V and 2.96 V before the loop recovers, the step at 250 us dips the 1.8 V range to 1.40 V and lifts it to 2.08 V, and the release at 290 us peaks at 2.43 V and then lets the output fall to 0.67 V. The step bench, which starts from an operating point rather than from power-up, sees a smaller dip of the same step, so the dip depends on the state that the replica's tracking has reached.

The undershoot is the main figure of the regulator and is not met. Scheduling Cc with the pass current brought it from 1.48 to 1.79 V in the first cut to about 0.9 V, and the slew assist, which sinks current from A while the output falls faster than about 1.1 V/us, to 337 to 468 mV. A stronger assist sends the extracted core's output to the battery before the load has grown, and its lag (about 19 ns at ff_hot) is twice the plan's; the design notes, Slew assist, give the attempts at every corner. The overshoot after the dip and the release, which still shuts the pass device hard and lets the output fall, are the largest open faults after the undershoot. Powered up with 30 mA of load, the output rises far above 1.95 V before it settles, which fails. The phase margin is taken with Tian's probe in the wire from the buffer to the pass gates, which every loop crosses (see the design review).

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
make test    # gm/ID tables, layout and its matching check, unit tests, then both sign-off runs
```

`signoff` is the project's sign-off tool, which this project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row, cell and fault that is not met or not built yet is listed in `signoff/pending`, which `make test` prints. While these stand, the verdict is SIGNOFF OPEN.

`make test` draws the core, checks the placement of its matched devices (`make check-layout`), and runs `signoff run signoff/ldo_core.toml` (DRC, LVS and the loop's margin with the drawn core) and then `signoff run signoff/ldo.toml` (every row with the extracted core, the model bench and two circuit faults). On 400e55f the two took 4 minutes 53 seconds and 21 minutes 16 seconds of wall time on this machine's 8 cores (2026-12-24); the design notes, Run time, give the parts of an earlier run. While designing, `signoff sim signoff/ldo.toml BENCH --corner tt --schematic` runs any bench on the schematic at about a fifth of the extracted run's time. Longer runs stay outside CI: `make settings` runs the sweep of the slew assist's and the schedule's settings that the design notes tabulate, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes its table into the design notes, `make records` runs the model's records of undershoot and supply rejection at each corner, and `make datasheet` writes the datasheet's table and curves from the last sign-off run.

## Files

| path | contents |
|---|---|
| cells/ | ldo (top level with the pass device and its replicas), ldo_core, ldo_ea, ldo_buf, ldo_sched (Cc schedule), ldo_slew (slew assist: enable and select blanking), ldo_slope (its slope path), ldo_bias, ldo_divider |
| benches/ | one ngspice deck per row, with a shared fixture (battery, reference through 10 kOhm, bias source with 10 MOhm and 1 pF, SEL through 1 kOhm, 200 pF load) |
| model/ | ldo.va, the regulator's Verilog-A model, built with OpenVAF by `make model`; sign-off's model bench fits it at each corner (`tools/fit_model.py`) and compares its load step with the transistors' |
| layout/ | ldo_core.py, the gdstk script that draws the core from its schematic (`make layout`, written to build/gds) |
| signoff/ | the two configurations (ldo.toml for the regulator, ldo_core.toml for the drawn core), the locked limits and the pending list |
| tools/ | gm/ID tables, the phase margin from Tian's probe, settling time and late peak-to-peak, the function bench's settled error, the settings sweep, the crossings run, the matching check of the drawn core, the model's fit and its records, the datasheet's table and plots |
| tests/ | unit tests of those tools, test decks in tests/cases, the planted faults in tests/faults (two in circuits, one in the layout script) |
| doc/ | the datasheet with its curves, design review, design notes, the plots of the function bench and of the drawn core |

The gm/ID tables of the 5 V devices (tt, ss_cold and ff_hot, L of 0.5 to 20 um) are written to build/gmid by `make` and are not committed.
