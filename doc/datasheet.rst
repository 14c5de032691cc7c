Bouvane datasheet
=================

Bouvane is a low-dropout regulator for the digital core of a capsule-endoscope image sensor, on SKY130 with the kit's 5 V devices. It supplies 1.8 V or 1.1 V, chosen by one pin, at 0.1 to 30 mA from a battery of 2.8 to 3.3 V, over a die temperature of 0 to 85 C. It needs no external capacitor. Its output carries only the core's own 200 pF of cap_mim_m3_1 on chip.

A folded-cascode amplifier with a PMOS input pair drives a PMOS source follower, which drives the gate of a 14 mm PMOS pass device. The loop is compensated by Cc from VOUT into the source of the amplifier's regulated output cascode, and Cc is scheduled by the pass current from 1.18 pF below 0.15 mA to 0.5 pF above 0.3 mA. A slew assist senses VOUT through 1 pF and, while the output falls faster than about 1.1 V/us, draws up to about 6 uA from the source of the output cascode, which pulls the pass gate down; it is silent at rest and blanked for about 3 us after a change of range. The tracking slice's limiter takes its gate from a bias line of its own, low-passed to VBAT at about 10 kHz, so that the battery ripple that the bias source's capacitance puts on IBIAS does not reach the tracking current. A soft start on the reference and a ready latch hold the pass device off until the amplifier has settled after power-up, and BIAS_OK holds it off while the bias current is missing.

The undershoot on a 0.1 to 30 mA load step, the regulator's main figure, is 337 to 468 mV over the corners against the 100 mV that the specification asks, and it is not met. The overshoot after the dip, the peaks of the faster steps and of a train of steps, the peak and dip of a release, the headroom at the slow cold corner, the assist's lag and the model's agreement are not met either. Powered up with 30 mA of load, the output rises far above 1.95 V before it settles, which fails. The table below gives every row.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VBAT
     - supply
     - battery, 2.8 to 3.3 V
   * - VSS
     - ground
     - ground of every internal current
   * - VOUT
     - output
     - 1.8 V or 1.1 V, 0.1 to 30 mA, sensed by the divider at the load
   * - VREF
     - input
     - 0.6 V reference, drives a gate only
   * - IBIAS
     - input
     - 2 uA bias current, sunk by an NMOS diode
   * - SEL
     - input
     - logic at the battery's level, high selects 1.8 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - battery (VBAT)
     - 2.8 to 3.3 V
   * - die temperature
     - 0 to 85 C
   * - load current
     - 0.1 to 30 mA
   * - output capacitance
     - 200 pF of cap_mim_m3_1 on chip, no external capacitor
   * - reference (VREF)
     - 0.6 V, through 10 kOhm in the testbench
   * - bias (IBIAS)
     - 2 uA, from a source of 10 MOhm and 1 pF in the testbench
   * - range select (SEL)
     - through 1 kOhm with 10 ns edges

Characteristics
---------------

The rows and their limits are the specification's, with the project's own rows after them. The figures come from ``signoff run signoff/ldo.toml`` on 400e55f, 2026-12-24. The core (amplifier, follower, Cc schedule, slew assist, Cc, its segments and C_B) was drawn by ``layout/ldo_core.py`` and extracted with the capacitance of its wiring, and ldo_bias and ldo_divider ran as schematics. The corners are tt (3.0 V, 27 C), ss_cold (slow devices, 2.8 V, 0 C, high resistors and capacitors) and ff_hot (fast devices, 3.3 V, 85 C, low resistors and capacitors). "Typical" is the worst point at tt and "worst" the worst point over the corners, with its corner and bench parameters (sel 1 is the 1.8 V range, iload and iend the load). The column "from" says whether the bench ran the regulator with the extracted core, one block's schematic alone, or the Verilog-A model against the extracted core. A row marked open is listed in ``signoff/pending`` with its figure.

.. include:: datasheet_table.rst

Ground current and area
-----------------------

The ground current at 0.1 mA, with the load returned apart and taken from a transient at tt, is 53.9 uA in the 1.1 V range and 57.6 uA in the 1.8 V range, against the specification's 100 uA. The slew assist draws 3.4 to 4.1 uA of it over the corners (slew bench, ldo_slew's schematic alone), and the tracking limiter's bias line 1.0 uA. The drawn core measures 329.0 by 519.3 um (ldo_core.area_um2 = 1.709e5 um2, ``signoff run signoff/ldo_core.toml`` of 2026-12-24, SIGNOFF PASS with clean DRC in Magic and KLayout and an LVS match in netgen). The pass device, its replicas, ldo_bias and ldo_divider are not drawn.

Curves
------

Every curve below but the model's comes from the same run of 400e55f, with the extracted core, and is drawn by ``tools/plot_datasheet.py`` (``make datasheet``) from the data files that the benches wrote. The layout is drawn by ``tools/plot_layout.py`` from the core's GDS.

.. figure:: datasheet/step.png

   VOUT through a 0.1 to 30 mA load step with a 1 us edge at 5 us, at each corner and in both ranges (step bench).

.. figure:: datasheet/release.png

   VOUT through a 30 to 0.1 mA release with a 1 us edge (release bench).

.. figure:: datasheet/loop.png

   Loop gain and phase at 0.1 and 30 mA in both ranges, from Tian's probe in the wire from the follower to the pass gates (loop bench).

.. figure:: datasheet/psr.png

   Supply rejection against frequency at 30 mA in both ranges (psr bench, 0.1 Ohm battery source). The row psr_hot runs the same bench at 85 C and both battery ends with each corner's devices and passives, and reads 31.8 dB worst at 50 kHz with slow devices at 2.8 V in the 1.8 V range.

.. figure:: datasheet/startup.png

   VOUT through a 10 us battery ramp at 0.1 mA, with IBIAS and VREF on time (startup bench).

.. figure:: datasheet/range.png

   VOUT through a change of range at 20 us, at 1 and 30 mA, in both directions (range bench).

.. figure:: datasheet/model_undershoot.png

   Undershoot against step size and edge time, from the model at each corner (``tools/model_records.py`` on the model bench's cards of 2026-12-23 on 68387f8). These records are of the design before the slew assist, with route A's boost, and were not rerun. Edges of 0.1 us in the 1.1 V range take the output below 0.1 V, where the testbench's load lets go, so those points are lower bounds.

.. figure:: layout.png

   The drawn core, 329.0 by 519.3 um.

Behavioural model
-----------------

``model/ldo.va`` is a Verilog-A model of the regulator for ngspice, built with OpenVAF (``make model``). Its parameters are fitted at each corner to simulations of the blocks alone and to the drawn core's wiring by ``tools/fit_model.py``, which sign-off runs as its model bench. The slew assist enters as a sense capacitor into a common-gate input, a threshold that rises with the pass current, a bounded gain, a first-order lag and the charge drawn as the path trips. In the run above its undershoot on the 0.1 to 30 mA step in the 1.1 V range differs from the transistors' by 128 % at tt (860 against 377 mV), 157 % at ss_cold (868 against 337 mV) and 98 % at ff_hot (926 against 468 mV), against the 15 % that the model_agreement row allows, so the row is open: the transistor path trips regeneratively and its transfer on slow ramps is irregular, which the lagged static law does not follow. The model leaves out the ready latch, the hold-off while BIAS_OK is low, the assist's select blanking and the schedule's hysteresis, so it describes a regulator that has powered up, and it is no model of the overshoot or the settling. Its supply rejection reads higher than the transistors' because its supply paths are not fitted.

Not run
-------

- Antenna and density rules on the drawn core.
- The drawn assist's own lag. The slope_lag row runs ldo_slew's schematic alone with estimated line loads.
- The loop's margin with the slope path held active, which the plan asks as a diagnostic (design notes, Slew assist).
- Extraction of resistance. The core is extracted with capacitance only, and ldo_bias, ldo_divider and the top level with the pass device are schematics with estimated wire loads.
- Noise. ngspice's devices are silent in transient, and no noise row is in the specification.
- Corners inside the specification's ranges beyond the three above, except the supply rejection at 85 C and both battery ends with each corner's devices and passives (row psr_hot), and once outside CI (design notes, Crossings).
- Mismatch, except on accuracy, rest_moved, late_rest, ea_offset, slope_quiet, assist_rest and slope_lag, which ran 30 fixed-seed samples at tt.
