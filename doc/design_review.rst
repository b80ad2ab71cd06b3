Design review findings
======================

The design review of the architecture gave the ten findings below, and later reviews gave the cases and repairs that follow them. Each has its failing case, its severity, the fix that the design carries, and the test or run of this project that covers it. A finding whose part is not built yet names the issue that builds it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - DR1
     - high
     - With 2 µm switching pairs the kit's sg13_lv_nmos needs 0.82 V (tt) and 0.87 V (ss) of gate-source voltage at 200 µA, so at ss the tail node falls to about 0.09 V, the tail carries about 118 µA and the swing is about 142 mV.
     - jd_cml_latch_x1 is drawn with 12 µm pairs (six 2 µm fingers) under a 1:10 tail mirror of 2 µm by 0.5 µm fingers. The tail node is budgeted at 0.27 V or more.
     - Run check-jd_cml_latch_x1-20261220-db85690 (``python -m jetsam.check jd_cml_latch_x1``, extracted netlist): latch_x1_itail is 190.3 µA at tt and 177.0 µA at ss, latch_x1_swing 315 and 317 mV, the tail node 0.351 V at tt and 0.240 V at ss, and the stack headroom 3.6 mV at tt and -16 mV at ss. The rows hold, but the tail node missed the 0.27 V budget at ss and the clock pair sat at the edge of saturation. The redrawn latch (section The latch redraw below) meets the tail-node budget with a 24 µm clock pair, 0.2845 V at ss in a two-latch divider (run check-jd_cml_latch_x1-20261220-a8aa49e), and the clock pair's saturation stays open in signoff/pending (brief:budget:latch-stack-ss). Run check-jd_cml_latch_x1-itail200u-rload3k-w2.0-20261220-db85690 showed the failing case itself: 112 µA and a 0.087 V tail node at ss with 2 µm pairs. After the redraw, whose clock pair has twice the fingers of a switching device, the same set carries 141 µA with a 0.125 V tail node at ss and still misses latch_x1_itail (run check-jd_cml_latch_x1-itail200u-rload3k-w2.0-20261220-a8aa49e). The datasheet of jd_cml_latch_x1 tables the library cell and this set from the runs at commit a8aa49e. bias_itail holds at 185.1 µA (tt) and 184.3 µA (ss), run check-jd_bias-20261220-db85690.
   * - DR2
     - high
     - CmlLatch(itail="200u", rload="3k") swings 600 mV, not 300 mV, and a halved tail mirror then still gives about 300 mV. With 2 µm pairs the pair gain at ss is below 1, so the hold pair cannot regenerate.
     - x1 cells use 1.5 kΩ loads and pairs of at least 8 µm. The swing minimum of 200 mV lies between the faulted and the clean value at ss. The example parameter set still builds a cell.
     - The planted fault tail_mirror_halved draws and netlists 1 µm tail fingers, and ``signoff run signoff/jetsam.toml`` at commit de0fb79 catches it by latch_x1_swing at 144.9 mV (tt) and 145.3 mV (ss), against 315 and 317 mV for the clean cell (run check-jd_cml_latch_x1-20261220-db85690). The logic check holds the clean latch's state at ss. The example parameter set builds. Run check-jd_cml_latch_x1-itail200u-rload3k-w2.0-20261220-db85690 showed the narrow pair losing its state at ss in the logic check (11 of 48 steps differ) with a 112 µA tail; with the redrawn latch's 4 µm clock pair it keeps its state, carries 141 µA and swings 395 mV settled at ss (run check-jd_cml_latch_x1-itail200u-rload3k-w2.0-20261220-a8aa49e). tests/test_crosscheck.py compares the swing with itail x rload and the tail with 10 x IREF on a real run at tt and ss, and tests/test_measure.py holds the swing reading to a synthetic waveform with a common 40 mV kick in both edge orders.
   * - DR3
     - high
     - Nothing turned the Schmitt trigger's single-ended output into the differential input of the buffer; tying AN to a fixed level collapses the tail for half of each cycle.
     - New cell jd_s2d with complementary full-swing outputs of matched delay; skew row of 15 ps at most.
     - jd_s2d is drawn and signed off. On the extracted netlists its skew into the buffer's input is 3.40 ps at tt and 6.86 ps at ss against the s2d_skew row's 15 ps, where the kit's sg13g2_buf_2 and sg13g2_inv_2 on the same load give 45.0 and 72.8 ps (run check-jd_s2d-20261221-c9abb17). The chain bench, jd_s2d driving jd_cml_buf_x1 clocking a two-latch divider, divides at 1 GHz at tt and ss (run check-jd_cml_buf_x1-20261221-c9abb17). The refdiv_divides row comes with the slice.
   * - DR4
     - high
     - The planned BiCMOS output stage stalls the rising edge at 0.3 to 0.4 V and holds the low state at about one VBE.
     - Output stage redrawn: Q1 emitter follower with its base discharged into Y, Q2 pull-down fed from VDD through a PMOS and discharged to VSS, full-swing MOS shunts driven from the pre-driver.
     - jd_schm_bicmos is drawn with that output stage, behind a two-inverter pre-driver, and signed off. Its logic check passes at tt and ss (24 steps agree at each). The bench gives an output high of 1.2 V and 1.08 V and a low of 6.2 and 5.5 mV at tt and ss, with 0.0013 and 0.0094 µA of DC supply current in the high state and 58.6 and 36.2 µA in the low state, where Q2's base is fed from VDD (run check-jd_schm_bicmos-20261221-36976a0).
   * - DR5
     - high
     - Discharging Q1's base to VSS while Y is high puts about VDD across the reverse emitter-base junction, above BVEBO at every corner.
     - Q1's base is discharged into its own emitter; reverse VEB is a row at tt and ss.
     - schm_bicmos_veb is met with 0.105 V at tt and 0.153 V at ss, and schm_bicmos_vce with 1.284 and 1.127 V, over every transient of the bench (run check-jd_schm_bicmos-20261221-36976a0). The planted fault q1_base_to_vss draws and netlists Q1's base discharge to VSS, and ``signoff sim signoff/jetsam.toml schm_bicmos --corner tt`` on a patched copy of commit a2bb590 read 1.173 V of reverse VEB, so the row fails as it must. The ff corner is left to make corners (brief:command:make-corners).
   * - DR6
     - medium
     - At 1.2 V the npn13G2 pull-up stops at VDD - VBE, so the 50% delay into 0.5 pF is set by the MOS shunts and the gain over a CMOS Schmitt trigger is not assured.
     - The comparison with jd_schm_cmos is part of the study, and a loss is reported.
     - Both cells were measured on the same benches (runs check-jd_schm_bicmos-20261221-36976a0 and check-jd_schm_cmos-20261221-36976a0). Into 0.5 pF the npn13G2 devices gain nothing: Y rises in 223 against 221 ps at tt and 345 against 344 ps at ss, and Y falls in 302 against 248 ps and 487 against 392 ps, slower than the baseline. They gain from 1 pF on the rising edge (286 against 320 ps at tt) and at 5 pF on both edges (772 against 1112 ps rising and 563 against 1084 ps falling at tt). The cell draws 17% more supply current into 0.5 pF at tt (224.5 against 191.3 µA) and is 2.56 times the baseline's area. The datasheet of jd_schm_bicmos tables every load and corner.
   * - DR7
     - medium
     - The 5 GHz speed estimate came from the broken 2 µm design point; with 12 to 16 µm pairs about 3 GHz at ss is expected, against 2 to 3 GHz for the kit divider.
     - The margin over the kit divider is stated as not assured; the binding row is 2.0 GHz and a miss of the goal is listed.
     - Not yet built; no issue builds jd_cml_div2 and jetsam.fmax yet.
   * - DR8
     - medium
     - A 0.9 µm Metal1 rail carries 0.9 mA, about what the slice draws, and the template had no way to strap the rails.
     - Metal3 shadows over both rails, joined by Via1 and Via2 stacks at least every 4.8 µm; slices fed from both ends.
     - The template check's shadows and stacks rules on every built cell (``make template-check``), with cases just past each limit in tests/test_template_check.py. The block's largest rail current is not yet built (the refdiv block has no issue yet).
   * - DR9
     - low
     - The retiming flop sampled on the edge that launches the divided output, and no margin was checked.
     - The flop samples on the falling edge of the squared reference; REFIN is 400 mV peak to peak at 156.25 MHz with 625 MHz as the stress point.
     - Not yet built; the refdiv block has no issue yet. The rows refdiv_margin and refdiv_divides stand in signoff/pending.
   * - DR10
     - medium
     - The current Schmitt trigger's thresholds had one measuring method only, and the printed equation 2.37 misplaces two brackets.
     - A second method from DC sweeps of IIN up and down; the corrected formula printed beside both and not gated.
     - Not yet built; jd_schm_imode has no issue yet.

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification. Each was held against the plan as written, R2-1 also by computing the crossings of an ideal comparator with the stated thresholds (high from 58.2° to 150.0°, 408 ps of the 1600 ps period), and each held. None of the parts it concerns is built yet, so each stands in signoff/pending with the rule it sets for that part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule for the part
     - Status
   * - R2-1
     - With VT+ = VDD/2 + 170 mV, VT- = VDD/2 + 100 mV and a 200 mV amplitude at 625 MHz, the squared reference is high for about 408 ps, not 800 ps. Half a period less path delay and setup then passes while the data changes about 8 ps before the sampling edge.
     - refdiv_margin is the lesser of the formula and the least measured time from the flop's D crossing to its sampling edge, less setup, over many cycles and both data edges. The block bench also shows division at 625 MHz.
     - Open, brief:case:refdiv-duty-cycle.
   * - R2-2
     - The Schmitt window, VCE, VEB and division are judged only at tt and ss. A skewed MOS corner can move VT+ out of the sine's reach, and ff can push Q1 past BVCEO, with SIGNOFF PASS and an empty pending list.
     - make corners applies the specification's limits for the Schmitt window, VCE, VEB and refdiv division at ff, sf and fs, exits non-zero on a miss, and each miss stays in signoff/pending.
     - Open, brief:case:corners-unjudged and brief:command:make-corners.
   * - R2-3
     - The npn13G2 collector-current limit of 3.5 mA per emitter is stated but never measured. A 0.6 V edge in 60 ps into 0.5 pF already needs 5 mA, carried mostly by Q2.
     - Every Schmitt bench reports the peak collector current per emitter of Q1 and Q2 over every transient, including the heaviest load and the ff corner, and fails above 3.5 mA.
     - Open, brief:case:npn-collector-current.

Repairs from the review of the first cells
------------------------------------------

The first two cells were tried as a new user would, on a clean clone, and read file by file. Each item below was repaired at its cause, and each names the test that now covers it. Tests live in tests/ and run in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FC1
     - high
     - ``CmlLatch(itail="200u", rload="3k", w="2.0")`` raised a TypeError, because ``CmlLatch`` was the PCell declaration. A bad parameter given through the PCell gave an empty cell. ``import jetsam`` worked only from the project root, so a bare ``pytest`` failed at collection.
     - ``from jetsam import Bias, CmlLatch`` gives constructors that check the parameters, draw the cell, print as the parameter set and write GDS, CDL and LEF into a named folder. A bad parameter raises the message that ``python -m jetsam.cell`` prints. The PCell declarations are now BiasPCell and CmlLatchPCell. .ci/run installs the package editable into its venv.
     - test_cell.py: test_api_example, test_api_defaults_and_names, test_api_refuses_with_the_command_message, test_api_refuses_unknown_parameter_and_views, test_package_imports_from_any_folder.
   * - FC5
     - medium
     - Both LEFs said ``SYMMETRY X Y``, so a placer could flip a cell about x, which swaps VDD and VSS and moves VBN to y = 12.60 µm.
     - jetsam/lef.py writes ``SYMMETRY Y``, and the template check's outline rule fails any other symmetry or a missing statement.
     - test_lef.py: test_header_and_size. test_template_check.py: test_outline_symmetry (Y passes; X Y, X, Y R90 and none fail).
   * - FC2
     - high
     - Four loops of kit loads run together failed 2 to 3 times in 80, once silently, because the kit writes fixed files into the system's temporary folder and jetsam/kit.py swallowed its output before the kit called sys.exit.
     - Each load runs in a private temporary folder, with the kit's output captured. A failed load raises KitError carrying the kit's own text.
     - test_kit.py: test_parallel_loads_all_succeed (4 processes, 20 loads each), test_load_that_exits_raises_with_its_text, test_load_that_raises_names_the_error, test_silent_exit_says_nothing_was_printed, test_load_uses_a_private_folder.
   * - FC3
     - medium
     - The bias fault was built with GDS only and checked beside the clean build's LEF, and it moved the template constant that the check also reads.
     - Every fault is built with ``make cells``, which writes every view. Both bias faults now move the line that draw.outline draws. The line moved onto the VDD rail puts the VBN pin inside the VDD pin, so the LEF writer refuses the build, and that refusal is the catch. A second fault draws the line one Metal3 track too high, builds cleanly and fails the template check on bias, pins, keepout and metals. The patches apply with no offset. ``make layouts`` is gone.
     - test_faults.py: test_template_check_catches_fault, test_build_refuses_bias_on_vdd_rail, test_patch_is_marked_and_applies_exactly. ``signoff run --only faults``. test_template.py holds every template constant to the README's table, so moving BIAS_TRACK_Y (to 3.36 µm, say) fails there although generator and check would agree.
   * - FC4
     - medium
     - A LEF with PIN D deleted, or with an unknown USE, passed the template check. A RECT holding nan stopped with a ValueError and no file or line. Many of the check's messages were reached by no test.
     - A ports rule compares the LEF's pins, DIRECTION and USE with jetsam/ports.py. Pins are held to the pin rules by their port, whatever their USE, and only VBN may be pinned on the bias track. Numbers must be finite, and every LEF parse error names its file and line.
     - test_template_check.py: test_ports_missing_pin, test_ports_extra_pin, test_ports_wrong_statement, test_pin_rules_hold_whatever_the_use, test_signal_pin_on_the_bias_track_fails, test_outline_not_one_box, test_outline_lef_origin, test_stack_vias_off_metal2, test_rail_without_stack, test_tap_without_cont, test_psd_over_ntap_fails, test_pin_without_geometry, test_pin_vertical, test_pair_pin_on_two_tracks, test_lef_parse_error, test_nwell_band_bottom, test_last_pin_track.
   * - N1
     - medium
     - ``python -m jetsam.cell --name "bad name"`` wrote ``.subckt bad name`` and exited 0, and ``--name ../../escaped`` wrote outside build/.
     - A name must be a legal cell name (letters, digits and _, not starting with a digit), checked before anything is drawn or written. Garbled ``--views`` are refused the same way.
     - test_cell.py: test_build_refuses_and_writes_nothing, test_build_takes_a_legal_name, and the limit cases test_bias_filter_longest (4.25k and 4.26k), test_bias_filter_least_length, test_latch_load_least_length and test_latch_zero_tail_and_load.
   * - N2
     - low
     - template_check.py and lef.py took the layer table from the drawing helpers, so loading the check loaded the code that it checks. Unused code remained.
     - The layer table is jetsam/layers.py and the port table jetsam/ports.py, beside template.py. units.spice, template.METAL3_PITCH and the nwell_full option are gone.
     - test_imports.py: test_checks_load_without_the_generators. test_template_check.py: test_checker_leaves_the_generators_out.
   * - N3
     - low
     - The pending list had no row for the next release, for the hand formula of jd_schm_imode's upper threshold, or for Verilog specify delays from Liberty.
     - Rows brief:release:xor, brief:release:div3-prescaler, brief:release:mismatch-monte-carlo, brief:case:imode-hand-formula and brief:view:verilog-specify.
     - ``make pending`` prints them.
   * - N4
     - medium
     - Nothing said how a slice meets the kit's rows. Four kit rows have VSS at both edges, so a cell abutted to them shorts its VDD rail to a kit VSS rail and breaks NW.c, NW.d, NW.f and pSD.a.
     - The README's template section says that a slice is placed as a macro with a halo and never inside the kit's rows. The routed block's proof of it stands under brief:block:refdiv.
     - Not yet covered by a run: the routed refdiv block is not built.

Note that the architecture's fault table first expected the bias line moved onto the VDD rail to fail the template check. With every view built from the faulted source, the LEF writer refuses the cell first, so the template check never sees it. The table now accepts the build's refusal for that patch, and the patch bias_track_one_track_up shows the template check's bias rule failing (finding SL6 of the Design review of the architecture, section Review of the redrawn latch and the refdiv slice), so the finding is closed.

Measured tables of the first cells
----------------------------------

The latch bench after extraction gave three findings beyond the rows. Each is open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Item
     - Finding
     - Run
     - Status
   * - M1
     - The swing reading, half the peak-to-peak of V(Q) - V(QN) per output half-period, cancels the common kick but not the data input's feedthrough while the latch holds. It reads 315 mV at tt and 317 mV at ss against a settled 279 and 281 mV (322 and 329 mV against 284 and 286 mV after the redraw, run check-jd_cml_latch_x1-20261220-a8aa49e). The swing row still separates the clean cell from the halved tail (145 mV) by a wide margin.
     - check-jd_cml_latch_x1-20261220-db85690
     - Open, brief:case:swing-data-feedthrough. The datasheet gives both readings.
   * - M2
     - At ss the tail node averages 0.240 V and dips to 0.202 V, the tail carries 177 µA, and the clock pair's headroom is -16 mV. The data pair needs 0.639 V of gate-source voltage, not the budget's 0.51 to 0.55 V, which pulls the data-pair source down to 0.441 V.
     - check-jd_cml_latch_x1-20261220-db85690
     - The tail node meets its budget since the redraw (L6 below). The stack stays open, brief:budget:latch-stack-ss.
   * - M3
     - The two ways of reading the clock-to-output delay differ by 13% on the slower edge (110 against 124 ps at tt), because the common kick moves one side's crossing early on one edge and late on the other. Their means over both edges agree within 2.4%.
     - check-jd_cml_latch_x1-20261220-db85690
     - Covered by tests/test_crosscheck.py, which bounds the means at 10% and the slower edges at 25%.

The latch redraw
----------------

The first layout of jd_cml_latch_x1 passed DRC, LVS and its logic check, but it would not have passed a library designer's review. Q and QN differed by 6.7% in wiring capacitance (7.36 and 7.85 fF) and coupled by 2.14 fF, mostly where the Q Metal2 line ran over QN's Metal1 drain bar. Each device was one block of six fingers, with no dummies, and the centroids of the data, hold and clock pairs lay 4.8, 12.5 and 4.5 µm apart (a measurement of the first layout that this project did not repeat). The clock pair and tail sat 4 µm off the data row's axis, Q and S2 each reached their devices through two lone Via1, and in a two-latch divider at ss the tail node averaged 0.2385 V against the 0.27 V budget. The generator was rewritten, and jd_bias with it. Each item below names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Item
     - Change
     - Covered by
   * - L1
     - The data and hold pairs share one row, MD, MH1, MH2, MDN repeated, so that each pair is interleaved and MD and MH1 (MH2 and MDN) share their drains. The clock pair lies under it finger under finger, MCK, MCKN, MCKN, MCK repeated, common-centroid for the library cell, and the tail under the clock pair, all on the cell's axis. Every row ends in dummy fingers tied to the strip beside them, and a short row gets more.
     - LVS of the library cell in every ``signoff run`` (the dummies have all terminals on one net, which signoff drops as shorted dummies), and tests/test_cell.py, which runs signoff's DRC and LVS on five parameter sets that stress the floorplan (the narrowest pair, the narrow example, two fingers a device, an odd tail and a one-finger tail). All fifteen sets tried by hand were clean.
   * - L2
     - Q and QN are each other's image turned half a turn about the centre of the data row. Each collects its drains and hold gates on a Metal1 bar on its own side of the row, held back from the other output's drain strips, and reaches its load through a riser at its own end. The Q and QN pins are on adjacent tracks, one over each bar, so that they never run side by side.
     - ``make wiring`` in the test command holds the CI build to the matching rule (at most 2% apart, at most 1 fF between), and tests/test_netcap.py and tests/test_check.py hold jetsam.netcap and the record to hand-made netlists. Run check-jd_cml_latch_x1-20261220-a8aa49e: Q 8.052 fF and QN 8.129 fF, 0.96% apart, 0.756 fF between them.
   * - L3
     - Every branch that carries tail current changes layer through at least two Via1: each source strip has its own Via1 onto its row's track, the S2 tracks meet at two risers, one at each end, and each output bar ends in a via pair. The S1 end strips run straight from row to row on Metal1.
     - The generator draws it for every parameter set; no check measures it.
   * - L4
     - The bias diode of jd_bias is the middle finger of a three-finger row at the tail row's height and finger pitch, between two tied-off dummies, so that it sees the diffusion and poly of an inner tail finger. Its gate is contacted above the row, where a tail finger's is contacted below.
     - bias_itail 185.1 µA at tt and 184.3 µA at ss (run check-jd_bias-20261220-a8aa49e), as before the redraw.
   * - L5
     - A pair finger must hold the S1 and S2 tracks of its row, so w starts at 0.75 µm instead of 0.3 µm.
     - tests/test_cell.py, with 0.75 µm built and 0.745 µm refused.
   * - L6
     - The clock pair has twice the fingers of one switching device, 24 µm for the library cell, to lift the tail node at ss (the levers are below).
     - Run check-jd_cml_latch_x1-20261220-a8aa49e: in the divider the tail node averages 0.2845 V at ss and reads 0.286 V settled, and the budget is judged by jetsam.check. Its least value is 0.245 V, open as brief:case:latch-tail-dip-ss.
   * - L7
     - The redraw costs delay, 131 ps at tt and 145 ps at ss against 110 and 122 ps. About 10 ps is the 24 µm clock pair (101.2 against 90.8 ps in ``signoff sim signoff/jetsam.toml latch_x1 --schematic --corner tt`` at commits a790453 and 64e149c). The extracted deck of ``signoff sim signoff/jetsam.toml latch_x1 --corner tt`` at commit eab74f4 gives 131.4 ps, and 125.4 ps in a hand ngspice run with its S1 and S2 capacitors scaled to 55%, about the first layout's 6 fF, so about 6 ps is the wiring of the source tracks.
     - Open, brief:case:latch-delay-after-redraw. The divider still divides at 2.5 GHz at both corners with more swing than before.

Before and after, on the netlist that ``signoff extract`` writes. The lone-latch figures come from runs check-jd_cml_latch_x1-20261220-db85690 (before) and check-jd_cml_latch_x1-20261220-a8aa49e (after). The divider figures before come from ``signoff sim signoff/jetsam.toml latch_x1_div2 --corner tt,ss`` on the tree of commit 64e149c with benches/latch_x1_div2.sp and jetsam/measure.py of commit eab74f4 added, and after from run check-jd_cml_latch_x1-20261220-a8aa49e. The wiring before is jetsam.netcap on the netlist of run check-jd_cml_latch_x1-20261220-db85690.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Before, tt
     - Before, ss
     - After, tt
     - After, ss
   * - Swing, the row's reading (mV)
     - 315.2
     - 317.1
     - 322.2
     - 328.8
   * - Swing, settled (mV)
     - 278.9
     - 280.7
     - 283.5
     - 285.8
   * - Clock to output, slower edge (ps)
     - 110.3
     - 121.7
     - 131.4
     - 145.1
   * - Tail current, lone latch (µA)
     - 190.3
     - 177.0
     - 194.6
     - 182.8
   * - Tail node, lone latch, mean (V)
     - 0.351
     - 0.240
     - 0.395
     - 0.287
   * - Tail node in the divider, mean (V)
     - 0.350
     - 0.2385
     - 0.394
     - 0.2845
   * - Tail node in the divider, least (V)
     - 0.304
     - 0.201
     - 0.3485
     - 0.245
   * - Tail current in the divider (µA)
     - 190.1
     - 176.7
     - 194.3
     - 182.6
   * - Divider swing at 2.5 GHz (mV)
     - 245.9
     - 229.6
     - 252.1
     - 241.9
   * - Stack headroom (mV)
     - 3.6
     - -16
     - -24
     - -50
   * - Q and QN wiring (fF)
     - 7.36 and 7.85
     -
     - 8.05 and 8.13
     -
   * - Q to QN coupling (fF)
     - 2.14
     -
     - 0.756
     -
   * - S1 and S2 wiring (fF)
     - 5.95 and 6.77
     -
     - 11.31 and 11.15
     -
   * - Area (µm²)
     - 275.79
     -
     - 261.27
     -

The levers were studied with ``python benches/study/study.py`` at commit eab74f4, on the schematic netlists, in a two-latch divider at 1 GHz with 10 fF on each output, one lever at a time. The table gives the slave at ss, with its delay at tt and ss and the capacitance that one clock pin presents to the buffer.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 10 16 18

   * - Case (schematic)
     - Tail node, mean (V)
     - Clock Vds less VDSsat (V)
     - Swing (mV)
     - Delay tt, ss (ps)
     - Clock pin, ss (fF)
   * - 12 µm clock pair (first layout)
     - 0.238
     - -0.020
     - 272
     - 92.6, 100.5
     - 16.7
   * - 16 µm clock pair
     - 0.258
     - -0.033
     - 278
     - 96.3, 104.3
     - 21.5
   * - 20 µm clock pair
     - 0.273
     - -0.043
     - 280
     - 99.9, 108.0
     - 26.3
   * - 24 µm clock pair (chosen)
     - 0.284
     - -0.051
     - 282
     - 103.5, 111.8
     - 31.1
   * - Tail L 0.35 µm, both halves
     - 0.240
     - -0.019
     - 266
     - 93.2, 101.1
     - 16.6
   * - Tail L 0.7 µm, both halves
     - 0.238
     - -0.021
     - 274
     - 92.3, 100.2
     - 16.7
   * - Clock high at VDD - 0.15 V
     - 0.273
     - -0.063
     - 279
     - 92.6, 100.0
     - 16.9
   * - Clock high at VDD - 0.1 V
     - 0.306
     - -0.105
     - 284
     - 92.8, 99.7
     - 17.3
   * - 5 fF load
     - 0.238
     - -0.020
     - 273
     - 88.1, 95.5
     - 16.7
   * - 20 fF load
     - 0.238
     - -0.021
     - 271
     - 101.9, 110.7
     - 16.6

The clock pair's gate sets the tail node, so neither the tail length nor the load moves it. A higher clock level lifts it at no cost in area or delay, but the buffer's common-mode resistor would have to fall from about 1 kΩ to 0.75 kΩ (hand arithmetic at 200 µA), and the clock pair loses more of its drain-source voltage than with a wider pair. The 24 µm clock pair is chosen: it is the least width that meets the budget with margin (20 µm leaves 3 mV), its row spans the data row finger for finger, so it costs no cell width, and the cell shrank by 14.5 µm². It costs about 10 ps of delay and 86% more capacitance on each clock pin. No lever, nor any mix of them, keeps the clock pair saturated at ss, because the data-pair source stays near 0.42 V whatever they do, and only wider data and hold pairs move it (0.477 V with 24 µm, at 153 ps). That stays open as brief:budget:latch-stack-ss.

The CML chain cells
-------------------

jd_s2d, jd_cml_buf_x1 and jd_cml2cmos were sized on schematic netlists, drawn, signed off and measured on the netlists that ``signoff extract`` writes. The items below are decisions and findings beyond the specification rows, each with the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Item
     - Case
     - Decision
     - Run or test
   * - CH1
     - The architecture puts about 1 kΩ between VDD and the buffer's loads, for a clock high level near VDD - 0.2 V. Clocked by the buffer's own edges, which are slower than an ideal source's, a two-latch divider's mean tail node fell below the 0.27 V budget at ss for 900 Ω and above, in a hand sweep on schematic netlists that was not kept.
     - RCM is 600 Ω, which puts the clock high level near VDD - 0.12 V. The higher clock level lowers the clock pair's drain-source voltage, which stays open as brief:budget:latch-stack-ss.
     - The chain bench gives a mean tail node of 0.304 V and a least of 0.254 V at ss, with the clock high at 0.927 V against the architecture's 0.80 to 0.85 V (run check-jd_cml_buf_x1-20261221-c9abb17). ``make chain`` fails below 0.27 V unless the miss is pending.
   * - CH2
     - An nmos pair whose gates sit at the data level's high (VDD) runs in triode when its drains sit one pmos gate-source voltage below VDD, so a single pair with a pmos mirror load converts slowly and depends on the corner.
     - jd_cml2cmos first moves the common mode down with a CML level shifter (a pair with loads hung from VDD through RCM, the buffer's own scheme), then drives an nmos pair into a pmos mirror and two inverters, after the level converter of the thesis A Design of a Full-Swing BiCMOS Schmitt Trigger Circuit, section 3.6.
     - cml2cmos_vol and cml2cmos_voh are met at tt and ss with a 200 mV input swing at 1 GHz, and the levels agree with a DC sweep of the input within 0.1% of VDD. The converter is slower than the kit's sg13g2_buf_1 from a full-swing input (224 against 82 ps at tt, 270 against 123 ps at ss) and draws 225 µA against 24 µA (run check-jd_cml2cmos-20261221-c9abb17). The loss is reported in its datasheet.
   * - CH3
     - Each buffer output drives the 24 µm clock pairs of two latches, near 100 fF, so it settles with a time constant near 150 ps, and at 1 GHz it reaches only about 90% of itail x rload by the end of a half-period.
     - The swing row holds (281 and 283 mV at tt and ss against 200 mV), and the cross-check of the swing against itail x rload allows down to 0.80. The output common mode, which does not depend on the settling, is checked against itail x (rcm + rload / 2) within 5%.
     - Run check-jd_cml_buf_x1-20261221-c9abb17; tests/test_chain_checks.py holds each bound with a case just inside and just outside it.
   * - CH4
     - A slice carries VBN on the bias track through every cell, but jd_s2d has no tail and no VBN port.
     - jd_s2d draws the bias track without a pin, so that the track runs through it and its ports stay those of the architecture. The LEF lists the track as an obstruction.
     - The template check's bias rule passes on jd_s2d, and signoff's lef, drc and lvs items pass.
   * - CH5
     - Some legal variants of the chain cells miss the matching rule, and jd_cml2cmos's input pins are 28% apart in wiring capacitance.
     - The library cells meet the rule on their outputs. The misses stand in signoff/pending as brief:case:chain-variant-wiring and brief:case:converter-input-wiring.
     - ``make wiring`` holds Y and YN of jd_s2d and jd_cml_buf_x1, and B and BN of jd_cml2cmos, to the rule.

The Schmitt triggers
--------------------

jd_schm_bicmos and jd_schm_cmos were sized on schematic netlists, drawn, signed off and measured on the netlists that ``signoff extract`` writes (runs check-jd_schm_bicmos-20261221-36976a0 and check-jd_schm_cmos-20261221-36976a0). The items below are decisions and findings beyond the specification rows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Item
     - Case
     - Decision
     - Run or test
   * - ST1
     - The threshold control of the thesis drives the output devices from its own output node, so its thresholds move with the output stage's load, and in the thesis the hysteresis grows with the load capacitance (section 5.2.3).
     - The threshold control drives only a two-inverter pre-driver (X to XB to XD), which drives the output stage. Both cells share the threshold control and the pre-driver.
     - The triangle into 10 fF and the sine into 0.5 pF read 174.8 and 179.3 mV of hysteresis at tt, and the difference is the input's travel during the cell's decision, inside the cross-check's bound. The two cells' thresholds agree within 0.1 mV.
   * - ST2
     - The hand equations 6.1 and 6.2 of the thesis, with the kit's threshold voltages at 100 nA x W/L (0.369 V and 0.381 V at tt), give 0.646 V and 0.576 V, a window narrower than the measured 0.692 V and 0.518 V.
     - The thresholds were set by schematic sweeps at tt, ss, ff, sf and fs (made by hand and not kept), in which both offsets from VDD/2 stayed at or below 109 mV. The equations are printed beside the measured thresholds and not judged.
     - Run check-jd_schm_bicmos-20261221-36976a0: vt_offset_max_mv 92.4 mV at tt and 89.3 mV at ss against the 175 mV of schm_bicmos_window.
   * - ST3
     - ngspice stops with a timestep too small in the kit's npn13G2 model (VBIC with self-heating) where Q2 sits saturated under the nmos shunt, on the extracted netlist at ss, also with relaxed tolerances, and on the schematic at tt with the gear method. With the self-heating off (rth = 0, what the kit's selft = 0 sets) every run completes.
     - The bench switches the self-heating off in every npn13G2 with altermod. Q2 dissipates about 55 µW in the low state. The case stays open in signoff/pending as brief:case:schmitt-self-heating.
     - At tt the deck that signoff wrote for run check-jd_schm_bicmos-20261221-a2bb590 (the same figures as run check-jd_schm_bicmos-20261221-36976a0) was run twice more with ngspice on the same extracted netlist and with relaxed tolerances (reltol=5e-3, vntol=5e-5, abstol=1e-11, rshunt=1e11), once with the self-heating on and once off; those runs were not kept. Every figure agreed within 1.9% (the collector currents the most apart, the hysteresis, thresholds, delays and supply currents within 0.2%). The relaxed tolerances alone read the reverse VEB peak at 0.033 V against 0.105 V with the default ones, so the bench keeps the default tolerances.
   * - ST4
     - The edges into 5 pF draw 9.16 mA through Q2 at tt, 4.58 mA per emitter against the 3.5 mA ICMAX.
     - The default keeps two emitters, which hold ICMAX into 0.5 and 1 pF (1.69 and 2.69 mA per emitter at tt). The limit is reported in the datasheet and stays open as brief:case:npn-collector-current until the Liberty file bounds the load.
     - Run check-jd_schm_bicmos-20261221-36976a0: ic_edge05_ma, ic_edge1_ma and ic_edge5_ma. tests/test_schmitt_checks.py compares the per-emitter reading with ngspice's own measure of the total.
   * - ST5
     - Q1's base node B1 is kicked above VDD when XD rises at the falling edge, to 1.306 V at tt and 1.166 V at ss.
     - It is reported as node_max_v. At ff, where VDD is 1.32 V, it would exceed the lv rating, so it stays open as brief:case:schmitt-node-voltage for make corners.
     - Run check-jd_schm_bicmos-20261221-36976a0.
   * - ST6
     - The kit's npn13G2 PCell carries text that the KLayout DRC decks use to recognise the device, and a Metal2 emitter pin. The project's device placement drops PCell text and pin shapes, and the LEF writer refuses unlabelled pins.
     - jetsam/pcells/npn.py puts the device text back inside TRANS and draws the emitter pin as a labelled port pin (Y on Q1, VSS on Q2). Each npn13G2 keeps its substrate ring on the ptap strip, and nmos devices keep 1.21 µm from TRANS.
     - DRC, LVS, LEF and template checks pass for the library cells and the variants SchmBicmos(wp="4.0", nx="1"), (wp="24.0", nx="4") and SchmCmos(wp="10.3") (tests/test_cell.py).
   * - ST7
     - The kit draws a finger narrower than 0.3 µm off the 10 nm grid without contacts, and some output widths split into such fingers.
     - wp is taken in steps of 0.1 µm, and every finger of the Schmitt cells is at least 0.3 µm.
     - tests/test_schmitt_cells.py splits every legal wp of both cells.
   * - ST8
     - With MOS ss at 1.08 V and 25 °C or colder, the squarer misses points of REFIN's window and the block stops dividing.
     - The README's Corners section states these cases as failing.
     - No project run covers them.

The squarer re-sized for REFIN's window
---------------------------------------

The findings of the Design review of the architecture, section Review of the squarer in use, the device ratings and the chain cells, that the Schmitt triggers answer are below. The threshold control of both cells was re-sized within the topology of the thesis (section 6.1), the npn13G2 devices of jd_schm_bicmos got four emitters, and both benches were rebuilt around REFIN's window, 30 ps input edges, loads up to the 1 pF max_capacitance and the self-heating. The figures come from runs check-jd_schm_bicmos-20261221-c4bad4b and check-jd_schm_cmos-20261221-c4bad4b, on the netlists that ``signoff extract`` writes. These items replace the decisions of ST2 to ST5 above, which describe the first sizing.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Item
     - Case
     - Decision
     - Run or test
   * - SQ1
     - At ss and 625 MHz the squarer stopped toggling with REFIN at 300 mV peak to peak or 50 mV above VDD/2, with 165 mV of hysteresis and a falling delay near 700 ps.
     - M1 to M6 are 22.4, 4.0, 2.4, 20, 2 and 2 µm (11.2, 2, 2, 8, 2 and 2 before). M2 is the widest single finger the generator draws, which evens the two delays, and the wider stacks against the same feedback bring the hysteresis to about 85 mV, centred on VDD/2 within 5 mV. jd_schm_cmos shares the threshold control, so the baseline comparison stays fair.
     - Both cells toggle at every window point at tt and ss (schm_bicmos_refin_toggles). Hysteresis 84.9 and 87.9 mV by the triangle, offset at most 48.9 mV (schm_bicmos_window). The sizing cases, before and after, are in benches/study/schmitt_window.txt (run schmitt-window-877114b). The duty cycle at the two points 50 mV off VDD/2 stays outside 40 to 60% and is open as brief:case:schmitt-window-duty.
   * - SQ2
     - The collector current and the node voltages were printed and judged by no check, and the bench offered 5 pF.
     - Rows schm_bicmos_ic and the mos_v rows are judged at tt and ss, the benches rate every MOS device of the cells under test with jetsam.ratings, and no bench offers more than the 1 pF max_capacitance (jetsam.schmitt.MAX_CAPACITANCE_F, which the benches' cmax must equal). Q1 and Q2 have four emitters each, so ICMAX holds at ff into 1 pF. ``make corners`` judges ff, sf and fs.
     - schm_bicmos_ic 1.113 mA at tt and 0.492 mA at ss. At ff, benches/study/schmitt_icmax.txt (run schmitt-icmax-20261221-877114b) gives 2.82 mA per emitter into 1 pF with four emitters, against 4.89 mA with two, and the collector current read through 0 V sources in series with the collectors agrees with the device's own within 0.91%. The MOS rows miss (1.523 V at tt), because a 30 ps input edge pulls the inner nodes N3 and N4 past the rails, open as jetsam:spec:schm_bicmos_mos_v and schm_cmos_mos_v with benches/study/schmitt_inner_nodes.txt (run schmitt-inner-nodes-20261221-877114b). tests/test_schmitt_benches.py holds the benches' loads to the max_capacitance.
   * - SQ3
     - The benches switched the npn13G2 self-heating off on the strength of one unkept comparison.
     - The self-heating is on in every Schmitt bench and study. ngspice then stops with a timestep too small where the npn13G2 devices switch, and which setting gets through depends on the corner: with the trapezoidal rule 0.25 ns completes at tt and ss but stops at ff, and 0.1 ns stops at ss, and gear in steps of 0.25 ns stops at ss. Gear in steps of at most 0.1 ns completes at tt, ss and ff, and so does the design with the planted fault q1_base_to_vss at ss, whose slow circuit stopped in the first CI run with 0.25 ns. The triangle and the sine therefore run as a second circuit on their own (built again with fast = 0) with that setting, and the benches allow 500 iterations per time point for the first step of a transient.
     - benches/study/schmitt_slow_step.txt (run schmitt-slow-step-20261221-c4bad4b); runs check-jd_schm_bicmos-20261221-c4bad4b and check-jd_schm_cmos-20261221-c4bad4b. brief:case:schmitt-self-heating is closed for tt and ss.
   * - SQ6
     - A 175 mV window row passed a trigger whose threshold the 300 mV window point never reaches, and near the hysteresis floor the sweep rate decided the verdict.
     - The benches sweep the triangle 5 µs in each direction and the window row is the specification's 100 mV. The hysteresis is held near 85 mV, above the 65 mV target by both methods.
     - The 1 MHz sine reads 96.0 and 103.3 mV, 11.1 and 15.4 mV above the triangle, inside the cross-check's bound (runs check-jd_schm_bicmos-20261221-c4bad4b and check-jd_schm_cmos-20261221-c4bad4b).
   * - SQ8
     - At ff the supply equals the 1.32 V rating, so any node ringing past a rail fails the rating.
     - The rating stands as the kit gives it. ``make corners`` applies it at ff, and each miss stands in signoff/pending with its figure and run.
     - Runs corners-20261221-877114b (every bench) and corners-20261221-c4bad4b (the Schmitt benches after the slow circuit's new setting) of ``make corners``; the corners rows of signoff/pending. At ff every Schmitt row but the MOS rating is met; the collector current reads 3.496 mA per emitter over every transient, inside ICMAX by 0.1%.

The refdiv slice
----------------

jd_refdiv_slice was built by ``python -m jetsam.block refdiv``, signed off as a cell and measured on the netlists that ``signoff extract`` writes (runs block-refdiv-20261221-423065d and, with the re-sized squarer, block-refdiv-20261221-3e7e198, whose wiring figures are the same). The findings of the Design review of the architecture, section Review of the redrawn latch and the refdiv slice, that the slice answers, and the decisions it took, are below. SL1 and SL3 come with the post-layout bench and the routed block, and SL5 with jd_cml_div2, and each stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Item
     - Case
     - Decision
     - Run or test
   * - SL2
     - No cell of the slice drives the sampling clock, and taking it from jd_s2d's YN would load Y and YN unequally.
     - CKS is the Schmitt output, joined to jd_s2d's input and brought out as a pin of the slice. jd_s2d's Y and YN each drive one buffer input.
     - tests/test_block.py (test_cks_leaves_ahead_of_s2d_and_its_outputs_carry_one_load_each, test_pins_are_the_architectures); SQ and SQN carry 5.971 and 5.955 fF of wiring (run block-refdiv-20261221-423065d).
   * - SL4
     - netcap counts the cells' own capacitors on a slice net, so a correct slice fails a 1 fF rule on its clock lines, whose cells alone couple by 1.528 fF.
     - Inside a slice the matching rule is held on the added wiring, the slice's extracted figure less the sum of its cells' own extracted figures, and both are printed. A cell figure larger than the slice's refuses the input.
     - ``python -m jetsam.netcap ... --slice refdiv`` in ``make wiring`` and in ``python -m jetsam.block refdiv``; tests/test_netcap_slice.py holds each limit just inside and just past, with the heavier line first and second, and a cell figure larger than the slice's. Every pair meets the rule: the largest added mismatch is 0.76% (M:MN) and the largest added coupling 0.693 fF (SQ:SQN) (run block-refdiv-20261221-423065d).
   * - SL6
     - The bias line moved onto the VDD rail is refused by the LEF writer before the template check runs.
     - As in the note under Repairs from the review of the first cells: the fault table accepts the build's refusal, and bias_track_one_track_up fails the template check's bias rule. No pending row stands for it.
     - test_faults.py: test_build_refuses_bias_on_vdd_rail and test_template_check_catches_fault; ``signoff run``'s faults group.
   * - RS1
     - Each cell draws its tap strips 0.24 µm short of its sides, so abutted cells leave a 0.48 µm gap in both strips at every junction, which the template check's taps rule refuses.
     - The slice closes both strips across each junction with Activ, under the pSD and NWell that the cells already draw there. The taps rule is unchanged.
     - The template check passes on the slice (``make template-check``), and signoff's drc item passes.
   * - RS2
     - Metal4 trunks that run side by side over a latch couple to each other and to the cells' own lines below, so the height of one pair's trunks moves another pair's mismatch by several percent, and two stubs of a pair that run side by side on adjacent tracks couple their lines.
     - The heights come from benches/study/slice_trunks.py: 80 tables drawn at random (seed 1) and two sweeps of a descent that moves one trunk at a time, scored by the worst added coupling, then three rounds that lengthen the lighter line of each pair past its last stub. CKS, which is no pair, runs low, where its stubs are shortest.
     - Runs slice-trunks-20261221-d364706 in benches/study/slice_trunks.txt; the chosen table gives the figures of run block-refdiv-20261221-423065d.
   * - RS3
     - The planted fault tail_mirror_halved narrows the latch's tail fingers, which the buffer's generator shares, so the buffer's AN pin falls below the slice's Metal3 band and the slice cannot be joined. signoff counts a fault whose build fails as no catch.
     - ``make cells`` builds the cells alone and ``make slice`` the slice, so a fault in a cell is built and judged as before. The slice's own fault builds both.
     - ``signoff run``'s faults group.
   * - RS4
     - Nothing showed which edge of CKS the divider toggles on.
     - The slice has a Verilog model in which DIV toggles on the rising edge of CKS, and signoff's logic check holds the extracted slice to it at tt and ss, from a stated start state. The planted fault slice_divider_falling_edge swaps the two latches' clock lines in the schematic and the cell list alike, so DRC and LVS still pass.
     - signoff's logic items jd_refdiv_slice/tt and /ss pass (24 steps agree at each corner), and the fault fails them (``signoff run``'s faults group).

