===================
KISTRA design notes
===================

1 Design
========

KISTRA compares ``vin`` with tap ``code + 1`` of a 48-segment res_high_po
string across the supply and drives a CMOS output that is high when ``vin``
is above the tap. Every block is a first cut at transistor level, simulated
from its schematic. No block is drawn yet.

The reference is a beta multiplier with a 1:4 nfet_01v8_lvt core, eight
res_high_po segments of 0.35 by 46 um as degeneration, and a pfet_01v8_lvt
mirror of three W = 2, L = 1 units a branch. It sets about 50 nA in each
unit mirror at tt. A weak pfet_01v8 pull-up and an nfet_01v8_lvt mirror of
``vbn`` form the start-up, which pulls ``vbp`` down until the core conducts.

The preamp tail is four reference units (200 nA at tt). The DTMOS pair is
pfet_01v8 at L = 0.15 um, each side two halves of W = 40 um, and each half
is its own instance with its well tied to its own gate. The nfet_01v8_lvt
loads (W = 16, L = 2) take their gates from a shift device of the same size,
biased by about 25 nA from ``vbp``, so that the pair drains sit near 50 mV
below the load gates.

The hysteresis stage mirrors each load 1:2 into a pfet_01v8_lvt diode of
eight W = 2, L = 4 units, cross-coupled to nine units on the other side
(alpha = 1.125). The output stage takes one unit from each side, folds the
``hn`` side through an nfet_01v8_lvt mirror, and drives ``out`` push-pull.

The decoder is ``rtl/kistra_decoder.sv``, synthesised by Yosys to
sky130_fd_sc_hd cells and netlisted with every power and body pin on the IP's
own ``vdd`` and ``vss``.

2 Departures from the plan
==========================

Each line below gives a place where the first cut differs from the plan, and
why.

- The preamp loads have shifted gates, because plain diode loads put the pair
  into triode with its inputs at 0 V (section 4, note 1).
- The hysteresis stage runs at twice the pair current through a 1:2 mirror,
  because at 1:1 the delay at ss_cold was over 5 us (section 4, note 3).
- The supply current at tt is 1.60 uA against the planned 1.16 uA. By their
  sizes the 1:2 hysteresis mirror adds about 200 nA and the shift-device bias
  about 50 nA. The stretch row of 1.5 uA is missed and listed as pending.
- The hysteresis centre is about 11 mV at tt, above the planned 9 mV, so that
  3 sigma of mismatch stays above 4 mV at ff_hot.
- The reference mirror is built from W = 2 units instead of single W = 6
  devices, because the narrow-width effect made the two sizes disagree.

3 Characterisation runs
=======================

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

3.2 Hysteresis stage headroom
-----------------------------

``make headroom`` runs the reference and the core at ss, 0.95 V, 0 C with the
inputs 30 mV apart about 0.2 V, once in each state, and prints v(hp) and
v(hn). The lower node, the drain of the mirror that carries the current,
sits at 0.377 V in both states and the other at 0.908 V. The mirror output
therefore keeps about 0.28 V more than the four thermal voltages that it
needs.

3.3 Mismatch
------------

The ``offset`` bench was run with 30 fixed-seed samples at each corner by
``signoff sim signoff/kistra.toml offset --corner CORNER``. The table gives the
spread of the hysteresis over the samples, with its mean and 3 sigma bounds.

=========  ============  ===========  =============  ===============
Corner     Mean (mV)     Sigma (mV)   Least (mV)     Mean − 3 sigma
=========  ============  ===========  =============  ===============
tt         11.14         1.80         7.03           5.73
ss_cold    11.17         1.86         6.97           5.60
ff_hot     8.22          1.28         5.33           4.36
=========  ============  ===========  =============  ===============

The own row ``hysteresis_spread`` holds these bounds to 4 and 20 mV at the
three corners in every sign-off run.

``make offset-300`` runs 300 samples at tt outside CI. It gave an offset of
−11.99 to 11.55 mV at 3 sigma (sigma 3.92 mV) and a hysteresis of 6.27 to
16.67 mV over the samples, 5.30 to 17.19 mV at 3 sigma. The 30-sample row
reads an offset sigma of 3.9 mV as well.

4 Design failures
=================

Each note gives a failure met on the way, its cause and its fix.

1. With plain diode loads the hysteresis read 34 mV at tt and 65 mV at
   ff_hot with both inputs at 0 V, and the input current failed at 70 C with
   the inputs at 0 V. The load Vgs exceeded the pair's Vsg, so the pair ran
   in triode, lost its gain and forward-biased its drain junctions. The loads
   now take their gates from a shift device, so the pair drains sit about
   50 mV lower.
2. The first shift device (W = 5) left the drains only about 15 mV lower, and
   its mismatch raised the offset sigma to 7 mV. It is now W = 16, L = 2 like
   the loads, and the sigma is 3.9 mV.
3. Hysteresis units of pfet_01v8_lvt at L = 2 gave 4.7 mV of hysteresis at
   ff_hot, because drain-induced barrier lowering shifted the current ratio
   of the diode and cross-coupled devices. The units are now L = 4.
4. Units of W = 4, L = 4 gave a delay of 7.6 us at ss_cold, because the
   stage's nodes moved slowly on the pair current. The units are now W = 2,
   L = 4 and the mirror is 1:2, which gives 4.0 us.
5. A ``meas ... at=`` at the last time point of a transient found nothing.
   Every bench now runs 2 us past its last reading.
6. The start-up pull-up as pfet_01v8 W = 0.42, L = 20 fell in a model bin
   that gave a wrong slow-corner current. It is now L = 8.
7. The start-up bench showed ringing on the meter current after the kick
   with trapezoidal integration. It now uses gear integration.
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
    now carry a ``_v`` suffix that no node uses.
