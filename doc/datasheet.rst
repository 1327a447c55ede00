================
KISTRA datasheet
================

1 Description
=============

KISTRA is a 1 V threshold comparator IP on SKY130 for the photodetector
channel of a wearable near-infrared brain oximeter. It compares its input
``vin`` with one of 16 taps of a 48-segment resistor string across the
supply, chosen by a 4-bit code, and drives a CMOS output that is high when
``vin`` is above the tap. The threshold is VDD (code + 1) / 48, from VDD/48
to VDD/3 in steps of VDD/48 (20.8 mV at 1.0 V). The input stage is a DTMOS
pair of pfet_01v8 devices, each with its well tied to its own gate, which
keeps the input range open from below 0 V to VDD − 0.55 V at 0.95 V on slow,
cold transistors. A current reference, which blends a threshold-over-resistor
current with the PTAT current of a small beta multiplier, biases the core, a
cross-coupled stage sets the hysteresis and a push-pull stage drives the
output. An enable pin cuts every supply path, and a ready detector holds the
output low until the IP can decide, so the output never reads high at
power-up or on waking. The IP draws 2.14 uA at 1.0 V and 27 C and at
most 2.97 uA at every corner.

1.1 Features
------------

- Supply from 0.95 to 1.1 V, 0 to 70 C.
- Threshold VDD (code + 1) / 48, 16 codes, trip points within 6.1 mV of the
  ideal tap at typical.
- Hysteresis of 9.9 to 15.9 mV over the corners.
- Input range from 0 V to VDD − 0.55 V at every corner.
- Propagation delay of at most 4.04 us at 10 mV beyond the trip point,
  over the corners with nominal devices, with the core's ``inn`` driven
  through 100 kOhm. In the IP, a step from 0 V at code 15 is slower and
  fails 4.04 us.
- Input current under 0.2 nA at 70 C on the extracted core, and under
  2.5 nA on the schematic.
- Supply current 2.14 uA at 1.0 V and 27 C, and at most 2.97 uA at every
  corner.
- Enable pin with a standby current of at most 1.3 nA, and a ready output
  that rises at most 28.7 us after the enable.
- Output held low at power-up and on waking until the IP can decide.
- Real-number SystemVerilog model for Icarus Verilog and Verilator, fitted
  at each corner from the block simulations.

2 Block diagram
===============

The diagram shows the five analog blocks, the enable switch with the ready
detector, and the decoder.

::

               vdd ─┬──────────────────┬───────────────────────────────────┐
                    │                  │                                   │
                    │          ┌───────┴───────────┐  vdda  ┌────────────┐ │
    en ─────────────┼─────────►│ ready             ├───────►│ reference  │ │
                    │          │ enable switch     │◄───────┤ vbp, vbn   │ │
                    │          │ current detector  │ vbn    └─────┬──────┘ │
                    │          │ delay, out gate   ├──► ready     │ vbp    │
                    │          └───┬───────┬───────┘              │        │
              ┌─────┴─────┐   hold │       │ gate    ┌────────────┴────────┴─┐
    code[3:0]─┤ decoder   │        └───────┼────────►│ core (vdda)           │
              │ sky130_hd │                └────────►│ DTMOS pair, loads     │
              └─────┬─────┘                          │ latch with reset ─────┼──► out
                    │ sel[15:0]                      │                       │
              ┌─────┴──────────────┐  vref (inn)     │                       │
       en ───►│ ladder 48 x R      ├────────────────►│ inn                   │
              │ foot switch, taps  │                 │ inp ◄─────────────────┼─── vin
              └────────────────────┘                 └───────────────────────┘

The decoder is combinational. It raises one of 16 select lines, which closes
one nfet_01v8_lvt switch between its tap of the res_high_po string and the
pair's ``inn`` input. The reference sets about 47 nA in each unit mirror at
typical, and every current of the core is a copy from its ``vbp``. The
enable switch feeds the reference and the core from ``vdda``, and a foot
switch cuts the string. The ready detector compares a copy of the
reference's current with a threshold of its own, waits for a supply at
which the latch can decide, holds the latch in its low state until then,
and raises ``ready`` after a delay that scales with the core's speed. The
core is drawn and extracted. The reference, the ladder, the ready leaf and
the decoder are simulated from their schematics, with estimated wire loads.

3 Pins
======

The table lists the pins of the top cell ``kistra``.

=========  =========  ====================================================
Pin        Direction  Function
=========  =========  ====================================================
vdd        supply     0.95 to 1.1 V
vss        supply     ground
vin        input      signal, 0 V to VDD − 0.55 V
code[3:0]  input      threshold tap ``code + 1``, CMOS levels from ``vdd``
en         input      high enables, CMOS levels from ``vdd``, and low cuts the
                      reference, the core and the string off the supply
out        output     high when ``vin`` is above the selected tap, and low
                      while ``en`` or ``ready`` is low
ready      output     high once the IP can decide, and low while ``en`` is low
=========  =========  ====================================================

The signal ``vin`` is characterised from 0 V to VDD + 0.3 V, and the model
decides within those bounds and is unknown outside them. Within them,
``vin`` may lie outside the input range and still decides by its side of
the tap.

4 Electrical characteristics
============================

4.1 Conditions and sources
--------------------------

Each figure is taken at three corners, listed below. Rows at 0.95 V or
70 C hold that supply or temperature at every corner.

=========  =======  ========  ===========  =====================
Corner     Process  VDD (V)   Temp. (C)    Resistors, capacitors
=========  =======  ========  ===========  =====================
ss_cold    ss       0.95      0            high
tt         tt       1.0       27           typical
ff_hot     ff       1.1       70           low
=========  =======  ========  ===========  =====================

Min and max are the lowest and highest figure over the three corners, and
typ is the figure at tt. The source column marks each figure as coming from
the extracted core (the drawn core's extraction, with the reference, ladder,
ready leaf and decoder as schematics), the schematic, or the model. The run column names
the bench of ``signoff/kistra.toml`` that made it, run through ``signoff``
at this revision, with 30 fixed-seed mismatch samples where the row says so.
Every trip point behind a figure is static, read on ramps slow enough that
halving the rate moves it by less than 0.2 mV. Inputs are fed through
100 kOhm with 1 us edges, and the output drives one sky130_fd_sc_hd__inv_1.

4.2 Characteristics
-------------------

The table gives the characteristics of the IP.

.. list-table::
   :header-rows: 1
   :widths: 24 20 7 7 7 9 5 9 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - Supply current
     - code 8
     - 1.71
     - 2.14
     - 2.97
     - at most 3
     - uA
     - extracted
     - ``supply``
   * - Supply current, mean + 3 sigma
     - code 8, 30 samples at tt
     -
     - 2.68
     -
     - at most 3
     - uA
     - extracted
     - ``supply``
   * - Standby current
     - ``en`` low
     - 0.11
     - 0.13
     - 1.30
     - at most 10
     - nA
     - extracted
     - ``standby``
   * - Wake time
     - ``en`` to ``out``, 30 mV above the code 8 tap
     - 4.97
     - 8.96
     - 23.6
     - at most 50
     - us
     - extracted
     - ``wake``
   * - Wake time of each part
     - 30 samples at ss_cold
     -
     -
     - 25.9
     - at most 50
     - us
     - extracted
     - ``wake``
   * - Ready time
     - ``en`` to ``ready``
     - 9.26
     - 13.8
     - 28.7
     -
     - us
     - extracted
     - ``wake``
   * - Wrong ``out`` once ``ready`` is high
     - first and second wake
     - 0
     - 0
     - 0
     - 0
     -
     - extracted
     - ``wake``
   * - ``out`` at power-up, share of VDD
     - ``vin`` below the tap, ramps of 10 us and 1 ms, ``en`` rising
     - 1.60
     - 5.06
     - 5.83
     - at most 10
     - %
     - extracted
     - ``powerup``
   * - Ready leaf running current
     - switch, detector, delay and gate
     - 3.53
     - 8.63
     - 47.7
     - at most 50
     - nA
     - extracted
     - ``model``
   * - Trip point less ideal tap
     - all 16 codes, both edges
     -
     - 6.08
     -
     - at most 30
     - mV
     - extracted
     - ``transfer``
   * - Trip point less ideal tap over the corners
     - all 16 codes, both edges
     - 4.92
     - 6.0
     - 7.90
     -
     - mV
     - model
     - ``make records``
   * - Hysteresis
     - 0 V, mid range and top of range
     - 9.86
     - 12.0
     - 15.86
     - 4 to 20
     - mV
     - extracted
     - ``hyst``
   * - Hysteresis of each part
     - 30 samples at each corner
     - 6.42
     -
     - 17.43
     - 4 to 20
     - mV
     - extracted
     - ``offset``
   * - Hysteresis, mean ± 3 sigma
     - 30 samples at each corner
     - 5.47
     -
     - 19.59
     - 4 to 20
     - mV
     - extracted
     - ``offset``
   * - Offset, ± 3 sigma
     - 30 samples at tt
     - −12.28
     -
     - 13.79
     - within ±15
     - mV
     - extracted
     - ``offset``
   * - Input range, lower edge
     - 0.95 V
     - −0.38
     - −0.28
     - −0.12
     - at most 0
     - V
     - extracted
     - ``icmr``
   * - Input range, VDD less upper edge
     - 0.95 V
     - −0.12
     - 0.09
     - 0.24
     - at most 0.55
     - V
     - extracted
     - ``icmr``
   * - Propagation delay
     - 10 mV beyond each static trip point, core, ``inn`` through 100 kOhm
     - 3.65
     - 3.65
     - 4.04
     - at most 5
     - us
     - extracted
     - ``delay``
   * - Propagation delay of each part
     - 10 mV, 30 samples, ss_cold, core, ``inn`` through 100 kOhm
     -
     -
     - 4.65
     - at most 5
     - us
     - extracted
     - ``delay``
   * - Input current, each input
     - 70 C, 0 V to VDD − 0.55 V
     - 0.042
     - 0.073
     - 0.16
     - at most 10
     - nA
     - extracted
     - ``iin``
   * - Input current, each input
     - ss_cold at 70 C
     -
     -
     - 2.49
     - at most 10
     - nA
     - schematic
     - ``iin``
   * - Reference settling after power-up
     -
     - 15.0
     - 21.6
     - 46.8
     - at most 50
     - us
     - extracted
     - ``startup``
   * - Reference, peak to peak after a 5 % supply step
     -
     - 0.59
     - 0.75
     - 0.98
     - at most 1
     - %
     - extracted
     - ``startup``
   * - Wrong decisions
     - codes 0, 8, 15, 30 mV beyond the tap, 0.95 and 1.1 V
     - 0
     - 0
     - 0
     - 0
     -
     - extracted
     - ``decide``

The lower edge of the input range lies below 0 V at every corner, and on
fast, hot transistors the upper edge lies 0.12 V above VDD, which is why the
VDD less upper edge reads negative there. The delay is the slower of a near
step, from 30 mV beyond the other trip point, and a far step, from the end
of the input range. The specification's delay runs from ``vin`` crossing
the static trip point, and the bench reads it from the midpoint of the 1 us
edge, which comes earlier. In the IP, where ``inn`` is the string's tap, a
step from 0 V at code 15 couples into the tap through the ``inn`` wells,
and fails 4.04 us with nominal devices and the 5 us of the project's own
row in some of 30 samples at ss_cold. The sign-off run takes the 30
mismatch samples of the delay at ss_cold alone, where the slowest sample
takes 4.65 us. The extracted input current rests on a kit model that gives
the junction along a gate edge no current, so the schematic's figure is the
bound to trust.

The supply current at each corner is that of the whole IP's transistors at
code 8 (``supply``), and it is highest at ff_hot, 2.97 uA against the 3 uA
of the specification's opening line. The specification states the limit
at 1.0 V and 27 C only, and the project holds it at every corner. With
``en`` low the IP draws the leakage of the cut paths, at most 1.30 nA at
ff_hot. The wake time runs from the midpoint of ``en`` to ``out`` crossing
half the supply with ``vin`` 30 mV above the code 8 tap, and ``ready``
rises 4.3 to 5.1 us after it, so ``out`` has decided whenever ``ready`` is
high. The power-up row is the largest ``out`` seen with ``vin`` at 0.05 V,
below the code 8 tap, from a supply of 0.4 V on ramps of 10 us and 1 ms
from 0 V and on ``en`` rising, to the end of the first decision. The ready
leaf's running current is the model bench's, from a run of the leaf, the
reference and the extracted core, less what the enable switch passes on.

The 300-sample offset of ``make offset-300`` on the extracted core read
−12.03 to 10.96 mV at 3 sigma on the revision before the enable leaf and
the blended reference, and has not been run since. The 30 samples of this
revision read −12.28 to 13.79 mV, within the 15 mV limit.

4.3 Decoder
-----------

The decoder's bench runs the model and the decoder's RTL together, and its
flow takes the RTL through the kit's stock OpenROAD flow. The table gives
their figures.

=====================================  ==========  ==========  ==========
Figure                                 Limit       Value       Run
=====================================  ==========  ==========  ==========
Self-checking bench failures           0           0           ``logic``
Unknown outputs after power-up         0           0           ``logic``
Routing and DRC violations             0           0           ``flow``
Worst setup slack (ns)                 at least 0  5.372       ``flow``
Worst hold slack (ns)                  at least 0  0.778       ``flow``
=====================================  ==========  ==========  ==========

The bench drives every code in Icarus Verilog and in Verilator, with ``vin``
half a step above and below the ideal tap in both orders, and checks that
exactly the code's select line is high, 112 checks in each simulator. The
power-up test in Icarus ramps the supply from 0 V and counts every unknown
value on any select line once the code is defined, and on ``out`` once the
supply has been between 0.95 and 1.1 V for 50 us, the start-up limit of the
specification. The window is the bench's own, so a model whose start-up ran
past that limit would be counted. Verilator has no unknown state, so the
power-up test runs in Icarus only.

The flow runs with a virtual clock of 100 ns, 40 ns of input and output
delay, a 10 fF load on each select line and a 5 % derate. It times the kit's
sky130_fd_sc_hd Liberty at ss, −40 C, 1.28 V, the lowest supply for which
the kit gives a Liberty, and at ff, −40 C, 1.95 V. The slack is therefore at
the kit's corners, and operation of the same cells at 0.95 V is shown by the
transistor benches, which simulate the synthesised decoder powered from the
IP's own ``vdd``. The select lines drive the ladder's switches and no
register, so nothing asks a hold time of them, and the hold slack, the
shortest path less its derate, cannot fall below zero. The routed decoder
has 49 cells (16 logic cells, 20 port buffers and 13 tap cells) of 410 um²
in a 40 by 40 um die.

5 Typical curves
================

The curves below are drawn by ``make figures`` from the runs named under
each. The transistor points come from the benches of ``signoff/kistra.toml``
on the extracted core, and the model's lines from ``make records``, which
runs the model with the parameters fitted at each corner by the ``model``
bench. Records of every code at every corner and of the delay against
overdrive are too long for CI, so they are drawn from the model only.

.. figure:: figures/trip_point_error.png

   Trip point less ideal tap against code. The whole IP's transistors at tt
   (``transfer``) sit 5.87 to 6.08 mV either side of each tap, and the model
   lies on them within 0.11 mV. The model gives 4.92 to 4.96 mV at ss_cold
   and 7.29 to 7.90 mV at ff_hot.

.. figure:: figures/hysteresis_common_mode.png

   Hysteresis against common mode, from the core's trip points in the
   ``model`` bench at five common modes a corner, and the model's quadratic.
   At ff_hot the hysteresis reaches 15.86 mV at 0 V and settles near 14.7 mV
   from 0.14 V up.

.. figure:: figures/delay_overdrive.png

   Delay against overdrive, from the core's near steps of 5, 10, 20 and
   50 mV at the code 8 tap in the ``model`` bench, and the model's near law.
   At 5 mV the rise takes 4.09 us at tt and 4.62 us at ss_cold. Steps from
   the end of the input range take 20 to 41 % longer at 10 and 20 mV
   (section 7).

.. figure:: figures/input_current.png

   Input current against common mode at 70 C, the larger of the two decided
   states of each input (``iin``), and the model's one figure at ff_hot.
   The markers apart are the bench's step with one input at each end of the
   range, which gives its worst figure.

6 Layout
========

The core (preamp, hysteresis stage and output stage) is drawn by short
Magic Tcl scripts that place the kit's device generators at explicit
coordinates. It measures 139.5 by 83.0 um (11578 um²), passes Magic's and
KLayout's DRC and netgen's LVS (92 devices and 7 ports) in ``signoff run
signoff/kistra_core.toml``, and its extraction carries 687.4 fF of wiring capacitance. The pair is drawn
as D MIP1 MIN1 MIN2 MIP2 D in six n-wells, each input half's n-tap ring on
its own gates, and the end dummies in wells of their own with every terminal
at ``vdd``. The loads, mirrors, fold and latch are interdigitated or
common-centroid with dummies and tap rings. The figure is drawn by
``scripts/plot_layout.py`` from the GDS that ``make layout`` writes.

.. figure:: figures/layout.png

   The drawn core, preamp on the left, hysteresis stage on the right and
   output stage beside its top.

7 Model
=======

``model/kistra.sv`` is a real-number SystemVerilog model of the whole IP,
with ``vdd`` and ``vin`` as reals, ``code[3:0]``, ``en``, ``out`` and
``ready`` as logic, and the supply current as the real output ``idd``. It instantiates the decoder's
RTL to pick its tap, so the logic bench tests the decoder inside it. The
tap k = code + 1 sits at

    V_tap = VDD k / 48 − I_in R(k),   R(k) = R_seg k (48 − k) / 48 + R_sw,

with the input current I_in into ``inn`` across the tap's impedance. The
trip points lie at V_tap + V_os(V_tap) ± V_hys(V_tap) / 2, with offset and
hysteresis each a quadratic in the tap voltage. A decision falls due when
the time spent beyond a trip point, each interval divided by the delay at
its overdrive, sums to one, with the delay

    t(V_od, d) = (t_min + t_scale (10 mV / V_od)^n) (1 + s min(1, max(0, (d − 30 mV) / (d_far − 30 mV))))

for each edge, where d is the depth of the state being left, the farthest
that ``vin`` went beyond the other trip point while in it. A near step, from
30 mV beyond the other trip point, takes the first factor alone, and a step
from the end of the input range takes up to 1 + s times as long.

While ``en`` is low, ``out`` and ``ready`` are low and ``idd`` is the standby
current. From a supply of 0.4 V up to 1.1 V, ``out`` and ``ready`` are low
until the IP is awake. The latch is released T_release and ``ready`` rises
T_wake after ``en`` rises or the supply enters 0.95 to 1.1 V, whichever
comes later, and the latch decides from its low state. Once awake, ``out``
is unknown when the code selects no single tap, when the tap lies outside
the input range, and when ``vin`` lies below 0 V or above VDD + 0.3 V, where
no transistor run has characterised it. After an unknown output the model
stays unknown while ``vin`` lies inside the hysteresis band, and its first
decision falls due one near delay after ``vin`` leaves it. Below 0.4 V, above
1.1 V or with ``en`` unknown, ``out`` and ``ready`` are unknown. Outside the
supply range ``idd`` counts the string alone.

The ``model`` bench fits every parameter at each corner from runs of the
core with the reference, of the ladder with the decoder, and of the
reference alone, never from the whole IP. Offset and hysteresis come from
static trip points at inn = 0, 1/8, 1/4 and 3/8 of VDD, the near delay from
steps of 5, 20 and 50 mV and the depth term from a far step of 10 mV, all
at the code 8 tap, the input range from the ``icmr`` method, the segment
from the string current and the switch as the mean of the rest of each
tap's resistance. The bench then runs the model in Icarus and compares its
static trip points and its delays with the transistors, at a common mode
and at overdrives that the fit leaves out. The table gives its figures and
the main parameters at each corner.

=====================================  ==========  ==========  ==========
Figure or parameter                    ss_cold     tt          ff_hot
=====================================  ==========  ==========  ==========
Trip point against the whole IP (mV)   0.104       0.105       0.378
Hysteresis at the code 8 tap against   0.0004      0.003       0.068
the core (mV)
Delay against the core, near 10 mV     2.38        2.41        2.90
and far 20 mV, worse (%)
Hysteresis at 0 V (mV)                 9.86        11.95       15.80
Offset at 0 V (mV)                     −0.002      −0.002      −0.086
Rise delay, t_min (us)                 0.869       0.782       0.634
Rise delay, t_scale (us)               1.793       1.577       1.381
Rise delay, n                          0.884       0.865       0.802
Rise delay, s                          0.214       0.207       0.222
Rise delay, d_far (mV)                 173         182         199
Fall delay, s                          0.274       0.275       0.325
Fall delay, d_far (mV)                 217         257         336
Reference and core current (uA)        1.601       2.017       2.814
Standby current (nA)                   0.105       0.125       1.25
Latch release after ``en`` (us)        9.64        2.71        1.36
Ready after ``en`` (us)                28.73       13.70       9.27
Segment R_seg (kOhm)                   227.8       205.9       182.6
Switch R_sw (kOhm)                     8.55        5.38        4.19
Input current I_in (pA)                −7.82       −5.54       −2.07
=====================================  ==========  ==========  ==========

The specification holds the trip point to 3 mV of the extracted transistors
at codes 0, 8 and 15 at typical, both directions. The project's own rows
hold the hysteresis at the code 8 tap to 0.2 mV, the delay to 10 % and the
model's defaults to the typical fit within 0.1 %, and the bench fails when
its search of the model's trip points lies more than 0.1 mV from the static
ones. The largest trip point error, 0.38 mV at ff_hot, is at code 0, whose
tap (23 mV at 1.1 V) lies where the core's hysteresis falls from 15.86 mV at
0 V to 14.73 mV at 0.14 V, a bend that the quadratic follows only roughly.
The depth term grows only up to the depth of the far step that fixed it, so
a step from deeper still, such as the fall at code 0 from the top of the
range, may read a few percent fast. The switch resistance rises with the
tap voltage (from 3.3 to 11.9 kOhm at tt in ``model``), which the constant
term leaves out.
At an input current of a few pA this moves a trip point by less than
0.1 uV. The model takes one input current, the mean of the two states at the
code 8 tap, while the ``iin`` bench reports the larger state.

8 Application notes
===================

8.1 Photodetector channel
-------------------------

In the oximeter's receiver each photodetector feeds a transimpedance
amplifier, a preamplifier, a filter and a demodulator, whose output follows
the light returning from the tissue. KISTRA watches that output against a
threshold set by the code, and its output flags when the signal crosses it.
Sixteen of these comparators, one per code, form a 4-bit flash converter for
one channel. Because every KISTRA draws its own reference and string current,
sixteen of them take about 34 uA at typical, and about 2 nA with ``en``
low.

The input should come from a source of 100 kOhm or less, as in every bench.
The input current is under 0.2 nA at 70 C on the extracted core (2.49 nA on
the schematic), so a source of 100 kOhm shifts a trip point by under 0.3 mV.
The delay grows as the overdrive falls (section 5), from about 1.4 us at
50 mV to 4.6 us at 5 mV at ss_cold, so the comparator suits a demodulated
signal rather than the 10 to 50 kHz carrier itself. The hysteresis of 10 to
16 mV keeps noise and interference smaller than that from toggling the
output near the threshold.

8.2 Supply, enable, code and start-up
-------------------------------------

The supply must lie between 0.95 and 1.1 V. ``out`` is held low from a
supply of 0.4 V up until ``ready`` rises, on a supply ramp with ``en`` high
as on ``en`` rising with the supply up, and is a settled decision whenever
``ready`` is high, so logic may read ``out`` whenever ``ready`` is high and
need not time the wake itself. ``ready`` rises at most 28.7 us after ``en``
at the three corners (section 4.2). With ``en`` low the IP draws only leakage
(section 4.2), and ``en`` may be toggled at any time. A re-enable after a
short low starts the reference from zero as a long one does. The code is static CMOS
from ``vdd`` and should change only between decisions. The trip points
were measured with the code held, and a decision right after a code change
was not characterised. Codes select taps from VDD/48 to VDD/3, so every tap
lies inside the input range at every corner.

8.3 Using the model
-------------------

The model runs in Icarus Verilog (``iverilog -g2012``) and in Verilator
(``--binary --timing``). Its parameter defaults are the typical fit, and
``model_parameters.txt`` in each run folder of the ``model`` bench gives the
fit at that corner. Verilator has no unknown state, so an unknown output of
the model reads as 0 there.

9 Items not met
===============

The items below stand in the project's pending list and are printed by
every sign-off run.

- The stretch row of the specification asks 1.5 uA of supply current at
  typical. The IP draws 2.14 uA.
- At ff, 1.1 V, 70 C with high resistors and capacitors, a crossing of the
  ranges outside the sign-off corners, the slowest of 30 mismatch samples
  takes 5.665 us against the project's own 5 us, and 10 of the 30 exceed
  5 us (``make crossings``). Any reference current of the form V/R falls
  there to about 0.72 of its ff_hot figure. The nominal part at that
  crossing takes 4.84 us.
- In the IP at code 15, a step of ``vin`` from 0 V couples into the
  string's tap through the ``inn`` wells, and some of 30 mismatch samples
  at ss_cold take over the project's own 5 us (section 4.2). No bench of
  the project measures the delay of the whole IP.
- ``signoff`` words every transistor row of ``signoff/kistra.toml`` as met
  "on the schematic", although its run folders simulate the extracted
  core. The source column of this datasheet gives the netlist of each
  figure.
