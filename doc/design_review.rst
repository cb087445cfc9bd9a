Design review
=============

The table below holds the findings of the design review of the OTA plan, one row per finding, with the fix that was made and the test or run that covers it. The review was made by reading and hand calculation, and nothing was simulated, so every figure in it is a hand estimate.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 16 32 8 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ``ac``, ``yield`` and ``offset`` benches leave the DC loop open
     - With the inputs biased to VCMI through resistors and only capacitive feedback, the offset is multiplied by a gain of 1000 to 1500, so at ss_hot mc_yield reads 0.1 to 0.25 against 0.9. With 1 GOhm bias resistors dc_gain also reads 17 dB low, and the probe sees the loop gain, which crosses near 40 MHz instead of above 50 MHz.
     - high
     - Unity feedback, with each output driving the opposite input through the Tian probe and an ideal source of VCMI minus VCM, absorbs the offset and lets the probe read the open-loop gain. The yield deck lists its measures in ``may_fail`` and prints ``pass = 0`` when one is missing.
     - Partly covered. ``benches/ac.sp`` closes the loop this way, and ``tests/test_ota_benches.py`` compares it at tt_room on the OTA schematic with an open-loop run whose outputs an ideal DC servo holds: 78.387 against 78.413 dB, 98.49 against 98.71 MHz and 70.45 against 70.42 degrees with the resistive sensor on adcc1c1. The ``yield`` bench is shown to print 0 for a sample forced out of range in step 7, remaining benches, mismatch and faults.
   * - Gain and the folding-node pole with a plain cascode
     - At tt_room and 1.62 V with 120 uA top sources at L = 1 um, R_up is only 0.65 to 1.4 MOhm and the gain 53 to 60 dB. At L = 2 um the PMOS cascode grows to 100 to 240 um and puts 1 to 2 pF on the folding node, which pulls the pole to 72 to 124 MHz and leaves 35 to 56 degrees of phase margin.
     - high
     - The sizing code carries a plain and a gain-boosted candidate. The plain one is kept only if it meets dc_gain, unity_gain_frequency and 60 degrees of phase margin at ss_hot and ff_hot with the folding-node capacitance, the sense load and the 1 pF load.
     - Covered on the schematic. ``doc/ota_sizing.md`` (``python -m rombic.sizing.ota``) predicts both candidates at every corner. The plain one reads 57.7 dB at ss_hot and 56.8 dB at ff_hot with the resistive sensor, so the boosted one is built, and ``signoff run signoff/ota.toml`` meets dc_gain, unity_gain_frequency and phase_margin on its schematic at all 15 corners. ``tests/test_ota_schematic.py`` holds the predicted gain and UGF to the ``ac`` bench on the schematic within 3 dB and 25 % at tt_room (78.29 against 78.39 dB, 117.5 against 98.5 MHz) and ss_hot (76.15 against 77.48 dB, 105.8 against 87.7 MHz), with the resistive sensor, on adcc1c1. The extracted OTA comes with step 6, OTA layout.
   * - End dummies tied wholly to the rail cannot match in LVS
     - In ``common_centroid_pair_1`` drawn as DABBAD, the dummy's inner diffusion is the drain of A, so Magic extracts a device from that drain to VSS while the template holds an all-VSS device that netgen drops. LVS would fail on every pair, mirror, cascode and switch cell.
     - high
     - The row engine puts an end dummy's gate on the rail and both its diffusions on the net it shares. The pair template takes every finger's nets, dummies included, from the row engine.
     - Covered now. ``signoff run signoff/primitives.toml`` passes lvs on the seven pair cells (``interdigitated_pair_1..3``, ``common_centroid_pair_1..4``), the mirrors (``current_mirror_1..4``), the cascode stacks (``cascode_stack_1..4``, the fourth of each with m = 2), the guard rings around them (``ptap_ring_1..3``, ``nwell_ring_1..3``) and the transmission gates (``transmission_gate_1..3``, the second with m = 2), and the tests in ``tests/test_row.py`` and ``tests/test_primitives.py`` check the pattern-to-netlist mapping of every cell.
   * - The tail-ratio fault escapes the supply-current row
     - At tt and 1.8 V a tail doubled to 240 uA needs each top source to go from 120 to 180 uA, but a 30 uA CMFB share with diode loads can at most double. The CMFB saturates, the outputs fall to VSS and the supply reads about 370 uA, under the 400 uA row, so the fault is missed.
     - high
     - The CMFB share can rise by I_tail / 2 on each side (at least 60 % of each top source, or a high-impedance drive), and the sizing code prints the doubled-tail supply current at tt and 1.8 V.
     - Partly covered. The share is 80 of 130 uA (62 %) of each top source. The sizing report predicts 348 uA at 1.8 V, tt, and 465 uA with the tail doubled. A schematic run with the tail mirror's ratio doubled in ``sizing.toml`` read 400.2, 423.7 and 438.4 uA at tt_cold, tt_room and tt_hot, less than predicted, because the share runs out of headroom and the outputs fall to 0.05 to 0.13 V. The fault entry comes with step 7, remaining benches, mismatch and faults.
   * - Cutting the metal1 spacing number moves no shape
     - The strap gaps follow the contacted poly pitch (0.20 um at L = 0.15 um, 0.55 um at L = 0.5 um) and are all wider than m1.2 (0.14 um). Halving the value in the rules module changes no drawn shape, and both decks stay clean.
     - high
     - The router draws at least one metal1 gap at exactly m1.2, and the patch moves that gap.
     - Not built yet. A test that the written OTA GDS holds a metal1 gap equal to m1.2, and the ``metal1_spacing_cut`` fault entry, come with step 6, OTA layout and layout faults.
   * - Halving the cascode L may cost less than the gain margin
     - At ff_hot a design with 63.5 dB at its worst corner loses about 3 dB when the PMOS cascode L goes from 1 to 0.5 um. It still has 60.5 dB, no corner fails, and a boosted design has more margin still.
     - high
     - The patch halves both the NMOS and the PMOS cascode L, a second entry names output_range, and the sizing code prints the worst-corner gain with the patch applied. The design is not weakened to catch the fault.
     - Partly covered. The sizing report prints 67.9 dB at ff_hot with both cascode lengths halved (73.1 dB before the resize before layout), so the boosted design's margin hides the dc_gain entry. The PMOS cascode is held at 0.35 um in that prediction, because pfet_01v8_lvt has no model under it. The two fault entries come with step 7, remaining benches, mismatch and faults, and a fault the margin hides stays a listed miss.
   * - 10 MOhm sense resistors cost more than 1 dB
     - Each output sees R_s in parallel with its 1.5 to 3 MOhm output resistance, so 10 MOhm costs 1.2 to 2.3 dB at tt_room. At ff_hot the low res_xhigh_po corner and tc1 bring R_s near 7.4 MOhm and the loss to 3 dB.
     - medium
     - The CMFB study compares resistive averaging with about 33 MOhm drawn per resistor against two nfet_01v8_lvt sense pairs, which do not load the output.
     - Covered on the schematic. The CMFB study in ``doc/design.md`` (``make cmfb-study`` on 71d41b3) tabulates the differential gain with each sensor and with an ideal servo in place of the sense network at all 15 corners. With 4.5 mm of res_xhigh_po_0p35 (33 MOhm at tt) per resistor the loss is 2.1 to 2.8 dB, the worst at ff_hot (77.26 against 80.03 dB), with the resistors at their low corner. The resistive sensor was chosen anyway, because the two nfet_01v8_lvt pairs lose the output range at the swing edges (second review, below). The extracted OTA comes with the layout issues.
   * - Switches at VCMI are off at the cold slow corners
     - At sf or ss, -40 C and 1.62 V with the switch node at 1.05 V, the nfet has 0.57 V of VGS with 1.05 V of back bias and is off, and the pfet has 1.05 V of VSG against a threshold of 1.15 V or more. R_on exceeds 10 kOhm, too high to finish the charge transfer in a 45 ns phase.
     - medium
     - The switches at VCMI and at the summing nodes use pfet_01v8_lvt sized for under 1 kOhm at sf_cold, and the transmission-gate primitive takes the device flavour as a parameter.
     - Partly covered. ``transmission_gate_3`` (pfet_01v8_lvt and nfet_01v8_lvt) reads 488 ohms at 1.05 V at the corner ``sf_cold`` of ``signoff/primitives.toml`` on its extracted netlist in ``signoff sim signoff/primitives.toml switch``, where the regular ``transmission_gate_1`` reads 24.3 kOhm, and ``tests/test_switch_bench.py`` holds the schematic cells to the same case. The integrator bench at every corner comes with step 8 (integrator bench), and the corner-crossing run with step 9 (views, datasheet and corner crossings).
   * - Integrator settling is marginal at ss_hot
     - With Cs = Ci the feedback factor is about 0.43 and each output carries about 1.7 pF, so the loop crosses at 30 to 37 MHz at ss_hot. The time constant of 4.3 to 5.3 ns needs 30 to 37 ns to reach 0.1 %, and slewing adds about 3 ns before any switch RC.
     - medium
     - Cs / Ci is at most 0.5, the integrating phase is long enough for its end value to settle, and settling is measured from the start of the phase.
     - Partly covered. ``mim_array_1`` holds Cs and Ci for both sides at 4 and 8 units of 124.8 fF (Cs / Ci = 0.5), and its groups' ratio error on the extracted array is at most 0.0102 % in ``signoff run signoff/primitives.toml``. The ``integrator`` bench, with its settling compared once with the hand estimate from the closed-loop bandwidth, comes with step 8, integrator bench.
   * - Input noise at 1 MHz has no room at 85 C
     - At tt_hot and ss_hot with the pair and the NMOS sinks at L = 1 um, thermal noise is about 12.5 nV/rtHz (45 % of it from the top sources). The nfet flicker noise of the pair and of the sinks adds about 10 nV/rtHz each, for 20.1 to 20.6 nV/rtHz in total.
     - medium
     - The pair keeps L of at least 1 um, the sinks at least 2 um, and the top sources run at low gm relative to gm1.
     - Covered on the schematic, and the stretch row is missed. ``benches/noise.sp`` reads 21.66 nV/rtHz at tt_room and 24.42 at ss_hot, and ``tests/test_noise_bench.py`` holds it within 25 % of a hand estimate from the operating point (23.33 and 26.61) and within a factor of 1.5 of the review's 20. The row (at most 20) is met only at tt_cold, ff_cold and fs_cold. The review's fixes took effect (the top sources give 2.6 % of the noise power), but the gain boosters, which the estimate left out, give about 49 %, most of it the flicker noise of their 0.5/0.5 um input pairs.
   * - The CI time budget is unproven on 2 cores
     - The OTA stage is about 190 ngspice runs on RC-extracted netlists plus seven rebuilt fault copies. That is 50 to 70 core-minutes by hand, against about 70 available in a 60-minute run on 2 cores.
     - medium
     - Every issue that adds a bench records a timed ``signoff run`` under ``taskset -c 0,1``, and benches stay in their short form.
     - Partly covered. Each issue that adds a bench records a timed ``signoff run`` under ``taskset -c 0,1`` in its closing note, and the first is the primitives run of step 1, skeleton and pair primitives. With the swing, slew and noise benches on the schematic and every junction in it, ``signoff run signoff/ota.toml`` takes 218 s on two cores and a whole ``.ci/run`` 531 to 646 s on b45ce73 (``doc/design.md``, Benches). The R-C extracted netlist is not timed yet, because the OTA has no layout.

Second review
-------------

A second review of the plan raised the case below. The plan, section Common-mode feedback, expects the symmetry of the two-pair sensor to hold the sensed level at the swing edges. This case, found by reading and not yet simulated, argues that mismatch can still move it.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 16 34 30 20

   * - Case
     - Failing case
     - Rule
     - Covered by
   * - The two-pair CMFB loses control of the common mode at the swing edges
     - With the outputs at 1.05 V and 0.55 V and VCM at 0.8 V, the low-density sense pairs are almost fully switched and their summed current hardly moves. A 3 % mismatch in the top current with a 60 % CMFB share then asks the loop for about 0.12 V of common-mode rise at 85 C, which lifts the upper output to about 1.17 V, where the gain falls first.
     - Symmetry does not prevent the shift, and mismatch is first simulated only after layout. Before a sensor is chosen, the CMFB study runs the ``swing`` bench with mismatch at ss_hot, records the output common mode at both swing edges, and rejects a sensor that misses the range there. The rule stands in the design notes and on the pending list (row ota:spec:mc_yield).
     - Covered on the schematic by the CMFB study in ``doc/design.md`` (``make cmfb-study`` on 71d41b3). The case holds, and it is larger than estimated: without any mismatch the pairs' common-mode loop gain falls by 13 to 24 dB at the edges of a 1 V range, the common mode falls to 0.56 to 0.68 V there, and the range misses 1 Vpp at 9 of 15 corners. In the swing run with 40 mismatch samples at ss_hot every sample misses (0.777 to 0.924 Vpp). The resistive sensor keeps 1.349 to 1.510 Vpp there, with the common mode at both edges between 0.734 and 0.775 V, so it was chosen and ``blocks/ota/sizing.toml`` selects it. ``signoff/ota.toml`` judges output_range on the schematic at all 15 corners.

Later review of the OTA layout plan
-----------------------------------

A later review read the plan's section on the OTA layout against the OTA schematic and worked its cases with the ``ac`` bench on the schematic, with junctions and wiring capacitance added by hand. Its figures are from those runs.

.. list-table:: Findings of the later review
   :header-rows: 1
   :widths: 16 32 8 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12. The pins and the balance limit do not fit the mirrored floorplan
     - With the P half on the left and both outputs pinned on the right edge, OUTP needs about 110 um more metal3 than OUTN, about 9.5 fF. INP and INN both enter on the left, and the pair brings INP out on another bus than INN. 5 % of the wiring capacitance is only 0.3 to 1 fF, smaller than any effect on offset or CMRR.
     - medium
     - Pins symmetric about the centre line, both gate buses of a pair brought out the same way, and a balance check that fails a pair only past 5 % of the larger and 1 fF.
     - Partly covered. The ``AABBBBAA`` pairs bring both gate buses out on locali to a metal1 pad past the row end, with equal metal (``tests/test_symmetry.py``, ``doc/design.md``, Pair cells). The whole OTA pins OUTP on the left edge and OUTN on the right, INP and INN, VCM and IBIAS mirrored on the bottom edge, and CMC and CMX side by side at the top centre, which ``tests/test_ota_layout.py`` checks in the built GDS. In the extracted OTA FP and FN differ by 0.1 %, but INP carries 7.8 fF (21 %) more than INN, because both gate pads of the pair sit at its right end, so INP crosses the axis (``doc/design.md``, The OTA laid out whole). The balance check comes with the extraction issue.
   * - 13. The schematic's phase margin leaves out the junctions
     - The templates wrote w and l only. With junctions fs_hot read 62.6 degrees instead of 66.1, and with 25 fF on FP and FN, 5 fF on GCP and GCN and 15 fF on each output 61.6.
     - high
     - The templates write ad, as, pd and ps from the row engine's columns, the sizing carries a wiring budget, and a schematic ``ac`` run with the budget as load holds at least 62 degrees at fs_hot, ff_hot and fs_room, the sizing mended where it does not.
     - Covered on the schematic. ``tests/test_junctions.py`` checks that every written finger carries nonzero junctions and matches Magic's extraction. On 26de93f the junctions took fs_hot from 67.47 to 63.49 degrees. ``make wiring-budget`` and ``tests/test_wiring_budget.py`` run the budget at the three corners, with GCP and GCN loaded and bare. On 8c68c8a the bare case read 61.65 degrees at fs_hot, so each booster output got a 3 x 3 um MIM capacitor to VDD, and on adcc1c1 the run reads 66.22 degrees at its worst (ff_hot). The booster tile's extracted wiring is read against the budget by ``make check-wiring`` (finding 14). On the extracted OTA FP and FN carry 86 fF and GCP and GCN 32 fF against 25 and 5 fF, of which 67.6 fF of FP is the cells' own metal, a miss listed in ``tests/misses`` (``check-wiring:ota``). ``signoff run`` on the extracted OTA reads 62.51 degrees at its worst (ff_hot), after the booster capacitors went to 5 x 5 um and the gate buses' locali was widened (finding 24).
   * - 14. The floorplan splits each booster across the PMOS and NMOS regions
     - Each booster's inner nets (YAP, YBP, MBP and the N side's) would cross from the PMOS to the NMOS region. 5 fF more on each gives 60.3 degrees at fs_hot, and 10 fF 59.3.
     - high
     - Each booster is one tile, ``ota_booster``, placed twice beside the top source it serves, with its inner nets at most 3 fF of wiring each.
     - Partly covered. ``ota_booster`` is a cell of ``signoff/ota.toml``, clean in DRC and LVS, and the OTA netlist places it twice, so YA, YB and MB stay inside it. ``make check-wiring`` reads its extracted inner nets at 9.73, 9.96 and 8.90 fF against the budget's 3 fF (on 37b41ab), of which the cells' own metal is 4.6 to 6.6 fF. The miss is listed in ``tests/misses`` (``check-wiring:ota_booster``). With both tiles' R-C extractions in the schematic the ``ac`` bench reads 68.78 degrees at its worst against 68.54 (``doc/design.md``, the OTA's cells and tiles). In the extracted whole OTA, CI reads them at 9.59 to 11.09 fF with ``python -m rombic.checks.wiring ota``, listed as ``check-wiring:ota``, and every binding row is met with them.
   * - 15. Transient benches on the R-C netlist take most of the CI budget
     - A 400 ns transient runs in 122 s on the R-C netlist against 29 s on the schematic, so slew and the integrator at 15 corners would need about 84 core-minutes against about 70.
     - high
     - Short transient windows, each bench timed on an R-C stand-in before it is added, and a coarser R-C netlist of our own through signoff's ``extracted`` key if still over. No corner or row is dropped.
     - Covered for the benches that exist. The slew window is 85 ns. ``rombic/coarse.py`` shorts each supply of Magic's R-C netlist into one node (92 % of its 21,827 resistors) and keeps every signal net's resistors and every capacitor, and ``signoff/ota.toml`` takes it through ``extracted``. At ff_hot, fs_hot and ss_hot it reads within 0.61 % of Magic's netlist in UGF and slew and within 0.08 degrees in phase margin, in 24 s against 5 min 23 s (``doc/design.md``, The coarser R-C netlist). The timed runs of the whole OTA are in ``doc/design.md`` (Benches).
   * - 16. The centre common-centroid cells are not mirror-symmetric
     - In ``DABBA...ABBAD`` both end dummies and 7 diffusion columns against 4 land on net A, which is FN in ``ota_pair``, about 18 fF more than FP, and ``ota_share`` puts its dummies on FP. INP leaves on the upper bus and INN on a metal1 strap.
     - medium
     - A pair unit that ends on the common source column (``AABBBBAA``), with the dummies on the source and both gate buses brought out the same way.
     - Covered in the cells. ``common_centroid_pair_4`` signs the unit off in ``signoff run signoff/primitives.toml``. ``ota_pair``, ``ota_share``, ``ota_sense`` and ``ota_sense_load`` use it, and ``tests/test_symmetry.py`` counts each drain's columns (4 and 4 in ``ota_pair``, against 7 and 4 with ``ABBA``) and each gate bus's locali and metal1 from the written GDS. On 8c68c8a the units gave 1.4 of the 4 degrees that the junctions cost at fs_hot back. In the extracted OTA FP and FN differ by 0.13 fF (0.1 %), INP and INN by 7.8 fF (21 %). The balance check comes with the extraction issue.

Review of the OTA schematic before its layout
---------------------------------------------

A review measured the landed schematic as a whole before its layout was drawn: every bench at crossings of process, passives, temperature and supply, a noise run with each device's share, a sweep of the CMFB sensor's resistance, and 40 mismatch samples with a seed that the project had not used. A second reviewer then ran the resizes of findings 17 and 18 together. The failing cases are their runs, on the schematic of 341876d.

.. list-table:: Findings of the review of the OTA schematic
   :header-rows: 1
   :widths: 16 32 8 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17. Input noise misses 20 nV/rtHz at 12 of 15 corners, and the boosters are half of it
     - ss_hot reads 24.42 nV/rtHz. The near-triode CMFB share turns booster noise into output current, and sets about 65 % of the offset variance (2.37 mV sigma at tt_room over 40 samples).
     - medium
     - The share and its diode in the sense load at L = 1 um with the current per finger kept, and the booster pair at W = 1 um.
     - Covered on the schematic. The sizing code draws the share and its diode at 5.15/1 um (sized at 0.5 um and scaled, 5 uA a finger) and the booster pair at 1/0.5 um. The ``noise`` bench reads 19.04 nV/rtHz at its worst corner (ss_hot), and the new ``offset`` bench 1.290 mV sigma over the 40 samples at tt_room that CI runs, against 2.451 mV on the old netlist (``signoff run`` on 2df56e3). After extraction both come with the whole OTA's layout.
   * - 18. The 33 MOhm sensor takes a third of the area budget for 1 dB of gain
     - The resistors and bridges take 6,704 um2, and the whole OTA was estimated at about 23,700 um2 against the 20,000 um2 row.
     - medium
     - R_s of 5 to 10 MOhm per resistor, chosen by the sizing code for at least 66 dB of worst-corner gain with the sensor's load.
     - Covered on the schematic. The sizing code takes the fewest 113 um legs between 5 and 10 MOhm whose predicted worst-corner gain keeps 66 dB plus its 3 dB tolerance: seven legs, 791 um or 5.83 MOhm. The ``ac`` bench reads 70.69 dB at ff_hot, each resistor cell is 5.74 x 119.19 um (684 um2, against 2908 um2), and the CMFB study's budget table holds the sensor to 66 dB and 55 degrees. ``tests/test_ota_sizing.py`` moves the target just past one leg's gain and takes one leg more.
   * - 19. The swing bench can take a false operating point for a figure
     - Seed 91226, sample 20 at ss_hot read 0.636 Vpp, because one sweep point settled with the output common mode at -0.38 V. At 10 MOhm the ``ac`` bench settled at tt_hot with SM at -4.6e14 V.
     - high
     - Node sets on OUTP, OUTN and SM, and a point more than 0.2 V from VCM voids the run, never gives a figure.
     - Covered on the schematic. ``tests/test_false_points.py`` runs the sample through ``signoff sim``: it reads 1.4332 Vpp. A common-mode dip planted at one sweep point of a behavioural OTA voids the ``swing`` run with a message that names the point and the value, and a common mode 0.21 V from VCM voids every bench, while 0.19 V gives its figures. With the 10 MOhm sensor of ``tests/cases/sizing_sensor_10meg.toml`` the ``ac``, ``cmfb`` and ``swing`` benches run at tt_hot, sf_cold and ff_hot with no void; the ``ac`` run at tt_hot was void before. ``doc/design.md``, False operating points, gives the runs.
   * - 20. With both resizes in, the common-mode loop misses its 45 degree row
     - The larger share puts about 1.1 pF on CMC, and a shorter strip lets more of the output reach SM at high frequency: 44.88 degrees at 5 MOhm (ff_hot), 46.06 and 46.66 with the legs split.
     - high
     - The bridges scale with R_s, chosen with it at all 15 corners with the legs split, for at least 55 degrees on the schematic.
     - Covered on the schematic, with a different bridge rule. The resistor's netlist now writes one device per leg, so every bench runs on the legs. The CMFB study's scan of 5, 7.5 and 10 MOhm against 1.5 to 3 um bridges found the best margin at 2 um for every resistance (71.7, 78.0 and 76.3 degrees) and 42.8 to 60.0 degrees at 1.5 and 3 um, so the bridge follows the sense node's capacitance rather than R_s and stays at 2 um. The CMFB phase margin reads 79.70 degrees at its worst (ff_hot) on 2df56e3. At 10 MOhm the ``cmfb`` run at fs_cold settles at a false point with the outputs at 1.976 V whatever the bridge, which the bench voids.
   * - 21. Node sets do not keep the swing sweep off false operating points
     - With node sets alone, 40 samples at ss_hot still held false points at 5, 10 and 33 MOhm, because every ``dc`` sweep point starts again from gmin stepping.
     - high
     - The swing sweep continues from a converged centre point, and the sensor resistance is fixed only after 40 samples of the CI seed at ss_hot run clean.
     - Covered on the schematic for the swing bench. It now sweeps by two slow transient ramps, each from the operating point at zero output outward, which never fall back to gmin stepping. 40 samples at ss_hot with the CI seed and with seed 91226, on the 33 MOhm sensor and on the 10 MOhm one, give figures in all 160 runs, 1.3133 to 1.5112 Vpp; with the old ``dc`` sweep the 10 MOhm runs held 5 bad samples of 80. With the sensor split into its legs the range reads 1.4470 Vpp or more at all 15 corners (0 at ff_room and 1.1909 at tt_cold before). The sensor's resistance is chosen with the resize, and the yield row in CI comes with the yield bench.
   * - 22. Only three decks were to get the node sets
     - The ``cmfb`` bench at sf_cold with the 5 MOhm sensor settled with both outputs at 1.914 V and SM at -4.98e14 V, so the run was void and the CMFB row failed. The ``supply`` bench at ss_room and 1.8 V hit the same overflow.
     - high
     - Node sets and the 0.2 V check in every deck that instantiates the OTA, and in the wiring-budget and CMFB-study runs.
     - Covered for the decks that exist. ``tests/test_false_points.py`` reads every deck that instantiates the OTA (the six benches, the two open-loop decks of ``tests/cases/`` and the slew operating-point deck) for the node sets at VCM, the check and, except the open-loop swing deck, source stepping, so a bench added under ``benches/`` (offset, yield, integrator) must carry both. ``make wiring-budget`` and ``make cmfb-study`` run the same benches through ``signoff sim``; the budget's capacitors now go inside the OTA subcircuit, so SM keeps its name, and the study lists a run voided for a false point instead of failing. Every bench also turns gmin stepping off, so a failed Newton solve falls back to source stepping: with the node sets alone a 5 MOhm sensor still voided the ``cmfb`` run at fs_cold, and with source stepping all six benches give figures at all 15 corners on it, on the 10 MOhm one and with the sensor split into its legs. The failing case itself did not show on the 5 MOhm sizing run here (678 um in 6 legs), whose old ``cmfb`` run at sf_cold and ``supply`` runs at ss_room gave figures.
   * - 23. The larger share takes back the sensor's area
     - ``ota_share`` at L = 1 um is drawn 44.73 x 9.31 um, and the core with 5 or 10 MOhm resistors comes to about 21,400 or 22,200 um2 by the band method.
     - medium
     - The area estimate counts the growth, the share in two rows, and the resistors in the spare width of the narrower bands.
     - Covered by the estimate. The share is drawn in two rows, 26.27 x 18.66 um (``common_centroid_pair_5`` signs the form off among the primitives), so the PMOS band is 140.4 um wide instead of 158.8. The band method in ``doc/design.md`` puts the core at 16,990 um2, and the block at 16,990, 20,420 or 20,760 um2 with the 5.83 MOhm resistors cut into the narrower bands' spare width, turned into thin bands, or in side columns. The layout of the whole OTA puts the resistors in side columns that reach under the channels and rails, and ``signoff run`` reads ``ota.area_um2`` at 19,658 um2.

Findings made while the whole OTA was laid out
----------------------------------------------

The whole OTA was extracted (R-C) and run through every bench. The failing case below is a run of the ``ac`` bench on its first extracted layout, and its parts were found by shorting one group of nets at a time in the coarser R-C netlist.

.. list-table:: Findings of the OTA's layout
   :header-rows: 1
   :widths: 16 32 8 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24. The input pair's gate buses put about 1 kOhm inside the loop
     - The extracted OTA read 56.56 degrees of phase margin at fs_hot on Magic's netlist. From the INN pin to the pair's gates the extraction holds 0.76 to 1.33 kOhm, most of it in the 0.17 um locali strip that brings each gate bus of a mirrored row out to its pad. Shorting INP and INN alone took fs_room from 54.61 to 61.93 degrees, and no other group of nets moved it by more than 0.3 degrees.
     - high
     - Each pad bus's locali strip is widened by 0.23 um towards the diffusion and 0.12 um away from it, alike on both buses, and the booster capacitors go from 3 x 3 to 5 x 5 um, the fix of finding 13 for a margin under 62 degrees.
     - Covered on the extracted OTA. From INN to the gates the resistance is 0.48 to 0.76 kOhm. ``signoff run signoff/ota.toml`` reads 62.51 degrees at its worst (ff_hot) and meets every binding row at all 15 corners. The primitives and the OTA's cells pass DRC and LVS as drawn again, and ``tests/test_symmetry.py`` still finds equal locali on both buses of each pair cell.

Review of the OTA layout
------------------------

The whole OTA as laid out on e9d4009 was measured before its extraction and balance work, on the built GDS and on Magic's two R-C netlists. The failing cases below are those measurements, and the covering runs were made on the repair.

.. list-table:: Findings of the review of the OTA layout
   :header-rows: 1
   :widths: 16 32 8 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25. The PMOS core hangs on one riser, and the coarser netlist hides its drop
     - Every connection from the VDD rail lay left of x = -13 um, and the top sources, the share and both boosters reached VDD through one 0.28 um metal2 riser with one via1 and one via2. On Magic's full netlist at tt_room the share's sources read 12.42 mV below the VDD pin and the tail's 3.46 mV above the VSS pin, and the nominal offset read -0.6525 mV on Magic's netlist against -0.0428 mV on the coarser one.
     - high
     - Straps, posts and legs at least 2 um wide, joined to the rails on both sides of the centre line, with via arrays at every overlap, a VSS strap across both halves, and a second via beside every routed supply via. Our own supply-drop measurement on Magic's netlist, and a test that the two netlists' nominal offsets agree within 0.1 mV.
     - Covered in CI except for one cell. ``make check-supply-drop`` on bf00aa9 reads at most 0.814 mV below VDD and 0.970 mV above VSS in every cell but the VCP generator, whose 1.473 mV is mostly the 106 Ohm of its lower device's own source contacts, a miss listed in ``tests/misses`` with three recorded attempts. ``tests/test_coarse.py`` reads the nominal offset at -0.1658 and -0.1126 mV on the two netlists (460f6ed). The composition stops on a supply via it cannot double, and ``tests/test_compose.py`` covers that step.
   * - 26. INP runs over an INN gate finger, and the inputs see different neighbours
     - Both gate pads of the pair sat at its right end, so INP climbed on metal2 over an INN gate (2.66 um2) and crossed the centre line. INP carried 36.36 fF of wiring and INN 28.59 fF (21 %), and VCM and IBIAS ran 24 um beside one input each.
     - high
     - The pair form whose gates leave at opposite ends (``common_centroid_pair_6`` signs it off), INP and INN drawn as mirror images beside the pair, no route over the pair's body, TAIL's risers placed to balance the two inputs, and the bias pins moved to the top edge.
     - Covered. ``tests/test_ota_layout.py`` fails when any metal of the top cell lies over the pair's gates; on e9d4009's GDS it finds INP's metal2 at (-7.745, 29.26) um, and on this layout none. ``make extract`` on bf00aa9 gives INP 23.26 fF and INN 22.71 fF (2.4 %).
   * - 27. The pin plan does not suit the switched-capacitor integrator
     - The feedback capacitors join OUTN to INP and OUTP to INN. With the outputs on the side edges and the inputs at the bottom centre, each feedback path was about 137 um and the two crossed under the pair, and the outputs left across the sensor resistor columns.
     - medium
     - OUTP, INN, INP and OUTN along the bottom edge, symmetric, each input beside the output that feeds it back, and VCM, CMC, CMX and IBIAS along the top edge with CMC and CMX side by side.
     - Covered by ``tests/test_ota_layout.py``, which reads the order and the mirror image of the pins on both edges from the built GDS. The integrator bench's layout comes later.
