# Bouvane

Bouvane is a capacitor-less low-dropout regulator on SKY130 for the digital core of a capsule-endoscope image sensor. It delivers 1.8 V or 1.1 V, chosen by one pin, at 0.1 to 30 mA from a 2.8 to 3.3 V battery, over a die temperature of 0 to 85 C. The only output capacitance is the core's own 200 pF of cap_mim_m3_1. Every device is one of the kit's 5 V devices, and every block is a hand-written ngspice netlist.

A folded-cascode error amplifier with a PMOS input pair drives a PMOS source follower, which drives the gate of a 7 mm PMOS pass device. The loop is compensated by Cc from VOUT into the source of the amplifier's output cascode (node A), with C_B from B to VBAT. A 1:N replica of the pass device, seen through a 2 us low-pass on its gate, adds load-tracking current to the amplifier's tail and folding sinks, and a diode-connected share of it sits on the pass gate. A soft start on the reference and a ready latch hold the pass device off until the amplifier has settled after power-up, and BIAS_OK holds it off while the bias current is missing.

```
                 VBAT
       ┌───────────┼──────────────┬──────────────────────────────┐
       │     ┌─────┴─────┐   B   ┌┴─────────┐ PGB ─wire─ PG ┌────┴─────────┐
 VREF ─┼────►│ ldo_ea    ├──────►│ ldo_buf  ├──────────┬────►│ pass, 7 mm   │
   FB ─┼────►│ folded    │       │ follower │          │     │ replica 1:N  │
       │     │ cascode   │◄─ TAIL, TRK ◄─ PGF, 2 us ◄──┘     └──────┬───────┘
       │     └──A──▲─────┘                                          │ DRN
       │       │   │ VBP VBN VCP VCN BIAS_OK                        │
 IBIAS ┼──► ldo_bias                                                │
       │       └─── Cc ◄────────────────────────────────────────────┼───► VOUT
  SEL ─┴──────► ldo_divider, 33 units, taps 11 and 18 ◄─────────────┘
                      └──► FB
```

## Results

All figures are from the schematic (no block is drawn yet), at the corners of the lock: tt (3.0 V, 27 C), ss_cold (ss, 2.8 V, 0 C, high resistors and capacitors) and ff_hot (ff, 3.3 V, 85 C, low). They come from the run `signoff run signoff/ldo.toml` of 2026-12-22, whose verdict was SIGNOFF OPEN. Mismatch rows ran 30 fixed-seed samples at tt.

| row | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| function_typical, settled output error | 3 % | 0.075 % | | met |
| function, settled output error | 3 % | 0.075 % | 0.39 % at ff_hot | met |
| phase_margin, 0.1 to 30 mA, both ranges | 45 deg min | 49.7 deg | 49.7 deg (tt, 1 mA, 1.1 V) | met |
| undershoot, 0.1 to 30 mA in 1 us, 1.1 V | 100 mV | 1523 mV | 1785 mV at ff_hot | open |
| accuracy, 30 samples, both ranges, 0.1 and 30 mA | 3 % | 0.93 % | | met |
| load_regulation, 1.8 V | 10 mV | 0.28 mV | 2.97 mV at ss_cold | met |
| psr at 50 kHz and 30 mA | 30 dB min | 34.7 dB | 21.7 dB at ss_cold, 1.8 V | open |
| range_change, 1.1 to 1.8 V within 1 % | 100 us | 4.1 us | 4.5 us at ff_hot | met |
| ground_current at 0.1 mA | 100 uA | 46.2 uA | | met |
| startup, within 3 % after a 10 us ramp | 100 us | 70.4 us | 79.1 us at ss_cold | met |
| peak_startup, IBIAS or VREF on time or 20 us late | 1.95 V | 1.852 V | 1.855 V at ff_hot | met |
| held_off, output while IBIAS or VREF is missing | 0.2 V | 1.1 mV | 1.1 mV | met |
| peak_range, both directions at 1 mA | 1.95 V | 1.869 V | 1.874 V at ff_hot | met |
| peak_release, 30 to 0.1 mA in 1 us, 1.8 V | 1.95 V | 2.455 V | 2.540 V at ff_hot | open |
| ea_offset, amplifier alone, 30 samples | 15 mV | 5.8 mV | | met |
| model_agreement | 15 % | | | not built |

![VOUT through the function bench at tt](doc/function.png)

The plot is VOUT through the function bench at tt on the schematic, written by `tools/plot_function.py` from `make sim` (power-up at 1.1 V, 30 mA at 110 us, 1 mA at 150 us, 1.8 V at 190 us, 30 mA at 250 us, 0.1 mA at 290 us, 1.1 V at 340 us). Every settled point is within 0.075 %, but the 30 mA step in the 1.1 V range and the release at 290 us collapse the output, and the 30 mA step in the 1.8 V range dips to 0.95 V, before it recovers.

The undershoot is the main figure of the regulator and is not met. On a light-load step the output collapses within 200 ns of the edge, because the light-load loop crosses near 0.4 MHz. The design notes give the measurements, the settings tried and the transient paths that were built and dropped. The step bench also prints `ring_pct`, the overshoot after the dip as a share of the dip. The phase margin is taken with Tian's probe in the wire from the buffer to the pass gates, which every loop crosses (see the design review).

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

`make test` took 89 s of wall time on 8 cores from a clean clone (the `signoff run` alone about 60 s). `make settings` runs the sweep of Cc/C_B and of the replica's diode share that the design notes tabulate, outside CI.

## Files

| path | contents |
|---|---|
| cells/ | ldo (top level with the pass device and its replica), ldo_core, ldo_ea, ldo_buf, ldo_bias, ldo_divider |
| benches/ | one ngspice deck per row, with a shared fixture (battery, reference through 10 kOhm, bias source with 10 MOhm and 1 pF, SEL through 1 kOhm, 200 pF load) |
| signoff/ | the configuration, the locked limits and the pending list |
| tools/ | gm/ID tables, the phase margin from Tian's probe, settling time, the function bench's settled error, the settings sweep, the plot |
| tests/ | unit tests of those tools, test decks in tests/cases, the planted fault in tests/faults |
| doc/ | design review and design notes |

The gm/ID tables of the 5 V devices (tt, ss_cold and ff_hot, L of 0.5 to 20 um) are written to build/gmid by `make` and are not committed.
