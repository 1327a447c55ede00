===================
KISTRA design notes
===================

1 Design
========

KISTRA compares ``vin`` with tap ``code + 1`` of a 48-segment res_high_po
string across the supply and drives a CMOS output that is high when ``vin``
is above the tap. Every block is at transistor level. The core (preamp,
hysteresis stage and output stage) is drawn in Magic and simulated from its
extracted netlist in every sign-off run (section 1.6). The reference, the
ladder, the decoder and the ready leaf ``kistra_ready`` are simulated from
their schematics, with estimated wire loads at the top level. The pin ``en``
cuts every supply path, and ``ready`` tells when the IP can decide
(section 1.7).

1.1 Reference
-------------

The reference adds two currents into one pfet_01v8_lvt diode of three
W = 4, L = 2 units on ``vbp``. The first is set by the threshold of a sense
nfet_01v8_lvt (two units of 4/2) across 44 res_high_po segments of 0.35 by
92 um (about 4.1 MOhm), held there by a follower. It falls on fast, hot
parts and rises on slow, cold ones. The second is the PTAT current of a
small beta multiplier with a 1:8 nfet_01v8_lvt core over 68 segments (about
6.3 MOhm), copied into the same diode by nfet_01v8_lvt mirrors. The blend
keeps the unit current at 46.6 nA at tt, 39.7 nA at ss_cold and 56.6 nA at
ff_hot, so the whole IP draws under 3 uA at every corner and the delay
stays under 5 us where the threshold current alone is least (section 5,
notes 43 and 46 to 49). A unit mirror of ``vbp`` feeds an nfet_01v8_lvt
diode of W = 4, L = 4, whose gate ``vbn`` the ready detector copies. The
preamp tail is built of the same unit, and every other current source of
the core is a copy from the same ``vbp``. A weak pfet_01v8_hvt pull-up and
an nfet_01v8_lvt mirror of ``vbn`` form the start-up, which pulls ``vbp``
and the multiplier's mirror down until both conduct, and a pull-up from
``vbp`` keeps the multiplier from resting off while the threshold loop
runs. A MIM capacitor of 56 by 56 um (6.3 pF) from ``vbp`` to the block's
supply, and one of 1.25 pF on the multiplier's mirror gate, hold the Vsg of
every mirror through a supply step (section 5, note 45).

1.2 Preamp
----------

The preamp tail is six reference units (267 nA at tt). The DTMOS pair is
pfet_01v8 at L = 0.15 um, each side two halves of W = 40 um, and each half is
its own instance with its well tied to its own gate. The nfet_01v8_lvt loads
(W = 16, L = 2, two units of W = 8) take their gates from a shift device of
the same size, biased by about 18 nA from a pfet_01v8_lvt of W = 8, L = 6
(two units of W = 4).

The loads run in triode. In weak inversion the drain of a load settles where
e^(Vd/Ut) = 1 + (I_L/I_b)(W_S/W_L), which puts it near 2.5 Ut, 59 to 76 mV
over the corners and common modes (section 3.3), about 0.3 V below the load
gates. A copy of a load at its own size and gate then carries the pair
current plus a fixed share of the shift current, I_b (1 + W_L/W_S), so the
copy is linear in the pair current and the triode adds an offset current
only. Holding the drains this low keeps the pair out of deep triode and its
drain junctions off with its inputs at 0 V.

1.3 Hysteresis stage
--------------------

Each load is copied 1:1 by an nfet_01v8_lvt of its own size, four units of
W = 4, L = 2, into a fold node. Two pfet_01v8_lvt of the shift bias's size add back the shift current
that the copy carries, so the fold diode (two pfet_01v8_lvt units W = 2,
L = 8) carries the pair current alone. Eight units copy four times the fold
current into the latch node.

The latch is nfet_01v8 of standard threshold, with seven diode units and eight
cross-coupled units a side, W = 0.5, L = 8. It trips when the currents into
its two nodes reach the ratio 8/7, so the hysteresis is about 2 K ln(8/7),
where K is the input voltage that moves the pair currents by a factor e
(about 45 mV at tt, which is n Ut with n near 1.7 for a DTMOS device at
L = 0.15 um). An nfet_01v8 latch was chosen because its threshold stays
above 0.46 V at every corner, so the off side is off while the
cross-coupled device holds the four thermal voltages that it needs, and its
mismatch slope is the lowest of the kit's 1.8 V devices. Section 3.2 gives
the trip ratios of both kinds of latch.

1.4 Output stage
----------------

The output stage copies one latch diode unit of each side. The ``hp`` copy
drives a pfet_01v8_lvt mirror (W = 1, L = 1 in two units of W = 0.5, small
so that its gate node swings fast) that pulls ``out`` up, and the ``hn`` copy
pulls ``out`` down. One
side of the latch is off once it has decided, so only the pull-up branch
draws current, and only while ``out`` is high.

1.5 Decoder
-----------

The decoder is ``rtl/kistra_decoder.sv``, synthesised by Yosys to
sky130_fd_sc_hd cells and netlisted with every power and body pin on the IP's
own ``vdd`` and ``vss``. The same RTL runs inside the real-number model in
the ``logic`` bench, and goes through the kit's stock OpenROAD flow in the
``flow`` bench (``flow/config.mk`` and ``flow/constraint.sdc``), at the
kit's slow and fast Liberty corners with a virtual clock. Section 4.3 and
section 7 of the KISTRA datasheet give their figures and the model's
equations.

1.6 Layout
----------

The core is drawn by four short Magic Tcl scripts in ``layout/``, one for
each block and one that places the blocks and wires them, which share three
drawing primitives and a generator call in ``layout/draw.tcl``. Each script
places
the kit's device generators and paints its wires at explicit coordinates.
``make layout`` runs them and writes ``build/layout/kistra_core.mag`` and
``.gds``. The blocks use li1, met1 and met2 inside, and bring every port to a
met3 pad in one row along their top edge. The core runs one met3 track per
net above the blocks and rises to each pad on met4, and it labels its ports
on those tracks (``vdd``, ``vss``, ``vbp``) and at the top of their risers
(``inp``, ``inn``, ``out``). The preamp and the hysteresis stage stand side
by side, and the output stage sits beside the top of the hysteresis stage,
next to its ``hp`` and ``hn`` pads. The core measures 139.5 by 83.0 um
(11578 um²). The three blocks take 5420 um² of it, and the rest is the
routing channel and the space above the preamp.

The preamp has three rows. The table lists the order of the units in each,
from left to right, where D is a dummy.

=========================  =====================================================
Row                        Units
=========================  =====================================================
Tail and shift bias        D T N T P T T P T N T D, one n-well at ``vdd``
DTMOS pair                 D MIP1 MIN1 MIN2 MIP2 D, six n-wells
Loads and shifts           D MSN MSP MLN MLP MLP MLN MSP MSN D, p-tap rings
=========================  =====================================================

T is a tail unit (W = 4, L = 2), and N and P are the halves of MBN and MBP
(W = 4, L = 6). Each pair half is one device of eight 5 um fingers in an
n-well of its own, whose n-tap ring is joined to the half's own gates, and
each end dummy stands in a well of its own with every terminal at ``vdd``
(KISTRA design review, finding 7). The loads MLN and MLP take the four middle
places as A B B A, with source and drain mirrored about the centre. The two
drain tracks of the pair run the same length and carry 37.6 fF each in the
block's extraction.

The hysteresis stage has five columns. The add-back sources stand as
D MKP1 MKN1 MKN2 MKP2 D, and the twenty fold units as two columns of ten
with a dummy at each end, each column the other's mirror with the sides
swapped, so that the diodes and copies of both sides share one centre. The
copies stand as D MP MN MN MP MP MN MN MP D in their own p-tap ring, each a
unit of W = 4. The latch has 33 slots of W = 0.5, L = 8 with a dummy at both
ends and one in the centre, since two groups of seven diode units share the
row's centre only about a free slot. Its right half mirrors its left with
the sides swapped. The ``hn`` units are drawn as the mirror image of the
``hp`` units, drains east, which keeps ``hp`` wiring west and ``hn`` wiring
east but makes the two sides conduct in opposite directions. Every drain and
gate is tapped at the end of its unit and runs on a track beside the
column, with nothing over a channel, and grounded tracks lie between
``fold_p`` and ``fold_n`` and between the ``hp`` and ``hn`` buses (section 5,
note 27).

The latch reset MRP and its off twin MRN (nfet_01v8, W = 0.5, L = 0.5) sit
above the latch ring between the ``hp`` and ``hn`` feeds, each the other's
mirror about a p-tap strip under the ``hold`` feed, with drains on stubs of
equal length to their own side. ``hold`` rises on met4 to the core's top
edge like ``inp``, ``inn`` and ``out``. The pair adds 0.53 fF to ``hp`` and
0.36 fF to ``hn``, and leaves the two nodes 0.84 fF apart (48.74 and
49.58 fF) in ``signoff extract signoff/kistra_core.toml kistra_core``.

The output stage has its two NMOS units (W = 0.5, L = 8) in one column as
D MNU MNO D inside a p-tap ring, and its PMOS mirror as D MPD MPO MPO MPD D
in units of W = 0.5, L = 1.

The schematics carry the same units as the layout (section 5, note 29), and
the pair halves are single devices of W = 40 um in the schematic and eight
fingers in the layout, which LVS merges.

1.7 Enable and ready
--------------------

The leaf ``kistra_ready`` holds the enable switch, the ready detector and
the output gate. The enable switch is a pfet_01v8_hvt of 640/0.15 in 64
fingers from ``vdd`` to ``vdda``, which feeds the reference and the core.
Its drop at their current is 0.09 mV at tt and 0.39 mV at ss_cold, and the
reference and its copies share the switched rail, so the drop does not
enter the mirror ratios. The string's own foot switch, an nfet_01v8_lvt of
4/0.5 in ``kistra_ladder``, cuts its current with the same ``en``. While
``en`` is low, ``vdda`` is discharged, ``vbn`` and ``vbp`` are clamped to
``vss`` so that a quick re-enable starts the reference from zero, and the
detector's node is set high.

The detector's node ``sense`` is pulled up from ``vdd`` by sixteen
pfet_01v8_lvt of 0.42/20 in series with their gates on ``vss``, whose
current (3.5 nA at ss_cold, 8.3 nA at tt, 17.5 nA at ff_hot) does not come
from the reference, and pulled down by a copy of the reference's unit diode
on ``vbn``. It falls once the reference current passes that threshold, and
a half unit switched in once it has fallen gives the detector a current
hysteresis of one third. The copy reaches ``sense`` through eight
nfet_01v8 of 0.42/10 in series with their gates on ``vdd``. Below 0.5 to
0.7 V of supply that stack passes less than the pull-up, so ``sense`` stays
high until the supply can carry a decision, and since the core's lowest
supply is set by the threshold of its standard-Vt latch devices, the stack
tracks it over the corners. ``hold`` is high while ``en`` is low or
``sense`` is high, and holds the latch's ``hp`` node at ``vss`` through MRP
in the core, so that the latch rests in its low state.

When ``hold`` falls, a copy of ``vbp`` charges a 1.15 pF MIM capacitor through
a clip that keeps the reference's start-up kick from cutting the delay
short. Two skewed inverters read the ramp. The first opens the output gate
(two nfet_01v8_lvt of 1/0.5 on ``out``, one gated by ``hold``), and the
second raises ``ready`` 4.3 to 5.1 us after ``out`` has decided at the three
corners (``wake``), so ``out`` is a settled decision whenever ``ready`` is
high. The delay also covers the string, whose taps rest at ``vdd`` while
``en`` is low and settle from there after it rises (note 51). Every logic device is
pfet_01v8_lvt of 0.42/2 or nfet_01v8_lvt of 0.42/1, so the gates work from
0.4 V of supply and leak little, and 50 fF MIM capacitors from ``vdd`` hold
``sense``, ``hold`` and the gate high during a fast supply ramp at
ss_cold, before the lvt stack can.

2 Departures from the plan
==========================

Each line below gives a place where the design differs from the plan, and
why.

- The preamp loads have shifted gates, because plain diode loads put the pair
  into triode with its inputs at 0 V (section 5, note 1).
- The second stage is an nfet_01v8 latch fed through a PMOS fold, where the
  plan had nfet_01v8_lvt mirrors into a pfet_01v8_lvt latch. The mirrors
  copied with a ratio that moved with the state, and the pfet_01v8_lvt latch
  lost most of its ratio on fast PMOS at 70 C (section 5, notes 13 and 14).
  The change was reviewed as findings 24 on in the KISTRA design review.
- The reference sets its current from the threshold of an nfet_01v8_lvt
  over a resistor, blended with a PTAT share from a small beta multiplier,
  where the plan has a beta multiplier alone. The beta multiplier's current
  spread by about 2 between ss_cold and ff_hot, which put the supply over
  3 uA at ff_hot while the delay was set at ss_cold (section 1.1, and
  section 5, notes 43 and 49). The change was reviewed as findings 61 on in
  the KISTRA design review.
- The supply current at tt is 2.14 uA (``supply`` in the sign-off run)
  against the planned 1.16 uA.
  Section 4 gives what it buys. The stretch row of 1.5 uA is missed and
  listed as pending.
- The ladder is 10 MOhm (0.1 uA) instead of 2.5 MOhm, which pays for part
  of the core's current and keeps the supply current under 3 uA at ff_hot
  (section 4).
- The hysteresis centre is about 11.9 mV at tt, above the planned 9 mV, so
  that 3 sigma of mismatch stays above 4 mV at ss_cold, where the hysteresis
  is lowest.
- The reference mirror and the tail are built from W = 4, L = 2 units, and
  ``vbp`` is decoupled to the switched supply by 6.3 pF (section 5, notes
  19, 24, 28 and 45).
- One pfet_01v8_hvt header of 640/0.15 cuts the reference and the core
  together, where the plan sketches a switch of 4/0.15 in each path. At the
  2 uA of the core a switch of 4/0.15 would drop about 80 mV at ss_cold,
  and one header feeding both keeps the mirror ratios free of its drop
  (section 1.7).
- The ready detector's threshold is the current of a stack of sixteen long
  pfet_01v8_lvt, and the detector also waits for a supply at which the
  core's latch can decide, which the plan does not name (section 5,
  notes 39 and 50). At tt the latch is released 2.75 us after ``en``
  rises and ``ready`` rises 9.42 us after it, in the model bench's fit
  (``signoff sim signoff/kistra.toml model --corner tt``).
- The output stage's NMOS copies are nfet_01v8 units like the latch units
  whose current they copy, where the plan names nfet_01v8_lvt.
- The input range reaches above VDD on fast, hot transistors, so the input
  range bench sweeps to 0.3 V above the supply (section 5, note 22).

3 Characterisation runs
=======================

The figures of sections 3.1 to 3.4 come from the make targets named with
them, run before the core was drawn, on the schematics as they then
stood, with single devices in place of the drawn units and estimated wire
loads inside the core. Section 3.7 comes from ``make crossings`` on the
extracted core, and sections 3.5, 3.6 and 3.8 from the sign-off runs
``signoff run signoff/kistra.toml`` and ``signoff run
signoff/kistra_core.toml`` of this revision, on the extracted core, and from
``signoff sim`` of each bench with ``--schematic`` where they say so.

3.1 Pair device
---------------

``make dtmos`` sweeps one pair half (pfet_01v8, W = 40, L = 0.15, well and
gate at 0 V, drain at 0 V) and reads Vsg and the well current where the
channel carries 100 nA. The table gives its output.

======================  ========  ===================
Corner                  Vsg (V)   Junction (nA)
======================  ========  ===================
tt, 1.0 V, 27 C         0.282     0.067
ss, 0.95 V, 0 C         0.384     0.089
ss, 0.95 V, 70 C        0.236     0.921
ff, 1.1 V, 70 C         0.133     0.071
======================  ========  ===================

The junction carries under 1 % of the channel current at every corner, so the
short pair keeps its junction current far below the 10 nA input-current
limit.

3.2 Latch ratio
---------------

``make latch`` drives two bare latches with one fixed and one slowly ramped
current and reads the ratio at which each trips. The pfet_01v8_lvt latch is
the first cut's (eight diode and nine cross-coupled units of W = 2, L = 4,
designed ratio 1.125). The nfet_01v8 latch is the present one (seven diode
and eight cross-coupled units of W = 0.5, L = 8, designed ratio 8/7 =
1.143). The table gives the trip ratios.

======================  ================  ================
Corner                  pfet_01v8_lvt     nfet_01v8
======================  ================  ================
tt, 1.0 V, 27 C         1.102             1.140
ss, 0.95 V, 0 C         1.112             1.140
ff, 1.1 V, 70 C         1.049             1.140
fs, 0.95 V, 70 C        1.012             1.140
======================  ================  ================

The pfet_01v8_lvt threshold falls to about 0.19 V at fs, 70 C. The
cross-coupled device needs about four thermal voltages of Vsd at the trip,
and the off-side devices then see that much Vsg and conduct, so the latch
trips early. The nfet_01v8 latch holds its ratio within 0.02 % over the
four corners. The same run with units of L = 6, made for note 30 of
section 5, tripped at 1.132 to 1.133.

3.3 Preamp gain and load drains
-------------------------------

``make preamp`` holds ``inp`` 2 mV above and then 2 mV below ``inn`` at three
common modes, with the reference and the whole core, and reads the change of
``outp`` less ``outn`` and the load drains. The table gives its output. The
drains are those of the first state, and the two sides differ by about 1 mV.

========  ==========  ===========  ==============  =========
Corner    CM (V)      Gain         Drains (mV)     Tail (V)
========  ==========  ===========  ==============  =========
tt        0           0.634        66.7 to 67.7    0.273
tt        0.225       0.627        65.7 to 66.8    0.477
tt        0.45        0.617        64.6 to 65.6    0.681
ss_cold   0           0.670        61.3 to 62.5    0.364
ss_cold   0.2         0.663        60.4 to 61.6    0.551
ss_cold   0.4         0.654        59.2 to 60.3    0.738
ff_hot    0           0.568        74.8 to 75.8    0.145
ff_hot    0.275       0.596        73.8 to 74.8    0.380
ff_hot    0.55        0.585        73.0 to 74.0    0.619
========  ==========  ===========  ==============  =========

The differential gain into the load gates is 0.57 to 0.67 at every corner
and common mode. The latch sees the ratio of the load currents, not this
voltage gain. The load gates move by n Ut per factor e of current, so the
voltage gain is only the ratio of the load's slope to the pair's.

3.4 Hysteresis stage headroom
-----------------------------

``make headroom`` runs the reference and the core at ss, 0.95 V, 0 C with the
inputs 30 mV apart about 0.2 V, once in each state. The lower fold node, the
drain of an nfet_01v8_lvt copy, sits at 0.267 V, and the conducting latch
node at 0.691 V, which leaves 0.259 V to the pfet_01v8_lvt copies that feed
it. Both copies keep more than twice the four thermal voltages that they
need.

3.5 Mismatch
------------

The sign-off run simulates the ``offset`` bench on the extracted core with 30
fixed-seed samples at tt, ss_cold and ff_hot. The table gives the spread of
the offset and of the hysteresis over the samples.

=========  ===============  ===============  ===============  ===============
Corner     Offset sigma     Offset 3 sigma   Hysteresis       Hysteresis
           (mV)             (mV)             range (mV)       3 sigma (mV)
=========  ===============  ===============  ===============  ===============
tt         4.35             −12.28 to 13.79  8.25 to 14.60    7.28 to 16.68
ss_cold    4.22             −11.91 to 13.42  6.42 to 12.34    5.47 to 14.27
ff_hot     4.43             −12.56 to 14.01  10.91 to 17.43   9.93 to 19.59
=========  ===============  ===============  ===============  ===============

The offset's sigma reads 4.35 mV at tt, against 2.68 mV in the sign-off run
of the revision before the enable leaf and the blended reference. No run
has split the rise between the design change and the draw of the seeds.
``make offset-300`` ran 300 samples at tt on the extracted core of that
earlier revision, outside CI, and gave an offset sigma of 3.83 mV, 3 sigma
−12.03 to 10.96 mV about a mean of −0.53 mV, and a hysteresis of 6.90 to
15.83 mV over the samples. It has not been run on this revision. The
offset holds the specification's 15 mV with about 1 mV to spare at the
upper edge in these 30 samples, and misses the plan's 12 mV target for 3
sigma with the systematic offset (KISTRA design review, finding 4).

The sign-off run also takes 30 samples of the ``delay`` bench at ss_cold and
of the ``supply`` bench at tt, for the own rows ``delay_mismatch`` and
``supply_spread``. On the extracted core the slowest sample takes 4.647 us
with the 50 ns step, and the slowest step of each sample has a mean of
4.08 us and a sigma of 0.28 us. The supply current spreads with a sigma of
0.17 uA about 2.17 uA, so mean + 3 sigma is 2.68 uA. Both spread mostly
with the reference and its copies, since every current of the core is
copied from ``vbp``.

The hysteresis of a part rests on its own latch. A mismatch that scales one
side's current, in the pair, the loads, their copies or the fold, moves both
trip points together and so adds to the offset only. The offset is shared by
the pair, the loads against their copies, and the fold.

3.6 Reference
-------------

The sign-off run's ``startup`` bench loads the reference with the extracted
core and reads its own current at its ground pin. The table gives its
figures. The reference settles within 46.8 us at ss_cold, 3.2 us inside
the 50 us limit, since the blend's multiplier starts from its weak
pull-up (section 5, note 49).

=========  ==============  ===============  =================  ==============
Corner     Current (nA)    Settling (us)    Step p-p (%)       Line shift (%)
=========  ==============  ===============  =================  ==============
tt         242.9           21.6             0.75               1.79
ss_cold    210.2           46.8             0.98               2.39
ff_hot     305.6           15.0             0.59               2.78
=========  ==============  ===============  =================  ==============

The line shift is the lasting change of the current after a 5 % supply step,
which the channel-length modulation of the mirror sets. It gates
nothing. Most of the shift happens within the step's edge, because the
decoupling capacitor carries the step to the mirror gates, and what follows
in the 40 us after the edge stays under 1 % peak to peak.

3.7 Crossings
-------------

``make crossings`` runs ``startup``, ``decide``, ``hyst``, ``delay``,
``icmr`` (at the 0.95 V crossings), ``iin`` (at the 70 C crossings),
``supply``, ``standby``, ``wake`` and ``powerup`` at the crossings of the
specification's ranges, with the specification's limits and the project's
enable and supply rows as rows, on the extracted core and with the delay
bench's 50 ns step. The first run on the frozen design was cut short by a
restart of the machine, and the second read ``ready_error`` 1 at ff, 1.1 V,
70 C with high passives, which note 51 mended. The run of the mended design
ended SIGNOFF FAIL on ``delay_mismatch`` alone, which stands in the pending
list. The first table gives the worst figure of each decision bench at each
crossing.

=======================  =====  =======  ========  ========  =========  ======
Crossing                 Dec.   Hyst.    Delay     Headroom  Low edge   Iin
                                (mV)     (us)      (V)       (V)        (nA)
=======================  =====  =======  ========  ========  =========  ======
ss, 0.95 V, 70 C         0      10.61    3.93      0.07      −0.21      0.18
ss, 1.1 V, 0 C           0      10.44    3.45
ff, 0.95 V, 0 C          0      12.45    3.59      0.08      −0.31
ff, 0.95 V, 70 C         0      14.02    4.49      −0.12     −0.11      0.04
sf, 0.95 V, 70 C         0      11.38    4.32      0.05      −0.21      0.17
sf, 1.1 V, 0 C           0      10.91    3.73
fs, 0.95 V, 70 C         0      12.47    3.79      −0.08     −0.12      0.04
fs, 1.1 V, 0 C           0      12.23    3.16
ss, res and cap low      0      9.90     3.33      0.24      −0.39
ff, res and cap high     0      14.42    4.84                           0.04
=======================  =====  =======  ========  ========  =========  ======

The hysteresis column gives the least of the three common modes, and the
largest (16.35 mV) is at ff with high passives. The delay is the worst of
the near and far steps. At ff, 1.1 V, 70 C with high passives, the slowest
nominal crossing, the run also takes 30 mismatch samples of ``delay``,
whose slowest step is 5.665 us, and 10 of the 30 samples exceed 5 us. That
row is listed as pending (section 5, notes 46 and 49). The next table gives
the supply, enable and reference figures at each crossing.

=======================  ========  ========  ========  =========  =========  ========
Crossing                 Supply    Standby   Wake      Power-up   Start-up   Step
                         (uA)      (nA)      (us)      (%)        (us)       (%)
=======================  ========  ========  ========  =========  =========  ========
ss, 0.95 V, 70 C         2.04      0.19      11.92     3.35       22.3       0.76
ss, 1.1 V, 0 C           2.18      0.13      9.90      5.01       20.4       0.82
ff, 0.95 V, 0 C          2.11      0.12      10.09     2.62       25.8       0.70
ff, 0.95 V, 70 C         2.33      1.17      6.72      5.69       20.8       0.66
sf, 0.95 V, 70 C         1.74      0.39      10.29     0.86       25.4       0.84
sf, 1.1 V, 0 C           1.88      0.14      8.69      0.79       23.0       0.89
fs, 0.95 V, 70 C         2.93      1.92      9.11      3.38       31.8       0.56
fs, 1.1 V, 0 C           2.75      0.16      6.69      5.84       17.3       0.67
ss, res and cap low      2.27      0.11      20.09     3.50       37.5       0.80
ff, res and cap high     2.28      1.30      8.62      2.20       23.8       0.79
=======================  ========  ========  ========  =========  =========  ========

The supply current comes closest to its 3 uA at fs, 0.95 V, 70 C.
``ready_error`` reads 0 at every crossing, and every row but
``delay_mismatch`` is met at every crossing, so no crossing was added to
``signoff/kistra.toml``. The reference settles within 17.3 to 37.5 us at
the crossings, against 7.4 to 9.7 us in the former crossings run of the
beta multiplier alone, before the enable leaf and the blend.

3.8 Extracted core
------------------

``signoff run signoff/kistra_core.toml`` ended SIGNOFF PASS. Magic's full
rules and KLayout's kit deck found no violation, netgen matched 92 devices
and 7 ports, and the extraction, capacitance only, carries 687.4 fF of
wiring, 269.0 fF of it between ``vdd`` and ``vss``. The core measures 139.5
by 83.0 um (11578 um²). Its row, ``input_range`` at 0.95 V, reads 0.09 V
(tt), 0.24 V (ss_cold) and −0.12 V (ff_hot) against 0.55 V. The table gives
the wiring capacitance of each inner node and port of the core, summed over
every other net, from that extraction.

=================  ==========  =================  ==========
Node               (fF)        Node               (fF)
=================  ==========  =================  ==========
outn               59.7        fold_n             37.8
outp               56.2        drain_n            37.7
vbp                53.9        drain_p            37.7
hn                 49.6        fold_p             37.2
tail               48.7        inp                30.3
hp                 48.7        inn                28.9
up                 3.6         out                3.4
hold               3.1
=================  ==========  =================  ==========

Of the 49.6 fF on ``hn``, 8.9 fF couple to ``hp`` and 32.4 fF go to
ground, and ``fold_p`` and ``fold_n`` couple by 4.1 fF. ``hold`` couples
0.62 fF to ``hp`` and 0.53 fF to ``hn``. ``vbp`` carries 28.0 fF to ``vdd``
and 11.4 fF to ground (section 5, notes 27 and 28, and KISTRA design
review, finding 28).

The next table gives each row's worst figure on the extracted core in the
sign-off run of this revision, and on the schematic and the extracted core
of the revision before the enable leaf and the blended reference. The
schematic figures came from ``signoff sim signoff/kistra.toml BENCH
--schematic`` of each bench at that revision, with the schematics' drawn
units and no wire loads inside the core, and were not made again on this
revision except for the input current, which ``signoff sim`` of ``iin`` at
ss_cold with ``--schematic`` reads as 2.49 nA. Every run simulates the
reference, the ladder and the decoder from their schematics.

=====================================  ===============  ===============  ===============
Row                                    Schematic,       Extracted,       Extracted,
                                       earlier          earlier          this revision
=====================================  ===============  ===============  ===============
supply_current (tt)                    2.258 uA         2.260 uA         2.141 uA
transfer_typical (tt)                  5.96 mV          6.00 mV          6.08 mV
ip_decisions                           0                0                0
input_range (ss_cold)                  0.23 V           0.24 V           0.24 V
low_edge (ff_hot)                      −0.14 V          −0.13 V          −0.12 V
delay (ss_cold)                        3.75 us          4.36 us          4.04 us
delay_mismatch (ss_cold)               4.24 us          5.101 us         4.647 us
hysteresis                             9.59 to 15.41    9.81 to 15.75    9.86 to 15.86
input_current (ss_cold, 70 C)          2.83 nA          0.18 nA          0.16 nA
offset (tt, 3 sigma)                   −9.63 to 9.76    −8.59 to 7.50    −12.28 to 13.79
hysteresis_mismatch                    7.68 to 17.59    7.92 to 16.69    6.42 to 17.43
hysteresis_spread                      6.14 to 18.77    6.62 to 17.51    5.47 to 19.59
supply_spread (tt)                     2.77 uA          2.66 uA          2.68 uA
startup (ss_cold)                      12.0 us          12.1 us          46.8 us
bias_stability                         0.69 %           0.69 %           0.98 %
=====================================  ===============  ===============  ===============

The delay rises by the wiring of ``hp``, ``hn`` and the fold nodes. The
input current falls sixteenfold from the schematic to the extraction, and
the fall lies in the model more than in the layout. Each pair half is drawn
as eight fingers whose inner sources face a gate on both long sides, so the
extraction gives each finger's source about 0.33 um of sidewall beyond its
gate edge, where the schematic's single device counts its whole far side as
sidewall. The kit's pfet_01v8 model gives the sidewall along a gate edge
capacitance but no saturation current (it sets no jswgs), so the 40 um of
gate edge that each drawn half has carries no junction current in
simulation. A DC run of one half at ss, 0.95 V, 70 C with Vsg of 0.25 V,
not kept in the project, gave 1.32 nA of well current with the schematic's
junction and 0.09 nA with the extracted fingers. The schematic's figure,
which counts the whole perimeter as sidewall, is the bound to trust, and
it also holds the 10 nA limit. The offset and hysteresis rows move with the
draws of the 30 samples (section 5, note 30). The earlier schematic's delay
figures were made with the delay bench's former 0.5 us step, which reads a
delay up to 12 % early. The earlier extracted delay under mismatch missed
its own row by 0.10 us (KISTRA design review, finding 27). The threshold
reference brought it to 3.88 us, and its blend with the PTAT share to
4.647 us (section 5, notes 43 and 49), which meets the 5 us row but not the
aim of 4.5 us. The start-up and the step ripple rose with the blended
reference (section 5, note 49).

4 Supply current
================

The sign-off run reads 2.14 uA at tt, 1.0 V, code 8, on the extracted core
(``supply``), 1.71 uA at ss_cold and 2.97 uA at ff_hot. The ``model`` bench
at tt splits off the string, 0.101 uA, and the ready leaf's own running
current, 8.6 nA, and the ``startup`` bench reads 242.9 nA in the reference's
own branches. An exploratory operating point of the reference and the core
at tt from before the core was drawn and before the blended reference, with
the input 30 mV above the threshold, which is not kept in the project,
split the core's current as the table gives. It was not made again on this
revision.

==========================  ===========
Branch                      Current
==========================  ===========
Preamp tail                 267 nA
Shift bias                  35 nA
Load copies into the fold   360 nA
Latch                       1161 nA
Output pull-up branch       106 nA
==========================  ===========

The current buys speed. On the extracted core the delay 10 mV beyond the
static trip points is 4.04 us at ss_cold, the slower of the near step and
the step from the end of the input range, against the 5 us limit, where the
first cut took 5.12 us on the near step. The latch's off node must climb
about 0.6 V on the excess current before the latch regenerates, so its
speed scales with the latch current over its node capacitance, and the
latch devices cannot shrink without raising the hysteresis spread under
mismatch. The drawn wiring costs about 0.36 us of it at ss_cold
(section 3.8).

5 Design failures
=================

Each note gives a failure met on the way, its cause and its fix. The figures
in notes 13 to 18 and 25 come from exploratory runs of candidate netlists,
static DC sweeps and steps like those of the benches, which are not kept in
the project.

1. With plain diode loads the hysteresis read 34 mV at tt and 65 mV at
   ff_hot with both inputs at 0 V, and the input current failed at 70 C with
   the inputs at 0 V. The load Vgs exceeded the pair's Vsg, so the pair ran
   in triode, lost its gain and forward-biased its drain junctions. The loads
   now take their gates from a shift device, so the pair drains sit near
   2.5 Ut.
2. The first shift device (W = 5) left the drains only about 15 mV lower, and
   its mismatch raised the offset sigma to 7 mV. It is now W = 16, L = 2 like
   the loads.
3. Hysteresis units of pfet_01v8_lvt at L = 2 gave 4.7 mV of hysteresis at
   ff_hot, because drain-induced barrier lowering shifted the current ratio
   of the diode and cross-coupled devices. The units became L = 4.
4. Units of W = 4, L = 4 gave a delay of 7.6 us at ss_cold, because the
   stage's nodes moved slowly on the pair current. The units became W = 2,
   L = 4 with a 1:2 mirror.
5. A ``meas ... at=`` at the last time point of a transient found nothing.
   Every bench runs 2 us past its last reading.
6. The start-up pull-up as pfet_01v8 W = 0.42, L = 20 fell in a model bin
   that gave a wrong slow-corner current. It is now L = 8.
7. The start-up bench showed ringing on the meter current after the kick
   with trapezoidal integration. It uses gear integration.
8. The start-up kick was slow at the fast, cold crossing. The pull-down
   (MS1) is now lvt, so a low start level already conducts, and the vbn
   mirror (MS3) is L = 4, so it stays weak while vbn floats.
9. Yosys writes constant bits as the strings 0 and 1, which Tcl reads as
   numbers. The decoder netlister treats bit numbers 0 and 1 as constants
   and fails on any cell pin tied to one.
10. Synthesis hung in abc with a long TMPDIR, so the Makefile runs Yosys
    with TMPDIR=/tmp.
11. In the headroom run a measure named ``out`` shadowed the node of the
    same name, so ``v(out)`` in the second pass of the loop read a one-point
    vector and the measure fell out of its interval. Measures in that deck
    carry a ``_v`` suffix that no node uses.
12. The benches read trip points on ramps of 0.25 to 0.5 mV/us, which put
    each trip point 2 to 3 mV outside the static one, so the first cut's
    hysteresis read 8.1 to 11.5 mV while the static one fell to 1.6 mV at
    fs, 0.95 V, 70 C. Every trip-point bench now ends on a 5 uV/us approach
    and repeats it at half the rate.
13. The first cut's 1:2 nfet_01v8_lvt copies into the pfet_01v8_lvt latch sat
    near 0.45 V on the conducting side and near VDD on the other, and an
    nfet_01v8_lvt of W = 16, L = 2 carries 10 % more at 0.85 V than at
    0.5 V, which ate most of the 1.125 ratio. The copies now feed a fold
    whose node stands still.
14. The pfet_01v8_lvt latch alone, driven by ideal sinks, still tripped at
    1.08 at fs, 0.95 V, 70 C, and cascoded copies left the whole stage at
    1.3 mV of hysteresis there, because the pfet_01v8_lvt threshold falls to
    0.19 V. The latch is now nfet_01v8.
15. The first nfet_01v8 latch (four diode and five cross-coupled units)
    gave 20 to 29 mV of hysteresis, because K is about 45 mV rather than
    the 26 mV of an ideal DTMOS pair. The ratio is now 8/7.
16. With units of W = 1, L = 8 and the latch at 220 nA a side the delay at
    ss_cold was 7.8 us, because the off node climbs about 0.6 V on the
    excess current alone. The latch runs at 3.5 times the pair current.
17. A W = 4, L = 16 shift bias carried about 1 nA where a W = 2, L = 4
    device of the same W/L carries 6 nA, because the long pfet_01v8_lvt has a
    higher threshold, and the drains rose to 0.11 V. The shift bias is a
    W = 8 device whose length sets its current, L = 6 with the present
    reference.
18. With a shift bias of W = 2, L = 4 (6 nA) the rising delay from 200 mV
    below the trip point was 5.6 us at ss_cold, because the load gate on the
    side that had been off charges on the shift current alone. The shift
    bias was raised to about 18 nA, and the delay bench now also steps from
    the ends of the input range (note 25).
19. The stability window opened at the end of the supply step showed 1.1 to
    1.95 % with the core as load. Decoupling ``vbp`` to ``vdd`` with 3.5 pF
    left the slow line shift in the window and 0.45 pF let the wire load
    pull Vsg, so the capacitor is 2.07 pF. A cascoded mirror cut the line
    shift but coupled the step into ``vbn``, and two-finger core devices
    shifted the current through the narrow-width effect, so neither was
    kept. The bench reads the reference's ground pin, because its supply pin
    carries the charge that the capacitor passes on to the core's gates in
    the window's first point.
20. A DC sweep through a latch lost its branch where ngspice fell back to
    gmin stepping, and the latch run read a trip ratio below one. The latch
    run ramps its current in a transient instead.
21. The stability bench read 0.52 % at ss_cold with the 20 fF wire estimate
    on ``vbp`` and the first reference, and 0.85 % at ff_hot with 40 fF, so
    the figure must be read again when ``vbp`` is drawn.
22. The core still decides with both inputs at VDD on fast, hot transistors,
    so an icmr sweep that stopped at VDD found no upper edge. The sweep goes
    0.3 V above VDD, where it fails 0.12 V above the supply at ff_hot.
23. The first revision of the rebuilt schematics had every PMOS with its
    drain and source labels swapped, because the labels were placed as for
    the NMOS symbol, whose drain is at the top. The devices are symmetric and
    their junction areas equal, so the figures did not move, but the
    netlist read wrong. The labels now follow each symbol's pins.
24. The reference mirror of W = 2, L = 1 units spread the supply current
    with a sigma of 0.28 uA over mismatch, and units of W = 8, L = 4 cut
    that to 0.11 uA but coupled the supply step into ``vbn`` through their
    larger drain and gate-drain capacitance, so ``bias_stability`` read
    0.91 % at ss_cold, and 0.75 % with a 2 pF capacitor from ``vbn`` to
    ground. Units of W = 4, L = 2 read 0.68 % with a spread of 0.18 uA, and
    the ladder was raised to 5 MOhm so that mean + 3 sigma of the supply
    current stays under 3 uA.
25. The review of the rebuilt stage found the delay from an input held at
    the end of the range 0.6 to 0.8 us longer than from 30 mV beyond the
    trip point, so that 5 of 30 samples at ss_cold passed 5 us. The tail and
    reference units were made larger against mismatch, the latch copy raised
    to four times the fold, the output mirror shrunk to W = 1, L = 1 and the
    latch units shortened to L = 8, and the delay bench and its own row over
    30 samples at ss_cold now take steps from the ends of the range.
26. The measures inside the loops of ``iin``, ``decide``, the headroom run
    and the preamp run had no mark, so a measure that found nothing would
    have kept the previous step's value, and ``icmr`` marked a missing output
    with 1e9, which read as a high level. Every such measure now starts from
    a mark that fails, and the figure scripts reject an output level that
    was never measured.
27. The first drawing of the hysteresis stage strapped each unit's drain in
    met1 across its own 8 um channel to a track over the unit's middle, ran
    the ``hp`` and ``hn`` tracks the full height of three columns, and laid
    the channel buses of each differential pair side by side. Its extraction
    carried 30.8 fF from ``hp`` to ``hn`` and 20.3 fF from ``fold_p`` to
    ``fold_n``, and about 80 fF on each of the four nodes. On the extracted
    core the delay at ss_cold was 4.97 us, and the slowest of 30 samples
    took 5.86 us against 5 us. Runs of that extracted netlist with
    capacitors removed, not kept in the project, gave 3.77 us without any
    wiring, 3.98 us without the wiring of ``hp`` and ``hn``, and 4.34 us
    without the two couplings alone. The stage was redrawn: every drain and
    gate is tapped at the end of its unit, the kit's gate strip along the
    whole gate is left off, the tracks run beside the columns, and grounded
    tracks separate the two sides. The couplings fell to 6.45 and 4.08 fF
    and each node to about 38 fF, and the delay to 4.11 us with 4.98 us in
    the slowest sample (section 3.8). This is the first recorded attempt on
    the extracted delay.
28. On the extracted core ``bias_stability`` read 0.95 % at ff_hot, where
    the schematic had read 0.60 %, because the drawn ``vbp`` wiring adds
    about 14 fF to ground and couples to nodes that move with the supply,
    while the 2.07 pF capacitor holds it to ``vdd``. The same extracted run
    with the ``vbp`` wiring removed read 0.60 %. The capacitor is now 40 by
    40 um (3.2 pF), which reads 0.61 % (tt), 0.70 % (ss_cold) and 0.70 %
    (ff_hot) on the extracted core. 46 by 46 um read 0.70 % at ss_cold too,
    where the slow line shift sets the figure, and settles later.
29. The first drawing split the loads, shifts, copies, shift biases and the
    output mirror into units narrower than the schematic's single devices,
    which LVS merges but which simulate differently through the narrow-width
    effect. The supply current at tt fell from 2.42 uA on the schematic to
    2.26 uA on the extracted core, and the fold and latch currents with it,
    which is part of the 3.44 to 3.77 us rise of the delay without wiring in
    note 27. The schematics now carry the units as drawn and read 2.26 uA.
30. With the redrawn stage (note 27) and the 3.2 pF capacitor (note 28) the
    slowest of 30 samples at ss_cold took 4.998 us against 5 us, with latch
    units of L = 8. Runs of the extracted netlist with the latch units
    changed, not kept in the project, gave 3.98 us at L = 4 (before the
    redraw, against 4.97 us) and 3.77 us at L = 6 (after it, against
    4.11 us), but L = 4 on the schematic as it then stood spread the
    hysteresis at ss_cold to 3.94 mV at 3 sigma. Two further recorded
    attempts drew the latch and output units shorter, in the schematics and
    the layout scripts alike, and ran the whole sign-off or the mismatch
    benches on the extracted core. At L = 6 the delay at ss_cold fell to
    3.68 us and the slowest sample to 4.49 us, but the hysteresis reached
    20.008 mV at 3 sigma above its mean at ff_hot and the offset 3 sigma
    11.6 mV at tt. At L = 7 the slowest sample took 4.59 us, and the
    hysteresis again reached 20.009 mV at ff_hot, and the offset 3 sigma
    13.3 mV at tt. These figures did not move in step with the length, which
    points to the spread of a 30-sample statistic, since each drawing's
    extraction numbers its devices afresh. The units are back at
    L = 8, where every row holds, ``delay_mismatch`` by 17 ns once the
    core's tracks were shielded (KISTRA design review, finding 28). Note 31
    gives the fourth change that was tried.
31. A review of the drawn core found the delay under mismatch about 1 %
    short of holding 5 us for every part (KISTRA design review, finding 27).
    Nine fold copies a side instead of eight, drawn and extracted, raised
    the latch current by an eighth and the supply current at tt from 2.26
    to 2.40 uA (mean + 3 sigma 2.88 uA), and moved the delay at ss_cold
    from 4.11 to 4.01 us and the slowest sample only from 4.998 to 4.974 us.
    In 24 of 30 samples the slowest step is the rise from the bottom of the
    range at 0.4 V common mode, where the load gates of the side that was
    off climb on the 18 nA shift current (note 18), which the latch current
    does not help. The change was taken back. A larger shift current, with
    its add-back, is the next step and has not been tried.
32. The first cut of the real-number model checked its supply and start-up
    on a 10 ns evaluation tick only, so its output stayed unknown for up to
    one tick after the start-up time, and the Icarus power-up test of the
    logic bench counted 5 unknown samples. The start-up now ends on a timer
    of its own, started when the supply enters its range, and the decision
    is evaluated at every input change as well as on the tick, with the
    delay integrated over each interval at the overdrive that held through
    it. The power-up test then counts no unknown output.
33. The start-up timer, first written as a process on any change of the
    in-range flag, made Verilator's scheduler stop with "Active region did
    not converge", since it took the process for combinational logic that
    writes what it reads. The process now waits on both edges of the flag,
    and both simulators run the logic bench to the same counts.
34. The model bench, whose steps run at 50 ns, read the core's delay 5 to
    12 % longer than the delay bench, whose steps ran at 0.5 us. The coarse
    step read the decision early, and a 20 ns step gives the same delays as
    50 ns to 0.5 %. The delay bench now holds its steps to 50 ns. At
    ss_cold the nominal delay rose from 4.10 to 4.36 us, within its 5 us
    row, and the slowest of 30 samples from 4.98 to 5.10 us, so
    ``delay_mismatch`` is missed. Its slowest steps are the far steps, the
    rise at 0.4 V from 0 V and the fall at 0 V from the top of the range.
    A fourth attempt shortened the shift devices and their add-back
    sources from L = 6 to L = 4, in the schematics and the layout scripts
    alike, which raised the shift current from about 18 to 33 nA. The
    slowest sample then took 4.99 us and the nominal delay 4.29 us, but the
    hysteresis reached 20.48 mV at 3 sigma at ff_hot and the supply current
    2.89 uA at 3 sigma at tt, since the shorter devices mismatch more and
    their add-back error scales with the shift current. The change was
    taken back. With the far steps bound by the tail current that charges
    the pair's common source, and the supply and hysteresis spreads left no
    room, the row stands in the pending list at 5.10 us.

35. The kit's pfet_01v8_lvt bins stop at L = 20 um, so a detector stack of
    0.42/40 devices found no model. The stack is sixteen devices of 0.42/20
    in series.
36. The reference's start-up kick drives ``vbp`` about 0.15 V past its final
    value for about 1 us, which charged the first cut's delay capacitor in
    0.43 us, so ``ready`` rose before the core had decided and
    ``ready_error`` read 1 at tt. An RC filter of 0.42/20 on the copy's gate
    stalled at ss_cold, where that device is subthreshold, and the ramp
    reached 0.18 V in 100 us. A clip in series with the copy's drain limits
    the charge current to 1.7 to 5.4 times the copy's own.
37. ``out`` and ``ready`` first crossed half the supply 1 ns apart. Two
    skewed inverters on the ramp now open the output gate about 4 us before
    ``ready`` rises.
38. ``vdda`` stayed at 0.2 to 0.3 V with ``en`` low after a supply ramp,
    because the enable switch is half on during the ramp. A discharge device
    now holds it at ``vss`` while ``en`` is low.
39. At ff_hot on the 1 ms ramp the reference runs from 0.36 V, so the
    detector passed at 0.4 V, where the core cannot decide, and ``out``
    reached 88.8 % of the supply. The supply check became a third input of
    ``hold``.
40. At ss_cold on the 10 us ramp the stack and the lvt logic were too slow
    below 0.6 V, so ``sense`` started low and the logic read the reference
    as running, and ``out`` reached 29.7 % of the supply. 50 fF from ``vdd``
    onto ``sense``, ``hold`` and the gate node hold them high.
41. The first supply check's copy of ``vbn`` (W = 1, L = 4) carried 43 nA at
    ff_hot through the narrow-width effect, and the detector drew 60 nA. A
    copy of 0.42/8 brings it to about 27 nA.
42. The review of the enable change (KISTRA design review, finding 58)
    found that ``en`` low for 1 to 2 us let the discharge of ``vdda`` drag
    ``vbp`` to −0.36 V through the decoupling capacitor, so the reference
    restarted half on and the next wake took 64 to 66 us at ss_cold. With
    ``vbp`` clamped to ``vss`` and ``sense`` set high while ``en`` is low,
    the second wake of ``wake`` takes 13.2 us at ss_cold, as the first.
43. A beta multiplier spreads as n Ut ln K / R, so its current rose from
    0.81 of typical at ss_cold to 1.31 at ff_hot, and the supply reached
    3.36 uA at ff_hot while the slowest sample at ss_cold took 5.10 us. A
    resistor whose temperature coefficient offsets Ut does not help at
    these corners, since the kit's res_iso_pw, whose coefficient would,
    spreads by ±27 % against ±14 % for res_high_po, and the corners pair
    cold with high resistance. The reference now sets its current by the
    threshold of an nfet_01v8_lvt over about 2.4 MOhm, which rises on slow,
    cold parts and falls on fast, hot ones. A first sense device of W/L 16
    starved ff_hot, where the far step took 5.25 us. W/L 4 in two units
    of 4/2 holds the unit current at 47.5, 47.2 and 45.8 nA at tt,
    ss_cold and ff_hot.
44. With one unit in the ``vbn`` diode, ``vbn`` is about 0.31 V at ff_hot
    and the old start-up sink (W = 0.42, L = 4) could not hold the start
    node low, so the reference jumped 67 % after the supply step. The sink
    is now W = 2, L = 1. A standard-Vt pull-up of L = 8 coupled the step
    into ``vbn`` and left 4.5 nA running at ff_hot, and an hvt one of L = 8
    took 161 us to start at ss_cold, so the pull-up is hvt at L = 4.
45. With 3.2 pF on ``vbp`` the one-unit copies jumped 3 % on the supply
    step, since the 20 fF of wire on ``vbp`` let it lag the step by 0.5 mV,
    and the step ripple read 1.16 % at tt. Fewer follower drains on
    ``vbp`` and 6.3 pF bring it to 0.62 to 0.73 %.
46. The threshold reference's current at ff, 1.1 V, 70 C with high
    resistors is about 0.72 of its ff_hot current, as for any current of
    the form V/R, since the two differ only in the resistors. There the
    far fall at 0 V takes 6.25 us against 5 us, where the beta multiplier
    took 4.41 us with the same benches (section 3.7).
47. A fault with the detector's copy taken from ``vbp`` in place of
    ``vbn`` was caught by no row, because the supply check copies ``vbn``
    as well and holds the latch until the reference runs. A copy for the
    delay taken from ``vbn`` was not caught either, since the output gate
    opens before ``ready`` and the core has decided by then. The planted
    fault of the ready leaf swaps the two inverters' skews instead, which
    lets ``ready`` rise before ``out`` is released.
48. The model bench's first wake deck ran 150 us after ``en`` and missed a
    slow wake, and read the leaf's running current mid-wake (13.3 nA in
    place of 3.5 nA). It now runs 1 ms after ``en`` and fails if ``ready``
    rises after the current window opens. The model's timers started where
    a supply ramp passes 0.95 V, which made it ready 4 us before the
    transistors at ff_hot on a 20 us ramp, so the wake deck also times a
    ramp with ``en`` tied high, and the model takes the later of the two.
49. The threshold reference was blended with a PTAT share from a beta
    multiplier of K = 8, in eight attempts. As first drawn from a probe
    deck, the multiplier grew only from its 1.6 nA pull-up and took
    108.8 us to start at ss_cold, and its mirror gate lagged the supply
    step by 5.5 mV, so the step ripple read 2.4 to 2.7 %. A start-up sink on
    the multiplier's mirror and 1.25 pF on its gate brought the start-up to
    49 us and the ripple to 1.1 to 1.5 %. Mirror devices of L = 4 made
    ss_cold worse, and the diode on the ratio side latched at 5.9 uA, since
    that loop has only an unstable operating point. Smaller W = 2 devices,
    shared-drain fingers on the ratio side and the copies, and two fingers on
    the mirror brought the ripple to 0.75, 0.99 and 0.59 % at tt, ss_cold
    and ff_hot. The far fall at ff, 1.1 V, 70 C with high resistors then
    takes 4.84 us, against 6.25 us with the threshold current alone, but
    5.67 us in the slowest of 30 samples there, and the PTAT share's
    mismatch moves the slowest sample at ss_cold from 3.88 to 4.65 us.
50. The crossings run of the first ready leaf read ``out`` at 92.9 % of
    the supply on the slow ramp at fs, 0.95 V, 70 C. Its supply check, a
    standard-Vt pfet against a copy of ``vbn``, passed on the fast PMOS of
    that crossing before the core's standard-Vt nfet latch could decide,
    so the released latch followed the supply. The check is now eight
    nfet_01v8 of 0.42/10 in series between the detector's copy and
    ``sense``, with their gates on ``vdd``, so that it follows the device
    that sets the core's lowest supply, and it no longer draws a current
    of its own. Devices of L = 20 in that stack left ngspice without an
    operating point at ss. A crossings run of the leaf, on the threshold
    reference before the blend of note 49, then read at most 3.9 % at
    every crossing and 1.89 % at fs, 0.95 V, 70 C. The planted fault of the
    leaf, whose inverters' skews are swapped, was run again on this leaf
    and caught at tt, ss_cold and ff_hot. The two faults of note 47 were not
    run again.
51. The first crossings run on the frozen design read ``ready_error`` 1 at
    ff, 1.1 V, 70 C with high passives, where ``ready`` rose 7.2 us after
    ``en`` and ``out`` 8.7 us after it. The core was not the slow part.
    While ``en`` is low the string's foot switch is open and every tap
    rests at ``vdd``, so after ``en`` rises the tap falls through about
    1.8 MOhm of string onto the capacitance of the pair's ``inn`` input,
    and with high passives it passed ``vin`` only 6.0 us after ``en``. The
    ramp of 0.8 pF also took a share of the reference's start-up kick
    through its clip, which brought ``ready`` forward. The delay capacitor
    is now 24 by 24 um (1.15 pF), and ``ready`` rises 13.0 us after ``en``
    at that crossing, 4.4 us after ``out`` (``signoff sim
    characterise/crossings.toml wake --corner ff_hot_passives_high``). A
    capacitor of 26 by 26 um gave 15.7 us. The string starts from ``vdd``
    on purpose, since a tap that settles from above keeps ``out`` low, the
    safe state, until it has settled.
52. The sign-off run of the frozen design met every row, but its fault
    ``latch_ratio_model``, the latch slip aimed at
    ``model_hysteresis_limits``, was not caught. Under the slip the core's
    static trip points at 0 V common mode lie at +24.99 and −27.07 mV at
    ff_hot, so the fall trip of code 0, whose tap is 22.9 mV, lies below
    0 V. The model is unknown there by design (KISTRA design review,
    finding 46), so its search at code 0 could not set the low state and
    the model bench stopped, which signoff counts as a crash and not as a
    catch. At tt the same run read a fitted hysteresis of 32.89 mV and 22
    defaults that differ from the fit. The entry stays in, listed as a miss
    in the pending list, and a second entry, ``latch_ratio_model_defaults``,
    aims the same patch at ``model_defaults``, which runs at tt alone. The
    patch's header now gives the figures of that run in place of the
    39.2 mV of an earlier fit.
