=====================
KISTRA design review
=====================

1 Findings
==========

The plan was reviewed twice before the first landing, with nine findings and
then three more cases. The first landing was then read again as netlists,
benches and waveforms, which gave findings 13 to 18, and the plan for the next
steps gave findings 19 to 23. Findings 21 and 22 concern the drawn core and
were entered with it, and finding 23 concerns the model and its bench and
was entered with them. The change of the hysteresis stage was reviewed by one
reviewer who had no part in it, which gave findings 24 to 26, and the drawn
core by another, reading its scripts, configurations, extraction and runs,
which gave findings 27 to 32. The model, logic and flow benches were read by
a third, who reran their decks, the model and the timing on copies, which
gave findings 33 to 41. The landed IP was then read and run again as a
designer and an integrator would, which gave findings 42 to 52, and the plan
beyond the specification gave findings 53 to 57. Findings 42 to 46, 48, 51,
53 and 54 were entered with the enable pin, the ready detector and the new
reference, and the others belong to the drawn IP and the flash converter,
which come later. The enable and ready change was reviewed by one reviewer
with no part in it, which gave findings 58 to 60, and the new reference by
another, which gave findings 61 to 65. A run of the whole IP at code 15
gave finding 66. Each row below gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
A run named here is a bench of ``signoff/kistra.toml`` unless it says
otherwise, and its state is the one in section 2.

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
     - Every PMOS but the input pair is pfet_01v8_lvt, and the latch of the
       hysteresis stage is nfet_01v8 (finding 15).
     - ``startup`` at ss_cold; ``make headroom``, one transient of the
       reference and core at ss, 0.95 V, 0 C printing the fold and latch
       nodes in both states, whose own rows hold the drain room of both
       copies to at least 0.1 V.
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
     - True 3 sigma plus systematic offset was held under 12 mV with the
       device areas of the plan on the schematic. On the extracted core
       ``make offset-300`` reads −12.03 to 10.96 mV, 0.03 mV past that target
       and 3 mV inside the 15 mV limit. No change was made for it.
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
     - End dummies get wells of their own, tied to vdd with every terminal,
       and nothing but its own half stands in an input well.
     - The preamp's layout script places the row as dummy, MIP1, MIN1,
       MIN2, MIP2, dummy, each in an n-well of its own. ``iin`` and
       ``decide`` run on the extracted core at ff_hot with 70 C and inp at
       0 V, among their other cases.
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
       biased from ``vbp``, so the pair drains sit 59 to 76 mV above ground,
       about 0.3 V below the load gates, and the pair stays out of deep
       triode with its inputs at 0 V.
     - ``hyst``, ``icmr`` and ``iin`` at ff_hot, each including 0 V.
   * - 12
     - Mismatch of the hysteresis-stage devices takes the hysteresis of some
       parts below 4 mV, and no bench looked at it.
     - high
     - The hysteresis is centred higher, those devices are enlarged, and the
       ``offset`` bench prints each sample's hysteresis.
     - Own rows ``hysteresis_mismatch`` (every one of the 30 samples within
       4 to 20 mV) and ``hysteresis_spread`` (mean and 3 sigma of 30 samples
       within 4 to 20 mV), both at tt, ss_cold and ff_hot.
   * - 13
     - Trip points read on ramps of 0.25 mV/us land 2 to 3 mV outside the
       static ones, so the hysteresis read 8.1 to 11.5 mV while the static
       one was 1.6 mV at fs, 0.95 V, 70 C and under 4 mV in 8 of 30 samples
       at ff_hot.
     - high
     - Every trip-point bench reads static trip points, and the hysteresis
       stage was rebuilt (finding 15).
     - ``hyst``, ``offset``, ``transfer`` and ``delay`` at every corner, the
       own rows ``hysteresis_mismatch`` and ``hysteresis_spread`` at tt,
       ss_cold and ff_hot, and ``make crossings``.
   * - 14
     - The delay bench stepped 10 mV beyond trip points found on 0.5 mV/us
       ramps, about 14.5 mV beyond the static ones. Stepped from the static
       trip points the first cut took 5.03 us at ss_cold.
     - high
     - ``delay`` finds its own static trip points first. The core runs at
       more current and its second stage was rebuilt.
     - ``delay`` at every corner and ``make crossings``.
   * - 15
     - The preamp loads run with their drains near 2 Ut and the 1:2 copies
       into the pfet_01v8_lvt latch sat near 0.45 V on one side and near VDD
       on the other, so the copy ratio moved with the state by as much as the
       latch ratio, and the pfet_01v8_lvt latch itself lost most of its
       ratio on fast PMOS at 70 C.
     - high
     - The loads keep their low drains, which 0 V common mode needs, and are
       copied 1:1 at their own size and gate. The shift current that the
       triode loads add to each copy is added back, and a PMOS fold feeds an
       nfet_01v8 latch, whose ratio holds within 0.2 % over the corners.
     - ``make preamp`` (gain and load drains at three common modes),
       ``make latch`` (trip ratio of both latches), ``make headroom``, and
       the hysteresis rows.
   * - 16
     - The bias_stability window opened 10 us after the supply step and the
       reference drove stand-in mirrors, so the figure read 0 % while the
       reference moved 1.1 to 1.95 % from the end of the edge.
     - medium
     - The window opens at the end of the edge and runs 40 us, the core is
       the load, the lasting line shift is printed as its own figure, and a
       MIM capacitor from ``vbp`` to ``vdd`` holds the mirrors through the
       step, 3.2 pF since the drawn core's wiring loads ``vbp``.
     - ``startup`` at every corner and ``make crossings``.
   * - 17
     - The icmr sweep stopped at VDD − 0.3 V with every step deciding, so
       ``headroom_v`` reported the end of the sweep.
     - medium
     - The sweep climbs from 0 V to 0.3 V above VDD and falls from 0 V to
       0.5 V below ground, and a sweep that finds no failure fails its
       figure.
     - Known-answer tests ``icmr-edges``, ``icmr-no-top-failure`` and
       ``icmr-no-bottom-failure``, and ``icmr`` at every corner.
   * - 18
     - Four irregular schematics were typed out by Python scripts, so a
       designer edited a script rather than the schematic.
     - low
     - The reference, preamp, hysteresis and output schematics are the
       maintained sources and their scripts are gone. The ladder keeps its
       Tcl generator.
     - ``scripts/check_generated.sh`` compares the ladder alone.
   * - 19
     - A sweep that starts below ground can miss a failure at 0 V and 10 mV
       and still report an edge.
     - high
     - Each sweep starts fresh at 0 V. ``headroom_v`` and ``low_edge_v``
       read VDD when the 0 V step fails, and the own row ``low_edge`` holds
       the lower edge at or below 0 V.
     - Known-answer test ``icmr-decides-from-20mv``, and ``icmr`` at every
       corner.
   * - 20
     - A ramp rate proven once on the nominal core can read the sample with
       the least hysteresis high, where regeneration is slowest.
     - medium
     - Every trip-point bench repeats its final approach at half the rate in
       each run, and the figure fails when the two trip points differ by more
       than 0.2 mV.
     - That repeat in every run of ``hyst``, ``offset``, ``transfer`` and
       ``delay``, and the known-answer tests ``hyst-rate-shift-large`` and
       ``delay-rate-shift``.
   * - 21
     - In kind analog a row whose bench holds a listed cell without layout
       fails, so a core configuration that listed the undrawn reference
       could never pass.
     - high
     - ``signoff/kistra_core.toml`` lists the core alone, and the ``icmr``
       deck includes the reference's netlist itself. Where the reference is
       a listed cell, in ``signoff/kistra.toml``, signoff drops that line.
     - ``signoff run signoff/kistra_core.toml`` (drc, lvs, pex and
       ``input_range`` at three corners).
   * - 22
     - Kind models simulates the drawn core from its extraction and runs no
       LVS, so a fault patched into the core's schematic alone would move no
       row.
     - high
     - The first circuit fault lies in the reference, which stays schematic:
       its decoupling capacitor returns to ``vss``. The second lies in the
       drawn core and patches the hysteresis stage's schematic and its
       layout script alike, so that the extraction changes and still matches
       the schematic. The layout fault patches the preamp's layout script,
       which LVS of the core catches.
     - The faults ``bias_decoupling_to_ground`` (``bias_stability`` in
       ``signoff/kistra.toml``), ``latch_diode_wired_across``
       (``hysteresis`` in ``signoff/kistra.toml``) and
       ``pair_drain_on_wrong_track`` (lvs in ``signoff/kistra_core.toml``),
       all caught.
   * - 23
     - ``model_agreement`` is held at typical, so the model bench would run
       only there, and CI would never make the parameters at ss_cold and
       ff_hot. Parameters fitted from the whole-IP runs would also agree by
       construction.
     - medium
     - The ``model`` bench fits every parameter from runs of the core with
       the reference, of the ladder with the decoder and of the reference,
       and runs the whole IP only for the comparison. Two own rows at every
       corner hold the model's hysteresis at the code 8 tap and its delay
       at 10 mV, which the fit leaves out, against the core's, so that CI
       makes the parameters at each corner.
     - ``model`` at tt, ss_cold and ff_hot: trip points within 0.105,
       0.104 and 0.378 mV of the whole IP, hysteresis within 0.003, 0.0004
       and 0.068 mV, delay within 2.41, 2.38 and 2.90 %
       (``model_agreement``, ``model_hysteresis``, ``model_delay``).
   * - 24
     - The delay from an input held at an end of the input range, 0 V under
       a 0.40 V common mode at ss_cold, was 4.31 us against 3.55 us from
       30 mV beyond the trip point, and 5 of 30 mismatch samples passed
       5 us, worst 5.55 us. The sf crossing read 4.50 us, and 20 fF more on
       each core node added about 0.45 us.
     - high
     - Larger reference and tail units against the spread of every copied
       current, a latch copy of four times the fold, a W = 1, L = 1 output
       mirror and latch units of L = 8. The delay bench also steps from the
       ends of the input range.
     - ``delay`` with near and far steps at every corner, the own row
       ``delay_mismatch`` over 30 samples at ss_cold, and ``make crossings``.
       The extracted core's wiring, which the exploratory run stood in for,
       is now simulated in every run (KISTRA design notes, section 3.8).
   * - 25
     - The supply current at tt spread with a sigma of 0.275 uA over 60
       mismatch samples, so about 7 % of parts drew more than 3 uA.
     - medium
     - Reference and tail units of W = 4, L = 2, and a 5 MOhm ladder.
     - Own row ``supply_spread``, which holds mean + 3 sigma of 30 samples
       at tt to at most 3 uA.
   * - 26
     - The netlist given to the review carried the first reference, without
       the ``vbp`` decoupling, and read 1.19 to 1.77 % on ``bias_stability``.
     - medium
     - The rebuilt stage runs on the decoupled reference.
     - ``startup`` at every corner and ``make crossings``.
   * - 27
     - The delay under mismatch holds its 5 us row by about 17 ns at ss_cold.
       The slowest step of each sample has a mean of 4.33 us and a sigma of
       0.29 us, so about 1 % of parts would pass 5 us, and the slowest
       nominal crossing, ff, 1.1 V, 70 C with high passives (4.26 us), was
       not run with mismatch.
     - high
     - No change that holds the other rows was found. Latch units of L = 6
       and L = 7 spread the hysteresis past 20 mV at ff_hot, and nine fold
       copies a side gained 0.09 us of mean delay for 0.14 uA of supply
       current, because the slowest steps are the far steps (KISTRA design
       notes, section 5, notes 30 and 31). The delay bench was later found
       to read every delay early by up to 12 % through its 0.5 us time step.
       At 50 ns the slowest sample takes 5.10 us, so the row is missed and
       stands in the pending list. Shift devices of L = 4 for a larger shift
       current met it at 4.99 us but took the hysteresis past 20 mV at 3
       sigma at ff_hot, and were taken back (note 34). The threshold
       reference and its PTAT blend meet the row at 4.647 us
       (notes 43 and 49), short of the 4.5 us aim.
     - The own row ``delay_mismatch`` (30 samples at ss_cold) in CI, met,
       and the same row at the ff, 1.1 V, 70 C crossing with high passives
       in ``make crossings`` with the 50 ns step, missed at 5.665 us and
       pending (finding 61).
   * - 28
     - The core's own routing ran the ``hp`` and ``hn`` tracks side by side
       and the ``outp`` and ``outn`` tracks likewise, adding about 11 fF to
       each latch node and 3 fF to their coupling.
     - medium
     - The quiet ``vss`` and ``vbp`` tracks run between the two sides of each
       pair, and ``vss`` continues past ``hn`` as a shield. The ``hp`` to
       ``hn`` coupling fell from 9.6 to 9.0 fF and ``outp`` to ``outn`` from
       10.6 to 9.1 fF. Most of each latch node's wiring lies inside the
       hysteresis stage.
     - The extraction of ``signoff run signoff/kistra_core.toml`` and
       ``delay`` at ss_cold.
   * - 29
     - The extracted input current, sixteen times below the schematic's,
       rests on the kit's pfet_01v8 model, which gives the junction along a
       gate edge no saturation current, so the drawn fingers lose their
       current and not their junction.
     - medium
     - The documents take the schematic's 2.83 nA, which counts the whole
       perimeter, as the bound, and give the extracted figure with this
       reason.
     - ``iin`` at 70 C on the extracted core, and ``signoff sim
       signoff/kistra.toml iin --schematic``.
   * - 30
     - The latch draws its ``hn`` units as the mirror image of its ``hp``
       units, so each mirror that sets the trip ratio joins devices whose
       currents run in opposite directions. An orientation-dependent current
       becomes an offset of about K times that share, and cancels in the
       hysteresis to first order.
     - low
     - Not changed. Units of both orientations on each side would bring the
       ``hp`` and ``hn`` wiring together again (KISTRA design notes,
       section 5, note 27).
     - None. The kit's models ignore orientation, so no simulation shows it.
   * - 31
     - signoff's table words every row of ``signoff/kistra.toml`` as met
       "on the schematic", although its run folders simulate the extracted
       core.
     - low
     - A pending row whose reason starts with ``tool:``. The README and
       section 3.8 of the KISTRA design notes give each figure's netlist.
     - The pending list that CI prints.
   * - 32
     - The review table gave the pair drains as 55 to 78 mV where the design
       notes give 59 to 76 mV, and the 300-sample offset figures had been
       taken before the core was drawn.
     - low
     - The table follows the design notes, and ``make offset-300`` was run
       again on the extracted core.
     - ``make preamp`` and ``make offset-300``.

   * - 33
     - The model's output was unknown with ``vin`` above VDD less the
       headroom, where the transistors decide (whole IP at ss_cold, code 15,
       ``vin`` at 0.80 and 0.95 V gives ``out`` high), and read 0 there in
       Verilator. It also decided at 1.5 V and gave no supply current at
       0.949 V.
     - high
     - The input-range edges apply to the tap, where the decision is made,
       and ``vin`` decides by its side of the tap between the lower edge (or
       0 V) and VDD. The supply range is 0.95 to 1.1 V, and outside it
       ``idd`` counts the string alone.
     - ``logic`` (both simulators) and ``model`` at the three corners.
   * - 34
     - The delay law was fitted and compared on near steps only, while the
       far steps from the end of the input range take about 30 % longer:
       the fall at code 0, 10 mV, took 3.61 us on the whole IP at tt against
       the model's 2.86 us.
     - medium
     - The model slows each decision by the depth of the state that it
       leaves, a share of the near delay that grows up to the depth of a far
       step. The share is fitted from far steps of 10 mV at the code 8 tap,
       and the far steps of 20 mV are left out of the fit and compared in
       ``model_delay`` beside the near 10 mV steps (within 2.8 %).
     - ``model`` at the three corners (``model_delay``).
   * - 35
     - ``model_hysteresis`` at 1 mV could not see the common-mode terms of
       the hysteresis, since a constant hysteresis passed it at every corner
       (0.87 mV at ff_hot).
     - medium
     - The row holds the hysteresis to 0.2 mV. A copy of the model with a
       constant hysteresis read 0.87 or 0.25 mV at ff_hot, so it fails.
     - ``model`` at the three corners.
   * - 36
     - The model's trip search waited twice the delay at 50 uV, so it
       stopped 25 to 35 uV outside each trip point, and the printed trip and
       hysteresis errors were mostly that bias.
     - low
     - The trip and hysteresis figures come from the model's static trip
       points, and the bench fails when its search lies more than 0.1 mV
       from them (at most 0.029 mV at the three corners).
     - ``model`` at the three corners.
   * - 37
     - The power-up test took its window from the model's own start-up
       parameter, so a model whose start-up took 1 ms still counted no
       unknown output.
     - low
     - The window is the bench's own, 50 us after the supply enters 0.95 to
       1.1 V, the start-up limit of the specification. A copy of the model
       with a 60 us start-up counted 11906 unknown samples.
     - ``logic`` (``logic_reset``).
   * - 38
     - The flow's slow corner, ss at 100 C and 1.60 V, is not the kit's
       slowest Liberty. At ss, −40 C, 1.28 V the routed decoder had
       11.31 ns of setup slack against 17.95 ns.
     - low
     - The flow repairs and times at ss, −40 C, 1.28 V and at ff, −40 C,
       1.95 V. The worst setup slack is 5.372 ns and the worst hold slack
       0.778 ns.
     - ``flow``.
   * - 39
     - ``flow_hold`` cannot fail, since the minimum input and output delays
       are zero on a combinational path.
     - low
     - None is possible without a requirement that nothing asks for. The
       select lines drive the ladder's switches and no register, which the
       constraints and the KISTRA datasheet, section 4.3, now say.
     - ``flow``.
   * - 40
     - The model's first decision after an unknown output was immediate and
       static, also with ``vin`` inside the hysteresis band, where the IP's
       state is not defined.
     - low
     - The model stays unknown while ``vin`` lies inside the band, and its
       first decision falls due one delay after ``vin`` leaves it.
     - ``logic`` and ``model``.
   * - 41
     - The model testbench printed an unknown level before a step as 0, so a
       step from an unknown state could pass, and nothing compares the
       model's defaults with the typical fit, so the logic bench could run a
       stale model after a design change.
     - low
     - An unknown level before a step now prints 0.5 and fails the bench.
       The own row ``model_defaults`` holds every default of the model to
       the typical fit of the same run within 0.1 %.
     - ``model`` at tt (``model_defaults``) and the three corners.
   * - 42
     - Code 8, ``vin`` at 0.05 V through 100 kOhm, the supply ramped from
       0 V in 1 ms: ``out`` followed the supply from about 0.4 V until the
       reference ran, up to 1.06 times the supply at tt, so a gate on the
       same supply read a false high at every power-up.
     - high
     - The pin ``en`` and the leaf ``kistra_ready``. While the IP is not
       ready the latch is held low by a reset device on ``hp`` and ``out``
       is pulled low by two nfet_01v8_lvt gated by logic that works from
       0.4 V, and the reference and core stay unpowered until the enable
       switch conducts.
     - Own row ``powerup_output`` at every corner, on ramps of 10 us and
       1 ms and on ``en`` rising (``powerup``).
   * - 43
     - ``supply`` read 3.36 uA at ff_hot and 3.07 uA at ff, 0.95 V, 70 C,
       against the specification's opening promise of under 3 uA, because
       the beta multiplier's current spread by about 2 from ss_cold.
     - medium
     - The reference sets its current by the threshold of an
       nfet_01v8_lvt over about 4.1 MOhm of res_high_po, which falls on
       fast, hot parts where the PTAT current rose, blended with the PTAT
       current of a beta multiplier of K = 8 over about 6.3 MOhm, and the
       string is 10 MOhm.
     - Own row ``supply_corners`` at tt, ss_cold and ff_hot (``supply``).
   * - 44
     - The latch fault failed ``hysteresis`` alone, so no run showed a
       figure of the model moving, and its header claimed that the fitted
       hysteresis triples.
     - medium
     - A second [[fault]] entry runs the same patch against the own row
       ``model_hysteresis_limits``, the model's fitted hysteresis at the
       code 8 tap held to 4 to 20 mV (32.89 mV at tt under the fault). On
       the blended reference the model bench stops at ff_hot under the
       fault, so that entry is a listed miss, and a third entry aims the
       patch at ``model_defaults`` (22 defaults off the fit at tt). The
       header claims only what the fault runs show (section 5 of the KISTRA
       design notes, note 52).
     - The faults ``latch_ratio_model`` (listed as a miss) and
       ``latch_ratio_model_defaults`` in CI.
   * - 45
     - A 5 % supply step left a lasting shift of about 2 % in the reference
       current, which no row judges.
     - low
     - None required by a row. The new reference leaves 0.67 % at tt and
       about 2.1 % at ss_cold and ff_hot, where most of it is the one-unit
       copies' own drain sensitivity. The figure stays printed.
     - ``line_shift_pct`` in ``startup``.
   * - 46
     - The model decided below 0 V, where the pin table stops, and was
       unknown above VDD, where the transistors decide.
     - medium
     - The model decides for ``vin`` from 0 V to VDD + 0.3 V and is
       unknown outside, and the model bench's whole-IP run decides at both
       bounds on the transistors (code 0 at 0 V, code 15 at VDD + 0.3 V).
     - ``logic`` (decisions at each bound, unknown just outside in Icarus)
       and ``model`` at every corner.
   * - 48
     - The pending row ``netlist_label`` said that signoff words every row
       "on the schematic", but the model, logic and flow rows read plain
       "met".
     - low
     - The row now speaks of every transistor row.
     - None beyond reading.
   * - 51
     - Schematic runs of the drawn leaves carry no wire loads, so
       ``--schematic`` runs read the delay about 17 % fast.
     - low
     - Every figure of the datasheet and the README results comes from the
       extracted core, and the design notes mark the figures that rest on
       a schematic core. The first cut of the ready leaf was tuned with the
       schematic core, and all of its rows were then run on the extracted
       one.
     - Every row of ``signoff/kistra.toml`` on the extracted core.
   * - 53
     - ``en`` rising at ss_cold with ``vin`` below the tap: the latch woke
       high, and a ready taken from the reference alone released ``out``
       before the core, at half current, had decided; a detector comparing
       a copy of the reference with a fraction of itself holds its ratio at
       any current.
     - high
     - The detector's threshold is a stack of sixteen pfet_01v8_lvt of
       0.42/20 from ``vdd``, whose current does not come from the
       reference, against a copy of the reference's unit diode, with
       current hysteresis from a switched half unit. The copy reaches the
       detector's node through eight nfet_01v8 in series with their gates
       on ``vdd``, which pass only at a supply where the core's latch can
       decide. ``hold`` releases the latch when the node falls, and
       ``ready`` rises after a delay set by a copy of ``vbp``
       charging 1.15 pF, so that it scales with the core's own speed and
       covers the string's settling after ``en`` rises.
     - Own rows ``wake_time``, ``wake_mismatch`` (30 samples at ss_cold),
       ``ready_error`` and ``powerup_output``, and the fault
       ``ready_skews_swapped``.
   * - 54
     - With ``en`` low, gates pulled to their rails leave about 40 nA at
       ff_hot through the leakage of off pfet_01v8_lvt devices.
     - high
     - An enable switch of pfet_01v8_hvt (640/0.15 in 64 fingers, 0.4 mV of
       drop at ss_cold) feeds the reference and the core, a foot switch of
       nfet_01v8_lvt 4/0.5 cuts the string, ``vdda`` is discharged and
       ``vbn`` and ``vbp`` are clamped while ``en`` is low.
     - Own row ``standby_current`` at every corner (``standby``).
   * - 58
     - ``en`` low for 1 to 2 us while the reference ran: the discharge of
       ``vdda`` dragged ``vbp`` to −0.36 V through the decoupling
       capacitor, and the next wake took 64 to 66 us at ss_cold.
     - high
     - ``vbp`` is clamped to vss while ``en`` is low, so that a quick
       re-enable starts the reference from zero.
     - ``wake`` times a second wake after 1.5 us low at every corner and
       in 30 samples at ss_cold, and takes the slower.
   * - 59
     - In the same runs the detector's node stayed low while ``en`` was
       low, so ``hold`` released the latch 0.17 us after ``en`` returned,
       with no reference current.
     - medium
     - A pfet_01v8_lvt sets the detector's node high while ``en`` is low.
     - ``wake`` (second wake).
   * - 60
     - The ready leaf's current target of 50 nA had no row and no
       recorded figure.
     - low
     - The model bench prints the leaf's running current from its wake
       block run.
     - Own row ``ready_current`` at every corner (``model``).
   * - 61
     - The threshold-over-resistor current carries the spread of both, which
       has moved from the sign-off corners to the crossings of transistors
       against passives: 87.0 nA at ff, 1.1 V, 70 C with high resistors and
       195.6 nA at ss, 1.1 V, 0 C with low ones, against 135.6 nA at tt.
       The whole IP draws 2.945 uA at the second, and the far fall takes
       6.25 us at the first.
     - medium
     - Partly mended. Any current of the form V/R keeps the ratio of about
       1.38 between ff_hot and the same corner with high resistors. The
       blend with a PTAT share (section 5 of the KISTRA design notes, notes
       46 and 49) brings the far fall there to 4.84 us, and the supply at
       ss, 0.95 V, 0 C with low passives to 2.27 uA. The finding's second
       case, ss at 1.1 V with low resistors, is not a crossing of ``make
       crossings`` and was not run again. The slowest of 30 mismatch
       samples at ff with high passives takes 5.665 us, which stands in the
       pending list.
     - ``make crossings`` (section 3.7 of the KISTRA design notes), and the
       pending row ``crossings:spec:delay_mismatch``.
   * - 62
     - The start-up senses ``vbn`` alone, so a reference forced into a state
       with ``vbn`` high and ``vbp`` at the supply stays off at ss_cold
       (1.5 pA after 200 us).
     - low
     - None. No sequence reached the state: supply dips to 0, 0.2, 0.4 and
       0.6 V for 2 and 20 us at ss_cold, ramps of 10 us and 1 ms, a ramp
       held at 0.6 V, and ``en`` low for 0.3 to 10 us all recovered, and
       ``en`` low clamps ``vbn`` and ``vbp`` to ``vss``.
     - ``startup`` and ``wake`` at every corner, and the reviewer's scratch
       runs named here, which are not kept in the project.
   * - 63
     - ``startup`` takes in the sense branch, which runs with 96 mV of Vsd at
       ss_cold, and its comments described the beta multiplier, so its line
       shift (2.19 % at ss_cold) describes that branch more than the
       resistor current (0.34 %).
     - low
     - The comments say what the bench sums. The figures read pessimistic,
       so no row rests on a low reading.
     - ``startup`` at every corner.
   * - 64
     - With the 10 MOhm string the plan's threshold-error budget no longer
       closes at the 10 nA input-current limit (23 mV from tap 16 alone).
     - low
     - None in the circuit. At ss, 0.95 V, 70 C with high resistors the tap
       sits 0.12 to 0.16 mV above ideal on every code and the worst trip
       error is 5.44 mV, since the input current is a few pA.
     - ``transfer`` and ``iin``.
   * - 65
     - The model's defaults came from the old reference and string.
     - medium
     - The defaults are the tt fit of the new design.
     - ``model`` at tt (``model_defaults``).
   * - 66
     - The delay bench drives ``inn`` through 100 kOhm. In the IP at code 15
       a step kicks the tap through the ``inn`` wells.
     - medium
     - None. The delay figures are narrowed to the core.
     - Pending row ``delay_whole_ip``.

2 State of the runs
===================

The sign-off run ``signoff run signoff/kistra.toml`` simulates every bench
named above at tt, ss_cold and ff_hot, with the core as its extracted layout
and the reference, ready leaf, ladder and decoder as schematics, and with
30 fixed-seed mismatch samples for ``offset`` at the three corners, for
``delay`` and ``wake`` at ss_cold and for ``supply`` at tt. It runs the
``model`` bench at the three corners, and the ``logic`` bench and the
``flow`` once. Every row of the specification is met, and so is every own
row, ``delay_mismatch`` at 4.647 us and ``supply_corners`` at 2.97 uA at
ff_hot among them. The stretch row for a 1.5 uA supply current is missed at
2.14 uA. Five of its six faults are caught. The sixth,
``latch_ratio_model``, stops the model bench at ff_hot, which signoff counts
as a crash, so it stands in the pending list and the run ends SIGNOFF OPEN
(section 5 of the KISTRA design notes, note 52). ``signoff run
signoff/kistra_core.toml`` ends SIGNOFF PASS with DRC, LVS, the extraction,
the input-range row and its layout fault. ``make crossings`` ran at the ten
crossings of the ranges on the extracted core with the 50 ns step, and
every row but ``delay_mismatch`` at ff, 1.1 V, 70 C with high passives
(5.665 us in the slowest of 30 samples) is met there. That row stands in
the pending list (finding 61).
