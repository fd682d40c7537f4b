======================
Design review findings
======================

The library's design guards against the failing cases R1 to R29 below. Each
case is given with its severity, what the design does about it and the test,
fault or run that covers it. No requirement was eased for any of them. The
Status column gives the state of the repository with the five central cells
built, characterised at tt and ss and routed in the CRC-16 block. A cover that
is not built yet has a ``release:`` row in signoff/pending, which CI prints on
each run, so you can see at any time which cases are still open.

Findings R1 to R15
==================

R1 to R10 concern ordinary operation, limits, error cases and the CI budget.
R11 to R15 concern the sizing rules, the timing models and the block flow. The
figures of R13 and R14 come from small ngspice runs on the extracted netlists
of sg1_nand2_1 and sg2_nand2_1.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 28 21 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - ``make test`` wrote LEF and Liberty into lef/ and lib/, so the rebuilt
       check compared each fresh file with itself. A pin moved in the
       generator passed CI although lef/ was not committed again.
     - Commands write only under build/. ``make views`` copies the views into
       the committed folders, and ``[[rebuilt]]`` compares the committed copies
       with build/.
     - The ``[[fault]]`` that moves one pin of sg1_nand2_1 in the generator,
       built with ``ibsplitvt build --layout sg1_nand2_1``, with
       fails = "rebuilt".
     - Exists, with ``[[rebuilt]]`` entries for LEF, for the Liberty of both
       corners and for the Verilog models.
   * - R2
     - high
     - Both SG2 LVS faults were built through ``ibsplitvt build``, which ends
       in ``signoff extract``. That command exits 1 on a mismatch, and signoff
       counts a failed fault build as no catch, so CI failed on a correct
       design. A layout patch from an LVT nfet to a standard nfet also broke
       lvtn.3a inside the shared-diffusion stack, so LVS was not the only
       failing check.
     - ``ibsplitvt build --layout`` writes the layout without extraction and
       serves as the fault build. The lvt-to-standard fault patches the CDL
       and has no build.
     - Two ``[[fault]]`` entries with fails = "lvs". One swaps the Y_F and Y_R
       labels in the generator and is built with
       ``ibsplitvt build --layout sg2_nand2_1``. The other changes one
       nfet_01v8_lvt to nfet_01v8 in the CDL of sg2_nand2_1. Both must pass
       signoff's faults check.
     - Exists
   * - R3
     - high
     - The budget gave 40 min on 8 cores and assumed twice that on 2 cores.
       The parallel stages slow by four instead, which comes to 77 to 90 min
       against the 60 min limit.
     - The budget is set in core-minutes for 2 cores, 36 min in all. Each
       transient carries both edges and stops once the output settles, and CI
       runs one P/N point per style.
     - The stage times that ``make test`` prints, and a CI run under
       ``taskset -c 0,1`` before each new stage lands, whose times are given
       with the change that adds the stage.
     - Exists
   * - R4
     - high
     - At ngspice's default gmin of 1e-12 the leakage figures were solver
       current. The kit nand2_1 states read 3.36, 3.46 and 11.9 pW against
       0.062, 0.225 and 5.46 pW at 1e-15. The spread between states fell from
       about 90 times to 3.5 times, and the least-leakage state was picked on
       an artefact.
     - Every leakage figure is taken at gmin = 1e-15. The nand2_1 states are
       compared with the kit's Liberty, which gives 0.017 to 4.4 pW.
     - The gmin convergence test, in which 1e-16 moves no state by more than
       2%, and the nand2_1 leakage hand check.
     - Exists in tests/built. Every state of nand2_1 lies within a factor of
       2 of the kit's Liberty, which gives 0.030 to 7.94 pW on this
       machine's tt file. The gmin test is a listed miss, because 1e-16
       moves the least-leakage state by 3% to 15%, and signoff/pending
       holds it.
   * - R5
     - medium
     - The ring study checked the period against the Liberty of a cell of
       another size, because no ring stage has Liberty. It checked the chain
       leakage against 31 times one state, but in an inverting chain 16 stages
       sit in one state and 15 in the other. Either product is off by 2 to 12
       times.
     - The period is checked against the delays of the same stage cell in a
       separate five-stage chain. The chain leakage is checked against
       16 L(a) + 15 L(b), with each state taken from a separate operating point.
     - The cross-check tests of the ring study.
     - Not built yet, listed in signoff/pending
   * - R6
     - high
     - In gdi_f1_1 with G low and P falling, the pfet leaves the node at a
       degraded low. With the kit's HVT pfet the node sits at 0.75 V at ss,
       above the 0.72 V switching point of a minimum inverter. Y is then wrong,
       and the fault that swaps G and P is masked.
     - A low-Vt GDI pfet, a first inverter with a high switching point and an
       nfet half-keeper. The margin must be at least 0.2 V at every corner.
       Case 3 of the rules below changes how the margin is measured.
     - The spec row on the gdi_levels bench, and signoff's logic check at ss.
     - Exists. The bench gives a margin of 0.243 V at tt and 0.226 V at ss
       (``bash .ci/run`` at commit 11bafb3), and signoff's logic check passes
       at both corners.
   * - R7
     - high
     - Magic grows HVTP and LVTN only 0.18 um around each gate. An HVT pfet
       0.415 um from the edge leaves a 0.235 um HVTP gap to a kit neighbour,
       against 0.38 um for hvtp.2. Two LVT gates 0.36 um from facing edges
       leave LVTN 0.36 um apart, which breaks lvtn.2. PSDM stops short in the
       same way and breaks psdm.1.
     - HVTP, NSDM and PSDM run across the whole cell as mask-hint bands, as in
       the kit's cells. LVTN keeps a computed distance from the left and right
       edges. See ibsplitvt design guide, section Template and site.
     - Signoff abutment against kit cells, the kit's tap cell and flipped
       library cells, and the DRC of the routed CRC-16 block.
     - Exists. Abutment passes on both cells, and signoff's routed check
       finds no Magic or KLayout DRC violation in the routed block.
   * - R8
     - medium
     - The rule that the largest input is within 10% of nand2_1 fails for SG2.
       A_F alone is 0.94 fF and A_R alone 1.20 fF against 2.06 fF, because the
       1.68 um of gate width is the sum of the pair. sg1_nand2_2 is 104% over
       nand2_1.
     - For an SG2 cell a logical input is the pair. A _2 cell is compared
       with the kit's _2 cell. A cell that the 0.42 um floor alone puts over
       10% gives the figure and the reason in its datasheet.
     - The pin capacitance table of each datasheet.
     - Exists in doc/cells/. Both cells are over 10% at the floor, and
       signoff/pending holds the figures.
   * - R9
     - medium
     - At 2.52 um per input the ring's nfet at P/N 0.6 and 0.7 is too wide for
       one finger of 0.73 um and too narrow for two of 0.42 um. The lvt, alt,
       sg1 and sg2 styles could not be drawn at those points.
     - 5.04 um per input, with fingers of 0.42 to 0.73 um at every P/N from
       0.5 to 2.0. Case 5 of the rules below breaks this rule for the LVT
       nfets, and it must be reworked with the ring study.
     - The ring sizing unit test over the whole sweep.
     - Not built yet, listed in signoff/pending
   * - R10
     - medium
     - The hd bands leave 0.60 um between nfet and pfet, but an LVT nfet and
       an HVT pfet in one row need 0.74 um (lvtn.9). Every fast-fall half
       drawn in those bands failed DRC by 0.14 um.
     - The template computes a fast-fall band with the pfet's lower edge at
       the larger of 1.485 um and the nfet's upper edge plus 0.74 um. It
       refuses a device that does not fit and names the rule.
     - The template test, which refuses a fast-fall gap 5 nm short of 0.74 um,
       a 0.41 um device and a 0.74 um nfet finger. Signoff drc on both cells.
     - Exists
   * - R11
     - medium
     - sg1_nand2_2 cannot be drawn at P/N 1.4. To stay within 10% of
       nand2_2's 3.3 um per input, the nfet of the LVT row must be 0.62 to
       0.76 um wide, which is more than one LVT finger (0.595 um) and less than
       two (0.84 um). The widest fast-rise pfet finger is 0.675 um (hvtp.1),
       so sweep widths from 0.68 to 0.83 um cannot be drawn either.
     - sg1_nand2_2 takes the drawable P/N nearest 1.4. A sweep uses only
       widths that can be drawn, and every point is drawn and extracted.
     - A unit test that passes the device widths of every library cell
       through the row planner (RowPlan in ibsplitvt/template.py).
     - Not built yet. The library-cell tests of the template test draw
       sg1_nand2_1 and sg2_nand2_1, so their 0.42 um devices go through
       RowPlan, but no test takes the widths of every cell and sweep point.
       signoff/pending holds ``release:cell:sg1_nand2_2`` and
       ``release:test:ring_sizing``.
   * - R12
     - high
     - A gdi_levels bench that cuts the keeper in its own copy of gdi_f1_1
       cannot fail, because signoff replaces every copy of a library cell in a
       deck with the complete cell, whose keeper holds the node at 0 V. With
       the keeper cut, the node still keeps falling. A stand-in at ss reads
       0.74 V at 1 ns, 0.56 V at 10 ns and 0.06 V in DC, so the margin passes
       or fails according to when it is sampled.
     - gdi_levels is a ``command`` bench. It copies ``$SIGNOFF_NETLIST`` and
       removes the one keeper nfet, matched in either terminal order, and it
       fails unless exactly one device matches. The node is sampled 1 ns
       after P crosses 50%, and the bench prints the sample time.
     - The spec row gdi_f1_1_low_margin on that bench, and a test that fails
       when the cut matches no device.
     - Exists. benches/gdi_levels.py is a ``command`` bench. Since R24 it
       cuts every keeper it finds, none in the buffered cell, and
       tests/test_gdi_levels.py fails a schematic keeper that the netlist
       lacks and a keeper left in the cut copy.
   * - R13
     - high
     - An SG2 sizing rule that takes devices at the floor to meet nand2_1's
       input capacitance fails. In the extracted netlists nand2_1's A is
       2.49 fF, sg1_nand2_1's A 2.96 fF (1.19 times) and sg2_nand2_1's A pair
       3.61 fF (1.45 times) with no widening, and a sizing rule built on
       that assumption would pick 0.84 um (1.66 times).
     - No device is widened for speed in a cell whose floor already puts an
       input more than 10% over the kit's pin. The datasheet gives the
       extracted figure and the reason.
     - The pin capacitance table of the sg1_nand2_1 and sg2_nand2_1
       datasheets in doc/cells/, with the paragraph below each table that
       gives the reason, and the pending row
       ``release:target:pin_capacitance``.
     - Exists. Every device of both cells is 0.42 um wide. The datasheets
       give the inputs at 1.18 to 1.25 times the kit's pin for sg1_nand2_1
       and 1.45 to 1.49 times for sg2_nand2_1, at tt and ss, and put them
       down to the 0.42 um floor and the double-height wiring.
   * - R14
     - high
     - Wider fast-rise pfets speed up the leading edge, which STA never sees.
       With each pair switching together, STA takes the slower output, which
       is 65 to 77 ps at the floor against 43 to 55 ps for nand2_1, and 72 to
       84 ps at 0.84 um because the larger A_F load slows the rise of Y_F.
       Widening for speed made the swap step's SG2 island slower.
     - SG2 cells stay at the floor. The ring study records the leading-edge
       delay, the slower-output delay and the skew of the pair against width,
       and a wider device is taken up only where the slower-output delay
       drops.
     - The SG2 sweep of the ring study, and the edge-order bench
       (benches/edge_order.sp, run as the edge_order and edge_skew benches in
       signoff/ibsplitvt.toml) at the library width.
     - Partly built. Every device of sg2_nand2_1 is 0.42 um wide in
       cells/sg2_nand2_1.cdl, and both edge-order benches run that cell. The
       ring study is not built yet, and signoff/pending holds
       ``release:study:ring``.
   * - R15
     - medium
     - The swap step's hold guard cannot fail before clock-tree synthesis.
       The clock-to-Q of dfrtp_1 (at least 0.28 ns at tt) is longer than its
       hold requirement (at most 0.15 ns) everywhere, so every
       register-to-register path meets hold whatever is swapped. The flow's
       later repair could also size kept library cells back to kit cells.
     - A swap is judged on setup at tt and ss, and each candidate is tried
       once. Hold is reported after clock-tree synthesis with propagated
       clocks, and hold at a fast corner is stated as unchecked until an ff
       corner exists. Kept instances are marked dont_touch, and any that the
       flow removes are reported.
     - ``better`` in ibsplitvt/block/judge.tcl, ``set_dont_touch`` in
       ibsplitvt/block/apply.tcl, the
       hold paths that ibsplitvt/block/report.tcl takes with
       ``set_propagated_clock``, and ``removed()`` in
       ibsplitvt/block/flow.py. The CRC-16 block report (doc/block.rst) gives
       them in its Hold section and its sentence on removed instances.
     - Exists. Hold at a fast corner is not checked, and signoff/pending
       holds ``release:block:hold_ff``.

Findings R16 to R20
===================

R16 to R18 concern the block's swap step, which judges each swap in place on
the routed all-kit build. R19 and R20 concern the characteriser's committed
reference data of the kit cells and its resume after an interrupted run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 28 21 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R16
     - high
     - A swap that renames pins (nor2b to gdi_f1_1) or splits an xnor3 makes
       OpenSTA drop the parasitics of the new pins, so the swap is judged
       on pin capacitance alone and looks faster than it is.
     - A renamed swap is judged on a copy of the SPEF with the pins renamed.
       A split places both cells at the old instance and gives the inner net
       a stated short-net estimate.
     - A test that a renamed swap leaves the output net's capacitance
       unchanged in OpenSTA.
     - Fixed for renamed pins, exchanged pins and the SG2 island. The judge
       (ibsplitvt/block/judge.tcl) reads a copy of the routed SPEF in which
       every moved pin takes its old node (ibsplitvt/block/spef.py), and the
       island's own nets get 1 fF each. tests/test_block_judge.py,
       test_renamed_pin_swap_keeps_the_output_wire, finds the and2b_1 output
       net at 11.68 fF at tt before and after the swap to gdi_f1_1, and
       tests/test_block_spef.py covers the moves. The split of a three-input
       XOR waits for ptl_xnor2_1.
   * - R17
     - high
     - A ptl_xor2_1 on a path with 0.9 ns of slack is slower than xor2_1,
       yet the worst slack does not move and its own slack stays positive,
       so the swap is kept and placement can bring it onto the worst path.
     - A swap is kept only where the slack through the swapped instance
       improves at both corners, and the worst slack gets no worse.
     - The in-place judge test with a swap that slows its own path.
     - Fixed. tests/test_block_judge.py judges a small routed case
       (tests/cases/judge): a swap slower through its instance at tt only
       and one slower at ss only (the ss Liberty of ptl_xor2_1 scaled by 3)
       are refused, a swap that helps both corners is kept, and the pair in
       the other order gives the same outcomes.
   * - R18
     - high
     - An undo on the single worst path, two passes at most, leaves most of
       the losing swaps in place, and a cell placed only for coverage can be
       undone and then fail the every-cell guard.
     - Each pass times every kept swap on the library build's own SPEF and
       undoes each one whose stage is slower than the kit cell's. Coverage
       cells keep 10% of the clock in slack at ss and are never undone.
     - The undo test, and the block report's lists of undone swaps and
       coverage cells.
     - Fixed. tests/test_block_undo.py undoes each losing swap once and
       stops after two passes, with a coverage cell left in place, and
       doc/block.rst lists every kept cell's stage against its kit cell in
       each pass.
   * - R19
     - medium
     - A change to the energy rule or to the leakage gmin moves the library
       cells' figures but not the committed kit reference data, while one
       re-simulated delay still agrees within 1%, so the energy target
       compares two versions of the characteriser.
     - ``ibsplitvt char --reference`` writes the kit cells' results with a
       digest of the characteriser's deck and measurement code
       (ibsplitvt/char/deck.py, measured.py, models.py and run.py) and of
       each cell's netlist, models and settings. ``ibsplitvt char`` stops
       with one line naming ``char --reference`` where either differs. A
       test re-simulates one figure of each kind from the committed data.
     - ``test_reference_data_is_fresh`` in tests/built/test_char_runs.py at
       every kit cell and corner (delay, output slew and energy of one table
       point, worst-state leakage, pin capacitance and the driven delay of
       the first arc at 5 fF behind sky130_fd_sc_hd__inv_2, within 1%), and
       ``test_changed_energy_is_found``, which finds a copy with one energy
       raised by 2%. ``read`` and ``stale`` in ibsplitvt/char/reference.py
       have unit tests of their own.
     - Exists. The digest also covers the driver's extracted netlist.
   * - R20
     - medium
     - An interrupted run resumed with results of an older layout, and a kill
       during a write left a truncated file that looked finished.
     - A result counts as finished only under the digest of its netlist,
       models, corner, cell and characteriser code, and every result, Liberty,
       Verilog and datasheet file is written under a temporary name and
       renamed once complete.
     - ``test_resume_after_the_netlist_changed``,
       ``test_resume_after_a_truncated_result`` and
       ``test_interrupt_keeps_what_finished`` in tests/test_char_jobs.py.
     - Exists.

Findings R21 to R23
===================

R21 to R23 concern a block owner's own OpenROAD-flow-scripts design, on which
``ibsplitvt block DESIGN_DIR`` runs the same swap step as on the CRC-16 block.
None of the three covers is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 28 21 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R21
     - high
     - An include that ``ibsplitvt build`` writes with absolute paths is
       missing on a clean clone when pytest runs before the build, breaks the
       rule that commands write only under build/, and in a copied checkout
       silently points at the first checkout's cells.
     - A committed include (block/ibsplitvt.mk) finds its own folder through
       MAKEFILE_LIST with ``:=`` and builds every path from that folder.
     - A test that reads the include from a moved copy and finds that copy's
       paths.
     - Not built yet. signoff/pending holds
       ``release:command:block_design_dir``.
   * - R22
     - high
     - An owner's config that sets ``ADDITIONAL_LEFS = macro.lef`` or its own
       POST_PDN_TCL after the include replaces the library's lists and hook,
       so pdn_after.tcl never restores the double-height rows. With the
       include last, the owner's hook is lost instead.
     - The include comes last and adds to the lists with ``+=``. The owner's
       hooks are kept under IBSPLITVT_OWNER_PRE_PDN_TCL and
       IBSPLITVT_OWNER_POST_PDN_TCL and sourced by the library's hooks.
       ``ibsplitvt block`` reads the final values with ``make print-VAR``
       before synthesis and stops with one line if one is missing.
     - Tests with the include first and last, and with an owner's hook.
     - Not built yet, under the same row.
   * - R23
     - high
     - On an owner's design with no and2b or nor2b, the rule that every
       library cell is placed exits 1. With SWAP_ARITH_OPERATORS set, a kept
       swap inside a subtractor stops replace_arith_modules (ODB-1104), which
       runs at floorplan and again at resize, and the judge and the undo look
       up names that the rewritten module no longer has.
     - The every-cell rule and its coverage cells apply only where the
       design's config asks for them (block/crc16 does), and on other designs
       the cells that found no place are listed. While SWAP_ARITH_OPERATORS is
       set, instances inside arithmetic modules are not candidates, and the
       report lists them.
     - ``make block-gcd``, and a test with a design that lacks one cell's
       function.
     - Not built yet, under the same row.

Findings R24 to R29
===================

R24 to R29 concern gdi_f1_1 behind real drivers, the transistor-level stage
check of the routed CRC-16 block and the cost of characterisation. R24 and R26
changed the cell: P is buffered by two inverters, and the half-keeper gave way
to a restore gated by P's complement.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 28 21 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R24
     - high
     - gdi_f1_1's half-keeper, an nfet gated by NB, fought the driver of P
       while G was low. It held P at 1.41 V at tt and 1.30 V at ss behind
       the kit's inv_2, and at 1.25 V and 1.15 V behind inv_1, and Y stayed
       at 0 V. In the routed CRC-16 block the instance _128_ took P from the
       Q of a dfstp_1, so the block was wrong at transistor level while its
       Liberty, signoff's logic check and the CRC testbench all passed. A
       keeper 2 um long still left P at 1.0 V behind a2111oi_0.
     - The half-keeper is gone, and an nfet gated by P's complement restores
       the low of the GDI node, so no device fights a driver. The drive bench
       puts the cell behind a2111oi_0's Y, the weakest rising kit output that
       the flow may place. A fault puts the half-keeper back, and the
       transistor-level stage check simulates every library instance of the
       block with its real drivers.
     - benches/gdi_drive.py with its spec rows gdi_f1_1_drive_p_high,
       gdi_f1_1_drive_y_high and gdi_f1_1_drive_current, the fault
       tests/faults/gdi_half_keeper.patch, which must fail the row
       gdi_f1_1_drive_y_high, and the stage check
       (tests/test_block_stagecheck.py).
     - Exists in cells/gdi_f1_1.cdl and the layout, in which the gdi_levels
       bench finds no keeper. On the old extraction it still cuts the
       half-keeper.
   * - R25
     - medium
     - The char stage ran over its budget, because every run steps at
       1 ps whatever the slews of its table point.
     - Tie the time step to the slews of each point.
     - The stage times that ``make test`` prints.
     - Not built in this change. It stays open under
       ``release:budget:char``.
   * - R26
     - high
     - Without a keeper, a P wired straight to the GDI pfets' sources still
       supplies the charge of the GDI node when G falls, which the ideal
       source on P in Liberty does not see. A schematic sketch at ss and the
       block point took 312 ps from G with P ideal, 367 ps with P held by
       dfstp_1's Q and 501 ps behind a2111oi_0, where P dipped from 1.60 V
       to 1.03 V, against 391 ps for and2b_1.
     - P is buffered by two inverters (P to PB, then PS), so every pin of
       the cell drives gates only and its Liberty holds behind a real
       driver.
     - The driven table against Liberty (tests/built/test_driven_liberty.py)
       and the block's stage check.
     - Exists in cells/gdi_f1_1.cdl and the layout.
   * - R27
     - medium
     - A time step tied to the input slew alone misreads light loads, where
       the output's edge can be much shorter than the input's.
     - The step of R25 must follow the output's edge at light loads as well
       as the input slew.
     - The same check as R25, once it is built.
     - Not built in this change. Open with R25 under
       ``release:budget:char``.
   * - R28
     - high
     - A stage deck that loads a driver only with the instance under test
       times it too fast. dfrtp_1's CLK to Q rising took 312 ps at 3.5 fF,
       and 445 ps at the 24.8 fF of its whole net.
     - Each driver's whole output net goes into the deck, as its SPEF
       capacitance plus the pins of its other loads.
     - The stage check's hand-made case (tests/test_block_stagecheck.py).
     - Built with the stage check.
   * - R29
     - medium
     - The continuous sections of the kit's combined library lack the flops'
       special devices, so a stage deck that holds a kit flop can't be read
       on them.
     - A stage deck with a kit sequential cell reads the whole combined
       library.
     - The model test with dfrtp_1
       (tests/built/test_stagecheck_runs.py,
       test_flip_flop_needs_the_whole_library).
     - Built with the stage check.

Rules for the timing models, the block and the template
========================================================

Five further cases set rules for the characteriser, the block flow, the
gdi_levels bench and the template. They were set without a simulation of their
own. Cases 1 to 4 are built, and case 5 is fixed in the template.

.. list-table::
   :header-rows: 1
   :widths: 4 30 40 26

   * - No.
     - Case
     - Disposition
     - Covered by
   * - 1
     - The SG2 Liberty has no arc from the later member of a pair. When X_R
       lags X_F, STA could report a path shorter than the real one.
     - Liberty carries both rise and fall arcs from both members of each
       pair, in place of a single arc per member. The Liberty of
       sg2_nand2_1 carries them. The edge_skew bench compares the arc of the
       lagging member with the real edge of a skewed pair, under two spec
       rows of the project's own that pass.
     - The edge-order bench, run with skewed pairs.
   * - 2
     - Nothing checked the logic of the CRC netlist after the swap step.
     - ``ibsplitvt block`` runs the CRC testbench
       (init, half words and random messages) on the final routed netlist of
       the library build with the cells' Verilog models, and fails on a
       mismatch. Built, and the run is in doc/block.rst.
     - The CRC testbench inside ``ibsplitvt block crc16``.
   * - 3
     - The gdi_levels margin would be measured after the half-keeper has
       restored the node, so the bench could pass a cell that fails to
       switch.
     - The bench disconnects the half-keeper in
       its copy of the extracted netlist, measures the degraded low there and
       requires 0.2 V from that level. The complete cell gives the
       static-current figure. R12 above changes how the bench cuts the keeper
       and when it samples the node. Built as benches/gdi_levels.py.
     - The gdi_levels bench and its spec row.
   * - 4
     - Keeping only the slowest side state in each table makes hold analysis
       optimistic. The two X-rise paths of ptl_xor2_1 and the S arc of
       tgmux2_1 are examples.
     - Each sensitising state gets a
       separate timing group with its ``when`` condition, so STA uses the
       fastest state for hold and the slowest for setup. The block report
       gives hold as well as setup. The characteriser writes one group for
       each sensitising state (NAND2 inputs have one). doc/block.rst gives
       hold at tt and ss on the routed block, with propagated clocks.
     - The Liberty timing groups and the hold report of the block.
   * - 5
     - LVTN of vertically flipped neighbours across the VGND rail. With LVT
       nfets at 0.235 um and LVTN grown 0.18 um, two flipped copies put LVTN
       0.11 um apart, against 0.38 um for lvtn.2.
     - Fixed in the template. An LVT nfet band starts at 0.37 um, so LVTN
       keeps 0.19 um from the top and bottom edges. The side effects are
       described below.
     - Signoff abutment, with every pair and flip and rows that share rails,
       and the template test of the LVT band. Both exist.

Consequences of the LVT nfet band
---------------------------------

Moving the LVT nfet band up to 0.37 um lowers the widest LVT nfet finger from
0.73 um to 0.595 um, because the finger must still end 0.34 um short of the
N-well. That leaves the ring study's sizing rule from R9 (5.04 um per input,
fingers of 0.42 to 0.73 um) with no legal split for the LVT nfets near
P/N = 1.1. There each row's nfet comes to about 1.2 um, which is more than two
fingers of 0.595 um and less than three of 0.42 um. The rule must be reworked
when the ring study is built, and signoff/pending lists it.

The cells also grow wider. An LVT gate
must keep 0.44 um from each cell edge. LVTN must stay 0.19 um from the edge to
clear a flipped copy of the cell. Because LVTN reaches y = 0.97 um, it must
also stay 0.38 um, measured diagonally, from the corner of a kit neighbour's
HVTP band at y = 1.25 um, and that distance sets the limit. The LVT nfet stack
of a NAND2 (two 0.15 um gates at the 0.21 um poly spacing, with 0.44 um on
each side) then needs 1.39 um and no longer fits in the 1.38 um width of the
kit's nand2_1. The table gives the resulting areas against the target of 2.1
times nand2_1, as the goals check of ``signoff run signoff/ibsplitvt.toml``
computed them in ``bash .ci/run`` on a clean clone of commit 72a22ff.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Cell
     - Width
     - Sites
     - Area against nand2_1
   * - sg1_nand2_1
     - 1.84 um
     - 4
     - 2.67 times
   * - sg2_nand2_1
     - 2.30 um
     - 5
     - 3.33 times

Both cells miss the area target. signoff's goals check computes each ratio on
every run, and signoff/pending holds both with their figures.

Found while drawing the first cells
===================================

Two more hazards of the template showed up in signoff's drc and abutment checks
on the first drawing, and the template now guards against both.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failing case
     - Fix
   * - NPC, which Magic grows 0.1 um around each poly contact, stopped short of
       the cell edge and broke npc.2 (0.27 um) against the NPC band that the
       kit's cells draw across their whole width (y = 0.975 to 1.345 um in a
       row).
     - Poly contacts between the nfet and pfet bands sit in the kit's NPC band,
       which the generator writes from edge to edge as a mask hint. A poly
       contact beside an nfet strip has its NPC carried out to the cell edge
       and up into that band.
   * - The kit's cells carry an li1 VPWR rail that ends at the cell edge, so
       li1 of ours within 0.17 um of the edge near y = 2.72 um broke li.3
       against the tap cell and every kit neighbour.
     - The template refuses li1 within 0.17 um of a side edge between
       y = 2.465 and 2.975 um, and the VGND spine of sg1_nand2_1 sits at
       x = 0.26 um.

Found while characterising the first cells
==========================================

Characterising sg1_nand2_1, sg2_nand2_1 and sky130_fd_sc_hd__nand2_1 with
``ibsplitvt char --all --corner tt --corner ss`` showed the cases below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failing case
     - Disposition
   * - ngspice restores the deck's options on ``reset``, so an ``option
       gmin=1e-15`` given before it left every leakage state at the default
       gmin of 1e-12. nand2_1's least state read 3.33 pW in place of 0.021 pW.
     - The deck sets gmin after each ``reset``, and signoff's own runs take
       gmin = 1e-15 from ``[spice]`` in signoff/ibsplitvt.toml. The checks in
       tests/built compare nand2_1's four states with the kit's Liberty.
   * - gmin = 1e-15 still moves the least-leakage state at tt. A gmin of
       1e-15 across 1.8 V carries 1.8 fA, and 1e-16 moves that state by 2.9% in
       sg1_nand2_1, 3.0% in sg2_nand2_1 and 15% in nand2_1 (0.021 against
       0.018 pW). Every state at ss and every larger state moves by less than
       2%.
     - Kept at 1e-15 (ibsplitvt design guide, section Threshold mapping).
       The gmin test in
       tests/built lists the three cases as misses, and signoff/pending holds
       them.
   * - sg1_nand2_1's A drives the nfet next to VGND, where nand2_1 has B, so
       A rises 1.18 times slower than nand2_1's A at 5 fF and 50 ps. Its B,
       which sits where nand2_1's A does, rises in 1.04 times the time.
     - Listed with the sg1 delay target in signoff/pending. Exchanging the
       inputs of the stack would change the layout and the schematic, and is
       not done yet.
   * - A settling window sized for the weakest device at every load made the
       largest loads at ss run 60 ns an edge at a 1 ps step.
     - Each cell's drive is measured first by a probe at its largest load, and
       the window is two ramps plus six of the output's time constants. A
       point whose output has not settled to 1% of the rail, or whose
       transient stopped early, runs again with a window twice as long, at
       most three times. The energy of a rising edge takes off the charge
       that the load really took by the end of the window, so that the
       window's length does not move the internal energy.

Found while routing the CRC-16 block
====================================

Building the CRC-16 block with ``ibsplitvt block crc16`` showed the cases
below. Each was found on a failing run and is fixed in the flow or the views.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failing case
     - Disposition
   * - ``initialize_floorplan -additional_sites`` makes rows of the
       double-height site in alternate orientations. pdngen takes a row's
       orientation as the polarity of its bottom and top rails, so every
       flipped 5.44 um row put a VPWR followpin on a VGND rail, and the
       flow's final supply check failed on VSS.
     - The flow's PRE_PDN_TCL and POST_PDN_TCL hooks
       (ibsplitvt/block/pdn_before.tcl and pdn_after.tcl) set the
       double-height rows aside while pdngen runs and put them back
       unchanged. The rails then follow the kit's rows, which are the rails
       of the double-height cells.
   * - ``global_connect`` skips dont_touch instances, so the library cells
       that the swap step had marked kept their supply pins open, and
       signoff's routed LVS found their VPWR, VGND, VPB and VNB unconnected.
     - pdn_after.tcl lifts the dont_touch mark while ``global_connect`` runs
       and sets it again.
   * - Magic's ``lef write`` leaves contact cuts out of the LEF. The router
       then dropped its own mcon onto sg2_nand2_1's Y_R pin, part over the
       cell's mcon, and the merged cut broke ct.1 and mcon.1 in the routed
       block's DRC.
     - ``ibsplitvt build`` adds every mcon of the layout to the LEF, in the
       port whose li1 holds it or else in OBS, as the kit's LEF does
       (ibsplitvt/lefcuts.py and its tests).
   * - The Liberty cross-check of a block path took the larger of all timing
       groups of an arc. For xnor2_1, whose B to Y arc has a positive-unate
       and a negative-unate group, that read the other sense and came out
       11% over OpenSTA's path.
     - The check takes only the groups whose timing sense fits the arc's
       input and output edges, and a test case with both senses covers it.

Found while drawing ptl_xor2_1
==============================

Drawing, extracting and characterising ptl_xor2_1 with ``ibsplitvt build`` and
``ibsplitvt char`` showed the cases below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failing case
     - Disposition
   * - The four pass devices share one strip only with A and AN gates in
       turn, and each of its five contacts needs its own net. A poly contact
       beside a gate in the row's gap then sits 0.215 um from a contact strap,
       under li.3, so no strip of the pass network could take its gate
       contacts in a gap.
     - Each row holds one pass pair, and the A and AN lines run through both
       rows, so that each line gates one device of each pair. The lines take
       their contacts over pfet bands that stay clear under them, and A and AN
       arrive along metal1. The cell is 14 sites wide, 4.0 times xor2_1's area,
       and the area goal is listed in signoff/pending.
   * - No column of ptl_xor2_1 is free over the whole height, so the li1 spine
       that joins the two VGND rails in the NAND2 cells has no room.
     - The spine is optional in the template. Each VGND rail is a labelled
       piece of the port, as signoff treats a row cell's rails, and LVS and the
       routed block's LVS pass.
   * - A poly contact keeps 0.235 um from p diffusion in Magic's rules
       (licon.9 with psdm.5a), more than the 0.19 um of licon.14, and an NPC
       box near the cell edge broke npc.2 against a neighbour's NPC band.
     - Contacts over the middle of the cell keep 0.235 um. Contacts in a gap
       take the kit's NPC band across the cell, and the contacts on the A and
       AN lines share one NPC box that runs into the top gap's band.
   * - Both rows hold LVT nfets for the pass devices and the restoring
       inverter, and a row has one nfet flavour, so the input inverters are LVT
       too. The worst leakage state at tt is 7.7 times xor2_1's.
     - Listed with its figure in signoff/pending. Inverters on a row of their
       own with standard nfets would cut it, at more area.
   * - With ptl_xor2_1 and xor2_1 added, the char stage of ``bash .ci/run``
       under ``taskset -c 0,1`` took 752 s at commit fd52554, over the 10
       minutes of its budget. The whole run took 1,079 s, inside the
       specification's 60 minutes.
     - The char budget's row in signoff/pending records the overrun. No work
       was dropped from CI. An XOR cell has twice the NAND2's table
       points (two sensitising states per input), and its kit cell is
       characterised beside it.
   * - The fault in which the restoring inverter takes the XOR node cannot be
       drawn by moving one contact, because the line of the inverter also
       gates the XO keeper and no short route reaches XO.
     - The fault (tests/faults/ptl_xnor_output.patch) swaps BN and BT at the
       XNOR pass pair in the generator and the schematic together, so the node
       that feeds the restoring inverter carries A ^ B. LVS passes, X computes
       XNOR, and signoff's logic check fails.

Found while drawing tgmux2_1
============================

Drawing and extracting tgmux2_1 with ``ibsplitvt build`` and reading its first
characterisation showed the cases below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - The two transmission gates share one S line and one SN line, so the
       nfets see A1N and A0N on either side of M and the pfets see A0N and
       A1N. The two nets must cross over the gates, and M must cross both of
       them to reach the output stage.
     - M runs in li1 through the top gap and then along metal1 above the
       middle rail. A0N reaches the pfet side in li1 and the nfet side along
       metal1 in the top gap, and A1N the other way round along metal1 over the
       top nfets. LVS and the abutment check pass.
   * - A poly contact on the S or SN line inside the top row sits 0.215 um from
       the li1 of a neighbouring contact column, under li.3, as in ptl_xor2_1.
     - The S line runs on through the bottom row as the gate of S's inverter,
       and S has its pad in the bottom gap. The SN line ends between the rows,
       where its contact is 0.31 um clear of the bottom pfets.
   * - A row has one nfet flavour. The transmission gates and the output stage
       set the slower edge and take LVT nfets, and the input inverters only
       leak when their nfets are LVT.
     - The input inverters have a row of their own with standard nfets, and
       the gates and the output stage share the LVT row. The cell is 9 sites
       wide, 2.0 times mux2_1's area, inside the area goal.
   * - With 0.42 um pfets in the input inverters (the layout of commit
       9139469), ``ibsplitvt char`` in a working copy gave A0 1.43 fF against
       mux2_1's 1.80 fF, under the capacitance rule, and a slower edge from
       A0 of 202.7 ps, 0.65 times mux2_1's 311.9 ps.
       A0N rising through the input pfet set that edge.
     - The input inverters' pfets are 0.63 um HVT devices. A0 is then within
       the rule, and both slower edges meet the 0.55 target against mux2_1's
       slower state. The threshold study (``python3 -m
       ibsplitvt.char.thresholds``) shows the one LVT finger of the same
       input capacitance to be slower and to leak three times as much.
   * - Synthesis folds every half-word select of the CRC-16 RTL into the
       logic around it and leaves no mux2 for tgmux2_1. A ``keep`` attribute
       on the select's wire makes ABC build the logic a second time and leaves
       the kept cells without a load.
     - The RTL keeps bit 10's select in a module of its own, marked
       ``keep_hierarchy``, which synthesises to one mux2_4. The swap step
       tries it as tgmux2_1 and keeps it.
   * - After that change, ``ibsplitvt block crc16`` at commit 4f95091 gave
       the library build a worst setup path at ss of 5,445.8 ps, 248.4 ps
       over the 5 ns clock, against a slack of 41.7 ps in the all-kit build.
       The path runs from data[12] to crc[12] in both builds and holds no
       library cell.
     - The swap step then judged each swap before placement, and the flow
       repaired timing at tt only, so placement alone moved the ss figure by a
       few hundred ps. No constraint was eased. Swaps are now judged in place
       with repair at both corners, and the library build meets setup at ss
       (see Found while judging swaps in place).
   * - With tgmux2_1 and mux2_1 added, the char stage of ``bash .ci/run``
       under ``taskset -c 0,1`` took 1,829 s at commit 42eb335, and the whole
       run 2,334 s, inside the specification's 60 minutes. Each of the two
       cells takes 324 transients a corner, because every input of a mux has
       two sensitising states, and its ss run alone took 570 s.
     - The char budget's row in signoff/pending records the overrun. No work
       was dropped from CI.
   * - With gdi_f1_1 and its second kit cell, and2b_1, the char stage took
       1,944 s under ``taskset -c 0,1`` at commit 224ffb9, and the whole run
       2,411 s.
     - The same row records it. gdi_f1_1 and and2b_1 add 612 s of
       single-core runs.

Found while drawing gdi_f1_1
============================

Drawing and extracting gdi_f1_1 with ``ibsplitvt build`` showed the cases below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - The first drawn version had the first inverter of the schematic
       estimate (two stacked nfets, later three) and four GDI pfet fingers.
       Its extracted node carries more charge than the 0.5 fF of the schematic
       estimate, so it falls more slowly, and a deck on that netlist (not
       committed) left under 5 mV over the 0.2 V limit at ss with three
       stacked nfets.
     - The first inverter has four stacked nfets under four 0.42 um LVT pfet
       fingers, which raises its switching point, and the GDI pfet has five
       fingers, which pulls the node lower. The cell is 9 sites wide. G drives
       2.52 um of gate, and its datasheet says why it is over the
       capacitance rule.
   * - G's contact on the bar that joins the five G lines sat between two
       lines 0.43 um apart, and the notches beside its pad broke poly.2.
     - The contact stands on the far side of the bar from the pfets, so that
       the lines end in the bar and no notch opens.
   * - The high switching point costs speed. At tt, 5 fF and 50 ps
       (``ibsplitvt char gdi_f1_1``), Y rises 380.3 ps after G falls and
       403.7 ps after P rises, against 220.3 ps and 138.3 ps for and2b_1,
       because the node must rise against the half-keeper and NB then falls
       through four stacked nfets.
     - gdi_f1_1 has no delay target (ibsplitvt design guide, section Sizing
       and comparison), and its datasheet gives the figures beside both kit
       cells. The swap step keeps it only
       where the worst path gets no slower, which in the CRC-16 block is off
       the critical path.
   * - Every pfet of the cell is an LVT pfet, because the GDI pfet and the
       first inverter need them and a row has one pfet flavour. Their off
       current sets the leakage of every state.
     - Listed with the measured figures in signoff/pending.
   * - Synthesis of the CRC-16 RTL leaves no and2b. The fold enable kept in
       a module of its own became an and2b candidate, but after routing it
       put init on the library build's worst ss path.
     - The RTL keeps data bit 3 masked while half is asserted in a module of
       its own, which leaves the CRC unchanged and synthesises to a nor2b_4.
       The swap step maps a nor2b's pins to gdi_f1_1 by name (A to G, B_N to
       P). ``ibsplitvt block crc16`` at commit 7f73b0f kept it and one more
       nor2b_1, so all five central cells are in the routed block. The
       library build's ss setup path is then 132.6 ps over the clock, against
       a slack of 0.9 ps in the all-kit build. After routing that path runs
       through the SG2 island, three sg2_nand2_1 in a row, which the swap step
       had kept because the worst path before placement got no slower. Swaps
       are now judged in place on the routed all-kit build, and the library
       build meets setup at ss (see Found while judging swaps in place).


Found while fitting characterisation into its budget
====================================================

Building the kit reference data, the stop times and the short model load, and
comparing each step with the runs it replaced, showed the cases below. Unless a
test is named, the figures come from runs of the characteriser while it was
being changed, which are not committed.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - With both edges of a table point in one transient and each half
       stopped soon after its output settled, the second edge began before
       the cell's inner nodes had settled, and its delay followed the length
       of the first half. tgmux2_1's X rising as S falls (A0 = 1, A1 = 0, ss,
       10 ps and 0.5 fF) read 195.2 ps in the Liberty of commit 1c9a0c4, and
       202.1 ps when the characteriser of that commit gave the first half the
       window of its default drive estimate. gdi_f1_1's Y rising as G falls
       (P = 1, tt, 10 ps and 0.5 fF) read 311.9 ps, 316.9 ps with G high for
       19.9 ns, and 333.1 ps from the operating point, because G's rising
       edge pulls the nodes between the first inverter's stacked nfets below
       VGND and they are still returning 10 ns later.
     - Each edge of a table point is a run of its own, from the operating
       point of the state before it, as Liberty assumes. The Liberty of
       gdi_f1_1 from G with Y rising rose by up to 8.2% at ss and 6.8% at tt,
       and that of tgmux2_1 from S with X rising by up to 3.6% at ss. The
       README says that the delay of gdi_f1_1 from G depends on how long ago
       G last rose.
   * - A run stopped once its output had passed its far slew threshold and
       three of its slews more left out inner nodes that switch after the
       output. tgmux2_1's X falling as S rises (10 ps, 0.5 fF, tt) had drawn
       78% of its supply charge by then, because S_N follows S through its
       inverter, and the energy read 15.6% under a run of 10 ns.
     - A run also goes on, 20 ps at a time and at most 50 times, until the
       supply current has fallen under a thousandth of its peak. The energies
       of the four families at 10 ps and 0.5 fF then lie within 0.5% of a run
       over one clock period of the CRC-16 block (5 ns), but for five edges
       whose inner nodes draw charge for nanoseconds (signoff/pending,
       release:test:stop_energy). tgmux2_1's fall energies rose by up to 15%.
   * - ngspice's ``reset`` empties the list that ``save`` sets, and
       ``delete all``, which removes a paused run's ``stop`` conditions,
       removes the saves as well.
     - The decks save every vector. Saving only the measured ones before
       every run moved the time of tgmux2_1's slowest table point by less than
       this machine's noise between runs (about 15%).
   * - The whole combined library took 8.2 to 10.3 CPU-s to load in one
       ngspice run, against 1.9 to 2.3 CPU-s for its continuous part, which
       holds every device that an extracted cell uses.
     - The characteriser and the threshold study read the continuous part.
       ``test_continuous_models_measure_as_the_whole_library`` in
       tests/built/test_char_runs.py runs one deck of sg1_nand2_1 with each at
       tt and at ss and finds the same text in both measurement files.
   * - Under ``taskset -c 0,1`` the char stage took 812 s for the five
       central cells (``bash .ci/run`` on a clean clone of commit 0ad1334),
       against 1,944 s at 224ffb9, when it also characterised four kit cells.
       With the characteriser of commit 1c9a0c4 and that of 0ad1334 side by
       side on two cores each, ptl_xor2_1 took 303 and 392 s at tt and ss
       before and 150 and 198 CPU-s after, and tgmux2_1 455 and 596 s before
       and 266 and 335 CPU-s after. Every run steps at 1 ps, and a step costs
       about 120 us of CPU for sg1_nand2_1's eight devices and 340 us for
       ptl_xor2_1's 22.
     - The char budget's row in signoff/pending records the overrun. No work
       was dropped from CI, and the time step stays at 1 ps. From these
       rates, ten cells would take about 25 minutes on two cores. The step is
       the one setting left that sets the cost. A run of tgmux2_1's slowest table
       point with steps of at most 10 ps read its delays and slews within
       0.02% of the run at 1 ps, in a tenth of the steps.
   * - The checks of tests/built took 143 s under ``taskset -c 0,1`` at
       0ad1334 and 150 s on 8 cores at 5842452, against the 1 minute of
       their budget, because the stop-time, model and reference checks run
       ngspice for about 90 s.
     - The row ``release:budget:built`` in signoff/pending records the
       overrun. Nothing was dropped from the checks.


Found while judging swaps in place
==================================

Building the judge, the apply step and the undo passes of the CRC-16 block
showed the cases below. Figures of the block come from ``bash .ci/run`` under
``taskset -c 0,1`` on a clean clone of commit 6c3c68e; the others come from
OpenSTA runs on that build's routed all-kit database while the judge was
being written, which are not committed.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Connecting a new pin to a routed net made OpenSTA drop the whole net's
       parasitics, not only the new pin's: a net of 1.74 fF of wire read 0 fF
       once an extra inverter input joined it, and reading the SPEF again did
       not bring it back, because the SPEF does not name the new pin.
       replace_cell kept the wire of every net, and a replace_cell to a
       master with other pin names returned without an error and left the
       instance as it was.
     - The judge changes a master with replace_cell where the pins keep their
       names and reads the master back after every change. Where pins are
       renamed, exchanged or, for the SG2 island, multiplied, it reads a copy
       of the routed SPEF in which each new pin takes the old pin's node and
       the others hang on that node through 0.001 ohm
       (ibsplitvt/block/spef.py).
   * - The flow's timing repair exchanges commutative pins and buffers nets
       (repair_timing with the swap move, buffer_ports), so a pin order or a
       net name judged on the routed all-kit netlist is not that of the
       synthesised netlist.
     - The apply step puts each library input on the net whose first driver
       that is not a buffer, or whose port, is the one it had when judged,
       and stops with one line where none matches.
   * - The equivalence proof of tests/test_block_swap.py matched the
       flattened pin names of both netlists, and failed on a kept
       sg1_nand2_1 whose A and B were exchanged although every register and
       output matched.
     - The proof drops the flattened names (``opt_clean -purge``) before
       ``equiv_make``. The mutant with a wrong input net and those with A0
       and A1 or G and P exchanged still fail it.
   * - With repair at both corners and buf_2 port buffers, the all-kit build
       meets the 5 ns clock at ss with 269.7 ps of slack (4997.4 ps worst
       path). In place on its routes, ptl_xor2_1 made the path through it
       faster at both corners at 5 of 11 remaining xor2_1, tgmux2_1 at the
       only mux2 (mux2_4), and sg1_nand2_1 and gdi_f1_1 at none. In the
       library build, gdi_f1_1 as a coverage cell takes 966.2 ps at ss
       where nor2b_1 would take 277.8 ps on the same wires.
     - The library build's worst ss path is 4793.5 ps, 0.959 of the all-kit
       build's, with 400.5 ps of slack, and nothing was undone. The gdi_f1_1
       figure is the cost of placing it for coverage, off the critical path,
       and doc/block.rst gives it.
   * - The block stage took 405 s on two cores, with one pass of the library
       build, against 7 minutes in the block's budget without an undo pass
       and 14 with two. It took 409 s at 74ce91f.
     - Inside its budget.
   * - At 74ce91f, under ``taskset -c 0,1``, the pytest stage took 180 s
       against its 2 minutes, and tests/built 182 s against its 1 minute.
       ``make block-period`` ran on the other six cores at the same time,
       and the char stage took 943 s (718 s at 6c3c68e in the same
       conditions, 812 s at 0ad1334 alone). The judge and swap tests start
       OpenROAD about 25 times, and each start reads the kit's Liberty of
       both corners.
     - The rows ``release:budget:pytest``, ``release:budget:built`` and
       ``release:budget:char`` in signoff/pending record the overruns. No test
       was dropped from CI. The drive tests of the swap step run the
       judge alone, without coverage cells or the apply step.
   * - A shell without job control starts background jobs with SIGINT
       ignored, and Python then keeps it ignored, so the test that Ctrl-C
       ends a run with exit 130 saw the run finish instead.
     - The test sets Python's SIGINT handler for its own run and restores
       the one it found.

Found while building the driven table
=====================================

The driven table puts each input of a cell and of its kit cell behind the
kit's inv_2. Its first run showed the cases below. The figures come from
``ibsplitvt char --all --corner tt --corner ss`` at commit dd6d3a5, except
where a row names a probe.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - What was done
   * - gdi_f1_1 does not switch behind inv_2. With G low, the half-keeper
       holds the driver of P at 1.41 V at tt and 1.30 V at ss, so N never
       reaches the first inverter's high switching point and Y stays at
       0 V, from P and from G alike. Behind an ideal ramp, as in Liberty and
       in signoff's logic check, the cell works.
     - The characteriser keeps a driven point whose outputs never moved as a
       result, with the pin's and the outputs' levels, and the datasheet
       prints "no edge" and a table of those levels. The row
       ``release:cell:gdi_f1_1_p_drive`` stays in signoff/pending until the
       keeper is made weaker than the weakest driver that P may see. An
       ngspice probe outside the project, on the same extracted netlists,
       found that inv_4 and inv_8 switch the cell at both corners.
   * - In the routed library build of the CRC-16 block (e19daac), gdi_f1_1
       _128_ takes P from the Q of dfstp_1 crc[10], whose output stage has
       half the pfet width of inv_2. A probe with the extracted dfstp_1 held
       P at 1.25 V at tt and 1.15 V at ss with G low, and Y stayed at 0 V.
     - Recorded as ``release:block:gdi_p_driver``. The block's gate-level
       simulation uses the Verilog models, which cannot show it.
   * - The driven delay less the kit Liberty's inv_2 delay agrees with the
       cell's Liberty within 10% in seven of ten cases. In the three where
       the driver's output rises, the cell's share is 11% to 12% longer,
       because the extracted inv_2 is slower than the kit's Liberty gives
       (45.5 against 42.9 ps into 2.97 fF for sg1_nand2_1) and its edge is
       no straight ramp. Measured with the driver's own simulated delay and
       slew instead, the same cases agree within 6%.
     - tests/built/test_driven_liberty.py keeps the three cases as listed
       misses, with the row ``release:test:driven_liberty``.
   * - Under ``taskset -c 0,1`` on a clean clone of bca7054 with nothing
       else running, ``bash .ci/run`` took 23 s to install, 107 s for pytest,
       8 s to build, 891 s to characterise, 158 s for tests/built, 341 s for
       the block and 98 s for signoff. The char stage grew from 812 s at
       0ad1334, mostly because gdi_f1_1's driven points never switch and run
       three more times with longer windows.
     - pytest is inside its 2 minutes, so ``release:budget:pytest`` is gone.
       ``release:budget:char`` and ``release:budget:built`` carry the new
       figures.
   * - The generators' names were changed to whole words after the fault
       patches had been written against them, and two patches
       (move_sg1_pin and ptl_xnor_output) no longer applied, so signoff's
       faults check failed in that run.
     - Both patches were written again against the new code with the same
       planted change, and ``signoff run signoff/ibsplitvt.toml --only
       faults`` catches all nine.
