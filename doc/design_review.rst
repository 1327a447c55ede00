=====================
KISTRA design review
=====================

1 Findings
==========

The plan was reviewed twice. The first review held nine findings and the
second three more cases, each found by reading the plan and the
specification. Each row below gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. A run named here is a bench of ``signoff/kistra.toml`` unless it
says otherwise, and its state is the one in section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A long-channel DTMOS pair passes most of its current through the source
       junction, so input current and the top of the range fail at 70 C and
       at ss, 0 C.
     - high
     - The pair is pfet_01v8 at L = 0.15 um, 80 um a side in two halves.
     - ``make dtmos`` prints channel and junction current at tt 27 C, ss 0 C,
       ss 70 C and ff 70 C; ``iin`` at 70 C and ``icmr`` at ss_cold.
   * - 2
     - pfet_01v8 diodes need 0.90 V at ss, 0 C and leave the reference and
       the hysteresis stage no headroom.
     - high
     - Every PMOS but the input pair is pfet_01v8_lvt.
     - ``startup`` at ss_cold; ``make headroom``, one transient of the
       reference and core at ss, 0.95 V, 0 C printing v(hp) and v(hn) in both
       states, held by its own row to at least 0.1 V.
   * - 3
     - In the decided state the on device carries the whole hot tail, and its
       input current passes 10 nA at ff, 70 C.
     - high
     - The input-current budget takes the whole tail through one device, and
       ``iin`` drives both states and each input at each end of the range.
     - ``iin`` at every corner at 70 C, with inp at 0 V and inn at
       VDD − 0.55 V and swapped.
   * - 4
     - The offset budget counted two load devices instead of four and ended
       on the limit.
     - high
     - True 3 sigma plus systematic offset is held under 12 mV with the
       device areas of the plan.
     - ``offset`` (30 samples at tt) and ``make offset-300`` outside CI.
   * - 5
     - The input-range figure passed with wrong decisions at 0 V common mode.
     - medium
     - ``headroom_v`` counts only the steps decided without a gap from 0 V,
       and reads VDD when 0 V fails.
     - Known-answer tests ``icmr-zero-fails`` and ``icmr-top-edge``;
       ``icmr`` at ff_hot and ss_cold.
   * - 6
     - The decoder had no supply ports, so its cells floated or were fed
       outside the IP's supply current.
     - medium
     - ``kistra_decoder`` has vdd and vss, and its netlist ties every cell's
       power and body pins to them.
     - ``decide`` prints v(sel[15]) at code 15 and the IP's supply current,
       decoder included; ``supply`` at tt.
   * - 7
     - End dummies inside the outer input wells forward-bias a junction into
       input A, which LVS hides.
     - medium
     - End dummies get wells of their own, tied to vdd.
     - ``iin`` and ``decide`` on the extracted core at ff_hot. Not run yet,
       because the core is not drawn, and listed as pending.
   * - 8
     - A decision that was never made passes when the output already sits at
       the expected level.
     - medium
     - Supplies ramp from 0 V, and every decision first drives the input past
       the other trip point and checks the opposite level.
     - Known-answer tests ``decide-never-set``, ``transfer-never-low`` and
       ``hyst-swapped-edges``; ``decide`` at ss_cold.
   * - 9
     - Small slips in the budget sums and in the temperature drift of the
       hysteresis.
     - low
     - Corrected in the plan.
     - None needed beyond the rows.
   * - 10
     - The start-up and stability rows pass when the reference never starts
       on a slow ramp, since its final value is then leakage.
     - high
     - ``startup`` also runs the reference forced into its operating state,
       and prints a failing settle time when either ramp ends more than 5 %
       away from it.
     - ``startup`` at every corner.
   * - 11
     - At 0 V common mode and ff, 70 C the lvt load Vgs can exceed the pair's
       Vsg, so the gain falls and the hysteresis grows or 30 mV stops
       deciding.
     - high
     - The loads take their gates from a shift device of their own size,
       biased from ``vbp``, so the pair drains sit about 50 mV below the load
       gates and the pair stays saturated with its inputs at 0 V.
     - ``hyst``, ``icmr`` and ``iin`` at ff_hot, each including 0 V.
   * - 12
     - Mismatch of the hysteresis-stage devices takes the hysteresis of some
       parts below 4 mV, and no bench looked at it.
     - high
     - The hysteresis is centred higher, those devices are enlarged, and the
       ``offset`` bench prints each sample's hysteresis.
     - Own rows ``hysteresis_mismatch`` (every one of the 30 samples at tt
       within 4 to 20 mV) and ``hysteresis_spread`` (mean and 3 sigma of 30
       samples within 4 to 20 mV at tt, ss_cold and ff_hot).

2 State of the runs
===================

The sign-off run ``signoff run signoff/kistra.toml`` simulates every bench
named above from the schematics at tt, ss_cold and ff_hot, with 30 fixed-seed
mismatch samples for ``offset``. Every row that it measures on transistors is
met. The stretch row for a 1.5 uA supply current is missed at 1.60 uA.

The rows of finding 7, and every row that the specification holds on the
extracted core, are judged on the schematic only, because the core is not
drawn yet. The model, the decoder's logic bench and its flow are not built,
so their rows are not measured. Each of these items stands in the pending
list.
