Design review table
===================

This table follows every finding of the SABLE design review, of the review of the macro plan, of the review of the bench, fill and study plan and of the review of the characterisation partition, diode, fill and order-of-work plan, and every case of the second review of the plan. Each row gives the failing case in a line, its severity, the fix that the design takes, and the test or run that covers it. A row whose part is not built yet names that part, and stands in ``signoff/pending`` as a row of the project's own until the part and its test exist.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A tap removed from an inner row leaves the macro clean, because mirrored rows share their wells, so a fault of that kind cannot fail.
     - high
     - The outer rows set the tap spacing. The fault drops a bottom-row tap and closes the row up, by a patch to the macro generator (review of the macro plan, row 17, replaced the fill slice of the first plan). The first and last taps lie within half the spacing of the row ends.
     - ``doc/tap_spacing.rst`` from ``python3 -m sable.cli tap-spacing``; ``tests/test_tap_spacing.py`` places rows one column shorter and longer than the spacing, and its Magic run shows no error for a removed inner-row tap and LU.2 for a removed bottom-row tap. The ``[[fault]]`` entry ``tap_removed`` in ``signoff/sable.toml`` must fail ``drc`` of sable_spare in ``signoff run``, check ``faults``. ``tests/test_tap_fault.py`` applies the same patch to a copy of the package and finds LU.2 in the shortest failing bottom row (four decaps and a tap, 29 columns) and none in the next shorter one (``doc/macro.rst``, section "Planted fault").
   * - 2
     - A fill or tap slice drawn as bare rails and wells equals the kit's fill or tap in diffusion, poly and met1.
     - high
     - sable_tap has its own tap strips, 0.19 um wide and spanning the implant bands differently from tapvpwrvgnd_1. Fill slices carry dummy poly.
     - ``signoff run``, check ``original``, for cells with devices. The sign-off leaves out cells with no device, so ``tests/test_kitcompare.py`` compares sable_tap with every kit cell in diffusion, tap, poly and met1, in every orientation. The fills carry a floating poly line on each column, and the same test compares sable_fill1, sable_fill2 and sable_fill4 with every kit cell and finds a copy of the kit's fill_2 (pending row ``project:original:no_device``).
   * - 3
     - The diode leaf extracts with no device, and a CDL with DIODE as the anode swaps the forward and reverse tests.
     - high
     - A diode object with ``ndiode`` and 81/23, and a CDL that reads ``VNB DIODE``.
     - The layer table has ``ndiode`` and ``ndiodec`` with areaid.diode, the XOR of sable_antdiode is empty, and Magic extracts its one diode, which ``signoff run`` holds to the CDL's ``VNB DIODE`` in its ``lvs`` check. ``tests/test_antdiode.py`` runs the bench on a netlist whose diode is reversed and refuses it by the sign of its forward current, and checks the reverse estimate by hand from the card.
   * - 4
     - The stock sky130hd grid reaches a macro only where a met5 stripe crosses a met4 strap, so a short macro can get no supply.
     - medium
     - met4 straps at least 1.6 um wide, a default macro of at least 11 rows, and a note in the README for shorter macros.
     - The default macro has a VPWR and a VGND strap 1.6 um wide with a via stack on every rail of its net, and is 11 rows (29.92 um of rows) tall (``tests/test_macro.py``; ``signoff run``, checks ``drc``, ``lvs`` and ``lef`` of sable_spare). The demonstration block places the default macro at its core's lower-left corner, where a met5 stripe of each supply crosses the straps. ``python3 -m sable.block`` counts the via4 cuts on each strap in the routed DEF and fails on a strap with none, ``tests/test_block.py`` tests that count on small cases (a strap with no cut, two straps with unequal counts in both orders) and checks the real run, and ``signoff run``, check ``routed``, passes the block with the macro in it. The README tells users what a shorter macro needs.
   * - 5
     - At 8 pitches NAND3_X1 cannot be plain, INV_X2's pfet stops fitting two fingers above a P/N ratio of 2.38, and the sizing study came after the cells that need it.
     - high
     - The sizing study comes first. The P/N ratio minimises the mean FO4 delay, stack factors match worst-case delay, the rule file holds finger limits for each height, and the strategy rule decides every gate.
     - ``doc/sizing.rst`` from ``python3 -m sable.sizing``; ``tests/test_sizing.py``; ``tests/test_strategy.py`` at each finger limit and just past it; sable_inv_x2 and sable_nand3_x1 are drawn from the strategy rule's fingers, and ``tests/test_leaves.py`` compares their drawn and schematic fingers with it.
   * - 6
     - ngspice's default gmin of 1e-12 S passes 1.8 pA through every junction, a hundred times the leakage of a stacked NAND3.
     - high
     - gmin of 1e-15 S in the ``[spice]`` options of the sign-off configuration, which the characteriser and benches read. The leakage estimate counts each off path once.
     - ``signoff/sable.toml`` sets ``gmin=1e-15``, and the characteriser reads it with every other ``[spice]`` option (``tests/test_spice.py``). The sign-off's ``arcs`` check simulates each Liberty leakage state again at the configured gmin and at 1e-15, and passes for sable_inv_x2 and sable_nand3_x1 at both corners. The leakage bench runs at gmin 1e-20 S and counts each off path once by solving each stack's inner nodes from single-device sweeps, and its estimate agrees with every figure within 2.8% at both corners (Idle and switching energy, section "Figures"; ``leakage_LEAF`` rows of ``signoff run``). ``tests/test_antdiode.py`` runs the diode bench at gmin 1e-12 S, where the reverse current at tt reads 1.80 pA against its estimate of 1.45 fA, far outside the 10% band that it holds at 1e-19 S.
   * - 7
     - C·V² from the extracted netlist misses the device capacitance, and the falling edge draws almost nothing from VPWR.
     - high
     - C from an AC run on the extracted netlist plus the load; the rising edge and the rise and fall pair are checked against C·V².
     - The switching bench checks each rise and fall pair against C·V² from AC runs on the extracted netlist, at 10 fF and at a fanout of four, at both corners (``switching_LEAF`` rows of ``signoff run``; ``tests/test_switching.py``). sable_inv_x2 holds within 1.3%. Five leaves fail by 12 to 113%, because their arcs also charge inner nodes or inner stages that the output's capacitance leaves out (pending rows ``sable:spec:switching_*``; Idle and switching energy, section "Switching energy").
   * - 8
     - A decap charged from 0 V reads 22 to 38% below its capacitance at VDD.
     - high
     - The decap transient uses a small step about VDD.
     - The decap bench takes a 20 mV step about VDD, and its capacitance lies within 0.02% of an AC run at VDD at both corners (``decap_transient_ac`` row of ``signoff run``; ``tests/test_decap_bench.py``).
   * - 9
     - A gate can change topology with the height, study extractions overwrite the library's, and some devices fit no fingering at 6 pitches.
     - high
     - A CDL for each strategy a gate can take, study cells with names and a configuration of their own, a "does not fit" outcome, and fingers of at least 0.42 um.
     - The strategy rule's "does not fit" outcome and finger floor are tested in ``tests/test_strategy.py``. ``tests/test_placer.py::test_gate_draws_or_does_not_fit`` draws every logic gate at every height from 6 to 10 pitches and checks that each pair either carries its strategy's fingers or is refused with "does not fit"; NAND3_X4 is refused at 6 and 7 pitches. The hand CDL of each leaf is for its strategy at 8 pitches. The study, its own CDLs and its recount are not built yet (pending row ``project:study:height``).
   * - 10
     - A fault that patches a generator leaves the built layout unchanged unless it is rebuilt.
     - medium
     - Each ``[[fault]]`` has a ``build`` line that regenerates what its patch touches.
     - The ``[[fault]]`` entry ``tap_removed`` has the build line ``python3 -m sable.cli build --out build sable_spare``, and ``signoff run``, check ``faults``, finds ``drc`` of sable_spare failing. The entries ``aoi21_swap_lvs`` and ``aoi21_swap_logic`` rebuild sable_aoi21_x1, and ``decap_half`` rebuilds sable_decap_x4 with its plates half as long, which the decap bench's row ``decap_capacitance`` must fail (``signoff run``, check ``faults``).
   * - 11
     - An ngspice start for each table point spends most of the characterisation time loading models.
     - medium
     - One ngspice start covers a whole cell at one corner.
     - ``sable.characterize`` writes one deck for each cell and corner, and for each gate's part of a characterisation array, and steps every table point inside its control block. ``make characterize`` prints its time, which ``.ci/run`` shows (``doc/characterization.rst``).
   * - note
     - Gate contacts at a 0.46 um pitch leave 0.19 um of poly space against the 0.21 um rule.
     - unstated
     - Contacts of neighbouring gates are staggered. sable_inv_x2 joins both gates in the row gap and has one gate contact. sable_nand3_x1 bridges its two neighbouring A lines, contacts B on two lines that have no contacted neighbour, and contacts C on a poly loop above the pull-up row.
     - ``signoff run``, check ``drc``, on every leaf.
   * - 12
     - A placer with one list of poly gates for both rows gives NOR2_X1 too many nfet fingers, and a folded NAND3 in the order A B C C B A cannot contact every line in the row gap.
     - high
     - Each row of the column plan holds its own gates, a poly line may end in the gap, the strategy rule equalises finger counts where every finger stays at least 0.42 um, and neighbouring lines are never contacted side by side.
     - The equalisation is tested in ``tests/test_strategy.py``. The column plan holds each row's gate separately (``tests/test_placer_units.py``), and ``tests/test_placer.py`` draws every logic gate at every height: each drawing carries its strategy's fingers, every input reaches exactly its fingers' gates, and Magic's full rule set finds no error in it beside a tap with the macro's stubs. The contacts of neighbouring single lines keep 0.50 um, which ``tests/test_placer_units.py`` checks at the limit. NOR2_X1's two nfets stand under two of its six pfet lines, and each walked plan gives every device exactly its fingers in each row (``tests/test_placer_units.py``). The placer cannot draw NAND3_X1 and NAND3_X2 at 6 and 7 pitches, or AOI21_X1 at 7 and 9, which that test lists as misses (pending row ``project:placer:heights``). DRC and LVS of the drawings at heights other than 8 pitches in the study's sign-off configuration come with the study.
   * - 13
     - ``TAP_CELL_NAME = sable_tap`` in the block's config.mk is overwritten by the platform's, so the block holds no sable_tap.
     - high
     - The Makefile passes ``TAP_CELL_NAME=sable_tap`` on the flow's command line.
     - ``make block`` runs the flow on ``block/`` with the tap cell on its command line, and the sign-off's ``routed`` check finds sable_tap in the routed block with every other row cell. ``tests/test_block.py`` counts the SABLE instances of the routed DEF.
   * - 14
     - In the tie, decap, tap and fill leaves no channel has a voltage across it, so their supply current is rounding noise, and the default abstol of 1 pA is far above a stacked NAND3's leakage.
     - high
     - The bench and the estimate both include the n-well to substrate junction, and the ``[spice]`` options set abstol well below the smallest leakage, with a run at ten times smaller abstol.
     - The characteriser writes leakage below 1e-16 W as 0 and fails on a state that returns more than that to the supplies (``tests/test_characterize.py``). Operating points of sable_nand3_x1 and sable_tiehi at tt with abstol of 1e-18 A and 1e-20 A moved no supply current of sable_nand3_x1 by more than 0.05% (``doc/characterization.rst``). The leakage bench and its estimate both hold the n-well junction of each cell, and the tap, ties and decap agree with their estimates within 0.2% at both corners (``tests/test_leakage.py``, ``leakage_LEAF`` rows of ``signoff run``). The ``[spice]`` options keep the default abstol, against the planned fix: the bench's operating point gave the same figures to six digits at abstol 1e-12, 1e-14 and 1e-16 A, failed to converge at 1e-18 A, and the sensitivity run at ten times smaller gmin and abstol moved no figure by more than 0.175% (Idle and switching energy, section "Sensitivity"; ``tests/test_leakage.py``).

Findings of the review of the macro plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - sable_nand3_x1's A and Y pads share a column with landings 0.11 um apart, and its C pad gives a landing 0.015 um from the VPWR rail, so the macro cannot drop a stub on every pin.
     - high
     - Every signal pin of a logic or tie leaf has a column of its own, and its pad admits a landing at least 0.14 um from both rails and from every other landing. sable_nand3_x1 moves its Y and C pads, and the tie leaves move their output pin boxes onto their li1 pads in the row gap.
     - ``tests/test_pins.py`` checks the rule (``sable.pins.pad_problems``) for every leaf at every height that it draws, writes every leaf with a stub on every pin at each of those heights, and runs Magic's full rule set on each stubbed leaf at 8 pitches. ``signoff run``, check ``drc``, passes sable_spare, which holds every leaf with a stub on every pin, and ``tests/test_macro.py`` checks the landings of the small test macro. The placer's part comes with the placer (pending row ``project:placer``).
   * - 16
     - Characterising the default macro on its flat extraction takes hours for each gate type and corner, and the sign-off's arcs check would simulate every arc of every instance.
     - high
     - Characterisation arrays that hold one instance of each gate type in each orientation with the same stubs are listed with their own Liberty, the default macro's Liberty is assembled from their tables, and a stated bench sets every gate's inputs together at DC in place of logic and arcs.
     - ``macros/sable_char.toml`` holds sable_nand3_x1 and sable_inv_x2 upright and mirrored, ``macros/sable_char_x2.toml`` and ``macros/sable_char_x4.toml`` hold sable_nand3_x2 and sable_nand3_x4, each upright and mirrored in an array of its own, and ``macros/sable_char_nor.toml`` holds sable_nor2_x1 and sable_aoi21_x1 (Characterisation, section "Macros"). Each gate is characterised on its own part of its array's netlist (rows 27 to 29). ``signoff run``, checks ``logic``, ``liberty`` and ``arcs``, judges each array. ``python3 -m sable.macro_models`` assembles the default macro's Liberty from the four arrays' tables (``tests/test_macro_models.py``) and refuses an orientation of a leaf that two arrays hold, and ``signoff run``, check ``liberty``, passes it at both corners. The DC bench ``spare_dc`` (``python3 -m sable.spare_bench``, ``tests/test_spare_bench.py``) stands in for ``logic`` and ``arcs`` of sable_spare, with spec rows that fail on one wrong output. ``.ci/run`` prints the time of the characterisation step, and the sign-off prints the time of its ``spec`` check, which runs the bench.
   * - 17
     - The tap fault replaced a tap with sable_fill1, which does not exist before the fill slices, so the patched build would crash, and a crash is no catch.
     - medium
     - The fault's patch makes the generator drop one bottom-row tap and close the row up.
     - ``tests/faults/tap_removed.patch`` and its ``[[fault]]`` entry: ``signoff run``, check ``faults``, regenerates the macro with the patch and finds ``drc`` of sable_spare failing. ``tests/test_tap_fault.py`` applies the patch to a copy, checks that it removes exactly one bottom-row tap, and finds LU.2 in the shortest failing bottom row.
   * - 18
     - The views table gave the macro one Liberty file, while the sign-off judges every listed cell at both locked corners.
     - medium
     - The macro has a Liberty file for each corner, each listed in its corner and compared by ``[[rebuilt]]``.
     - ``macros/sable_spare_tt_025C_1v80.lib`` and ``macros/sable_spare_ss_100C_1v60.lib``, and the array's own two, are listed in their corners of ``signoff/sable.toml`` and compared with the rebuilt ones by ``[[rebuilt]]``: ``signoff run``, checks ``liberty`` and ``rebuilt``.
   * - 19
     - At two tap spacings (130 columns) both taps sit at the limit of both conditions, so a 7-column leaf across either tap column made the generator refuse the row.
     - medium
     - Where moving a tap to a leaf boundary would break a condition, the generator adds a tap and places the row again. It refuses only a leaf wider than the spacing.
     - ``tests/test_macro.py``: a 130-column row whose 7-column leaf spans column 32, once lying mostly to its left and once mostly to its right, takes three taps in 131 columns; a row with boundaries at columns 32 and 96 takes its two taps there; a leaf of 64 columns is placed and one of 65 is refused with its row and column; every row of 1 to 200 leaves of 1, 3, 7, 30 and 64 columns keeps both conditions.

Findings of the review of the bench, fill and study plan
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - At gmin 1e-15 S a junction reverse-biased at 1.8 V passes 1.8 fA, about 90 times a tie leaf's n-well junction current and 2.2 times the diode's estimated reverse current, and a 1.8 V source's current is resolved only to about 3e-17 A.
     - high
     - The leakage and diode benches run at gmin 1e-19 S, take each figure as VDD times the current returned at the 0 V pins, judge the Kirchhoff imbalance, vary gmin and abstol in a sensitivity run, and reach the n-well diode model through the ``[spice]`` include list.
     - The leakage bench takes each figure at the 0 V pins, reaches the n-well diode through the ``[spice]`` include list and runs at gmin 1e-20 S, because at 1e-19 S the sensitivity run moved the tap's figure by 1.71%. The imbalance row fails at three points at tt (pending row ``sable:spec:leakage_imbalance``), because the 1.8 V sources' currents carry the rounding of the models' 50 ohm body resistors (Idle and switching energy, section "Kirchhoff imbalance"). The diode bench runs at gmin 1e-19 S and reaches its reverse figure within 0.02% of the estimate at both corners (``antdiode_*`` rows of ``signoff run``; Idle and switching energy, section "Antenna diode").
   * - 21
     - VPWR supplies the input's gate-to-supply charge on the rising output edge and takes it back on the falling edge, so a single edge of sable_inv_x2 lies 10 to 20% from C·V², and the output capacitance differs by 37% between output low and output high.
     - high
     - Only the rise and fall pair is checked against C·V², with C the load plus the mean of the output-low and output-high AC capacitance, and each edge is reported within its pair.
     - The switching bench reports each edge within its pair and judges only the pair. sable_inv_x2's falling edge returns 2.6 fJ to VPWR at 10 fF at tt, and its output reads 2.73 fF low and 1.86 fF high (Idle and switching energy, section "Switching energy").
   * - 22
     - One strategy gives different device plans at different heights, and LVS merges parallel devices but not parallel chains, so one CDL for each strategy fails LVS at some heights.
     - high
     - A hand-written CDL for every distinct device plan of the strategy rule, and a test that each study cell names the CDL of its own plan.
     - Not built yet: the study cells, their CDL and the naming test (pending row ``project:study:height``).
   * - 23
     - Folded chains drawn through uncontacted diffusion have inner nets of their own, so a recount of parallel devices calls NOR2_X1 plain at 8 pitches.
     - medium
     - The recount counts, in each pull network, the devices that share a gate net, and the inverter stages between an input and the output.
     - Not built yet: the study's recount and its test on a folded chain (pending row ``project:study:height``).
   * - 24
     - The sign-off's abutment check lays at most 500 junctions outside a release, and with the three fills the row cells make 574, so some fill junctions go unchecked on every landing.
     - medium
     - An abutment array of each fill beside every other leaf and three kit neighbours in every flip, listed as a cell with ``row = false`` and judged by drc.
     - ``macros/sable_fill_abut.toml`` lays each fill beside every other SABLE leaf, left and right, upright and mirrored, and ``signoff run`` judges it by ``drc`` on every landing; ``tests/test_fill_abut.py`` checks that it holds every such pair and fails a description that leaves one out. The kit neighbours of the planned fix are not in it, because the macro generator lays only SABLE leaves.
   * - 25
     - The characteriser takes leakage in every input state, so the characterisation array would hold 2^14 states with NAND3_X2 and NAND3_X4 and 2^30 with every spare gate.
     - high
     - The array's leakage is taken gate by gate, each gate in each of its own input states with every other input in the default tie state.
     - ``sable.characterize`` takes each array at rest in its default tie state and then each gate in each of its own states, 17 states for sable_char in place of 256, 15 for each of sable_char_x2 and sable_char_x4 in place of 64, and 21 for sable_char_nor in place of 1024 (Characterisation, section "Macros"). ``tests/test_macro_models.py`` builds the state list of an array with every spare gate upright and mirrored (``tests/cases/macro_models/all_gates.toml``) and checks its 65 states against the 76 of the gates' state counts less the rest state that 11 of them share, where every state would be 2^30. ``tests/test_characterize.py`` fails a log that lacks a listed state and a table point outside the listed states. ``signoff run``, checks ``liberty`` and ``arcs``, passes the four arrays and the assembled sable_spare at both corners, and ``.ci/run`` prints the time of the characterisation step.

Findings of the review of the characterisation partition, diode, fill and order-of-work plan
--------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The study's own sign-off configuration cannot pass a whole run: a lone study gate listed with ``row = false`` has no tap and fails LU.2 and LU.3, no unithd block can hold the study cells, and Liberty for 21 cells at both corners has no budget.
     - high
     - One study array per height, holding that height's gates between its own taps, listed with ``row = false`` with a DC bench and a reason in place of logic and arcs; the recount reads each array's extraction, and the study gets a CI budget row.
     - Not built yet: the study arrays, their configuration and the recount (pending row ``project:study:height``), and the tap slice below 8 pitches that the arrays at 6 and 7 pitches need (pending row ``project:cell:sable_tap:heights``).
   * - 27
     - A deck of one gate's part holds no other gate, so it cannot give the array's leakage, which is 1.6 to 8.2 times the part's in the listed states.
     - high
     - One whole-array deck for each array and corner runs only the listed operating points, and the Liberty's leakage comes from it; a part's deck takes its own states only to subtract leakage from its energy.
     - ``sable.characterize.run.array_leakage`` and ``run.assemble`` (Characterisation, section "Partition"). ``tests/test_macro_models.py`` runs the command on sable_char with stand-in decks and finds the whole-array deck's leakage in the array's Liberty and every part's pins and arcs beside it. ``python3 -m sable.characterize.compare --liberty`` found the leakage of the four arrays' Liberty unchanged from the whole-array runs (run of 2026-12-21), and ``signoff run``, check ``arcs``, which compares three leakage states with a simulation of the whole array, passes every array at both corners.
   * - 28
     - A gate's part costs what its leaf costs, so two corners fit the characterisation budget, but the kit's remaining corners would take the budget table to about 56 minutes.
     - medium
     - The budget table gets a column for five corners from a timed run after the partition lands, the block row its measured time and a row for the study, and the corners of the next release wait until that column fits 60 minutes.
     - The partition's times, a part against its leaf and each array before and after, are in Characterisation, section "Macros", from runs on two cores, and the CI step times are in the closing note of this change. No run of five corners was made: the characteriser takes its corners from the locked limits, which hold tt and ss, so the five-corner column waits for the corners of the next release.
   * - 29
     - A partition test held to 0.5% on every energy edge fails for a correct partition, because a coupling capacitance to an idle neighbour's output is recharged from VPWR in the whole array and from ground in the part.
     - medium
     - Delay, slew and input capacitance agree within 0.5%, and energy on the rise and fall pair within 0.5% or on each edge within 0.1 fJ.
     - ``tests/test_partition.py`` runs ``sable.characterize.compare`` on the four arrays at tt, one table point of every arc, and holds each figure to those limits. Its own cases pass a delay 0.49% apart and fail one 0.51% apart, pass a pair 0.48% apart and fail one 0.52% apart, pass a pair 0.72% apart whose edges lie within 0.09 fJ and fail one whose rise edge lies 0.11 fJ apart, and take the slowest side state and the largest charge given in both orders. A part that leaves out a device or a capacitance on its nets, a net shared by two gates and a garbled netlist each fail with their own case.
   * - 30
     - The DIODE pin gets no capacitance, because pin capacitance is measured only at arc points and the arrays hold no cell without an arc, while the sign-off's liberty check requires one on every input.
     - low
     - The characteriser measures the pin capacitance of a cell with no arc from a charge run, and sable_antdiode stands in a characterisation array so that its macro pin is measured with its stub.
     - The characteriser takes the capacitance of an input that no arc reads from a charge run, in the leaf's deck and in the whole array's leakage deck of ``macros/sable_char_diode.toml``, which holds four sable_antdiode upright and mirrored, and the default macro's Liberty takes each DIODE pin's from there (``signoff run``, check ``liberty`` of sable_antdiode, sable_char_diode and sable_spare).

Cases of the second review
--------------------------

Each case below was read against the plan, and case 6.2 was also simulated. The rule that each part must follow is written here. Where a part that a case concerns is not built yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 38

   * - #
     - Case
     - Held for the plan
     - Rule for the part
   * - 6.1
     - Spare-gate inputs are tied inside the macro and have no pins, so a metal-only fix cannot drive a spare gate.
     - Yes, by reading the plan: only outputs and some tie outputs get met2 pins, and the LEF blocks li1, met1 and met2 elsewhere.
     - Every spare-gate input gets its own met2 pin that the router can reach. Each input is tied by default through a removable met2 link outside the macro, from a tie output pin, so that one input can be freed without touching the others. The macro's Verilog and Liberty model each gate's real function. The pins are built: ``tests/test_macro.py`` checks that every signal pin of every leaf in the small test macro has a met2 stub on a met2 track and a LEF pin on met2 alone, and ``signoff run``, checks ``lvs`` and ``lef``, matches all 160 signal pins of sable_spare to its CDL and LEF (``signoff run``, 2026-12-21). ``sable build`` writes the default instance ``build/macro/NAME_inst.v``, committed as ``macros/sable_spare_inst.v``, with each spare input joined to a tie pin of the macro in its gate's state of least leakage (``tests/test_instance.py``), and the demonstration block routes every tie link (``tests/test_block.py``). The macro's Verilog and Liberty give each gate's real function and each tie's constant (``signoff run``, check ``liberty``).
   * - 6.2
     - The decap's tie pair can power up with both control devices off, leaving the capacitors' gates at their own rails, and no bench ramps the supply.
     - Yes, for the decap's two-device tie pair (a pfet driving HI gated by LO, an nfet driving LO gated by HI). In the schematic-level runs of the study "Tie and decap power-up" (``bash benches/powerup/run.sh``, 2026-12-20), that pair stays stuck about 10 us after VPWR reaches 90% at tt and 6 us at ss, with 0.44 fF between the rails against 12.8 fF when biased. The planned sable_tiehi and sable_tielo, each with its own internal node, settle within 130 ns at both corners.
     - The decap's gates are driven by one whole tie-high and one whole tie-low circuit, each with its own internal node, never by a cross-coupled pair. The study recommends a diode-connected control device in each (tie-high: the nfet that holds the pfet's gate low has its gate on its own drain; tie-low likewise with the pfet). A power-up bench starts every node at 0 V, ramps VPWR in 100 ns and in 10 us, and requires HI above 90% and LO below 10% of VDD no later than 1 us after VPWR reaches 90%, and the decap capacitance within 10% of its biased value 1 us after that, at both corners. sable_tiehi, sable_tielo and sable_decap_x4 are built with these circuits (Leaves, sections sable_tiehi, sable_tielo and sable_decap_x4), and their schematics are held to the drawing by lvs and by ``tests/test_tie_decap.py``. The power-up bench (``benches/powerup/powerup.sp``, ``python3 -m sable.powerup``) does this on the extracted cells, with each tie loaded by the 19 spare inputs of one tie pin of the default instance: HI and LO settle within 10 ns and the decap's capacitance within 0.6% of its settled value at both ramps and corners, while the diode-connected inner nodes stay up to 20.6% of VDD from the settled operating point (pending row ``sable:spec:powerup_settled_inner``). ``tests/test_powerup.py`` runs the cross-coupled pair of the study as a decap, whose capacitance the bench finds 95% low at both ramps.
   * - 6.3
     - The leakage estimate sums the rail-end device currents of the same operating point, which by Kirchhoff's current law is the measured supply current, so it can never disagree.
     - Yes, by reasoning about the planned estimate.
     - The estimate is built from separate single-device current sweeps at the widths of the hand-written CDL, with the stack nodes solved outside the leaf's simulation, plus junction currents from drawn area and perimeter. ``sable.leakage.estimate`` does so, the bench's post step prints it, and ``tests/test_leakage.py`` tests its solver on stacks whose nodes are known by hand (Idle and switching energy, section "Estimate").

Misses of random fault draws
----------------------------

A random draw of layout faults changes one merged shape of a built cell's GDS, or moves a label, and runs ``signoff run --only drc,lvs,lef,abutment,logic,spec`` on the result. A draw is a score, not a gate. Each fault that passes is read, and a real miss gets a row here, its own check and a pending row.

The draw of 30 faults on sable_tap and sable_inv_x2 with seed 2026 was made before this section was written; its record is not kept in the project. As reported with it, 23 faults were caught and 7 passed. Six of the seven were judged harmless on reading: a second cut removed from a two-cut contact column (three times), a supply label moved along its own rail, psdm grown 20 nm past the outline, and the tap diffusion shifted 5 nm. The seventh is a real miss.

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 38

   * - #
     - Miss
     - Why the sign-off passes it
     - What stands in
   * - R1
     - In sable_inv_x2 the pfet drain licon (x 0.605 to 0.775 um, y 1.795 to 1.965 um) widened by 0.04 um toward its gate: a cut 0.21 um wide, 0.015 um from the gate. The kit asks exactly 0.17 um (licon.1) and at least 0.055 um from a diffusion licon to a gate (licon.11).
     - Magic reads a licon as the contact type only where li1 covers it, so it sees a 0.17 um cut; the kit's KLayout deck has neither licon.11 nor a largest licon size.
     - The geometry core refuses, in both writers and for every cell, a licon or mcon cut that is not exactly 0.17 x 0.17 um, cuts that touch, and a licon on diffusion or tap closer than 0.055 um to a gate (poly over diffusion), naming the cell and the cut (``sable.geometry.check_cuts``). ``tests/test_cuts.py`` fails this case, passes a cut 0.055 um from a gate and fails one at 0.050 um, fails a 0.175 um cut and mcon cuts of 0.165 and 0.175 um, and checks every cut of every landed leaf at every height that draws. ``tests/test_xor.py`` fails the same fault in the GDS against sable_inv_x2's ``.mag``, since Magic writes the contact back as a 0.17 um cut. Pending row ``project:drc:licon_cut``, whose reason starts with 'tool:'.
