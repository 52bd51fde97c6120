Macro
=====

A SABLE macro is an array of leaves in mirrored rows with a met2 pin on every input and output of every spare gate and on every tie output. It ties nothing inside. You describe the rows in a small TOML file, and ``sable build`` inserts the tap slices, mirrors every second row, drops a pin stub on every signal pin, runs met4 supply straps over the array and writes the GDS, ``.mag``, LEF and CDL. The default macro is ``macros/sable_spare.toml``, and ``make`` generates it into ``build/macro``::

    python3 -m sable.cli build --out build sable_spare

A name that is not a leaf is taken from ``macros/NAME.toml``, and a path ending in ``.toml`` names any description. The generator writes ``build/macro/NAME.{gds,mag,lef,cdl}`` and, beside them, the ``.mag`` of every leaf and of the pin via cell, so that Magic finds the whole hierarchy in one folder.

Array description
-----------------

A description names sequences of leaves and lists the rows, bottom row first, by sequence name. Tap slices are never listed, because the generator inserts them. Rows may differ in length: the generator pads each row that ends short of the longest at its right end with fills, widest first (sable_fill4, sable_fill2, sable_fill1), places its taps again over the padded row, and pads again where a tap that the padding needed made the row longer, until every row ends at the same column. ``tests/test_macro.py`` builds rows of unequal length and runs Magic's full rule set on the result.

.. code-block:: toml

   rows = ["decap", "gates", "decap"]

   [sequence]
   decap = ["sable_decap_x4", "sable_decap_x4", "sable_decap_x4"]
   gates = ["sable_nand3_x1", "sable_inv_x2", "sable_tiehi", "sable_inv_x2"]

.. list-table:: Keys of an array description
   :header-rows: 1

   * - Key
     - Meaning
   * - ``name``
     - Cell name of the macro. The default is the file's name.
   * - ``height_pitches``
     - Slice height in met1 pitches. The default is the rule file's.
   * - ``sequence``
     - Table of named leaf sequences.
   * - ``rows``
     - Sequence names, bottom row first.

Every row must come out equally long once its taps are in, and the generator refuses, in one line naming the file and the row, a description whose rows do not. It also refuses an unknown key, an unknown leaf, a listed tap, a row that names no sequence, and an array too narrow for one VPWR and one VGND strap (3.82 um). The generator refuses sable_tielo right of sable_nand3_x1 or sable_nand3_x2 as well, naming the row and the column, because Magic streams that junction out with P+ that the GDS does not hold (Leaves, section "The placer").

The ``.mag`` view of an arbitrary array can still differ from its GDS. At a decap-to-tap junction over the pfet rows of sable_nand3_x4, which Magic's bridge rule joins across the shared VPWR rail, Magic streams out a 10 nm P+ tab, and an N+ tab in the next row, that the GDS does not hold. Where sable_nand3_x2 meets a decap in a mirrored row under a tap and a tie-high of the row above, Magic streams out P+ across the shared VGND rail that the GDS does not hold either. ``tests/test_macro.py`` lists both arrays (``tests/cases/macro/view_tab.toml`` and ``tests/cases/macro/view_tab_x2.toml``) as misses, while the default macro and the four characterisation arrays stream out equal to their GDS (``make xor``, 2026-12-21).

Taps
----

Each row gets sable_tap slices at the spacing of Tap spacing, section "Spacing between two taps": no two taps more than 65 columns apart, and the first and the last within 32 columns of the row's ends. A tap goes between two leaves, never inside one. The generator starts from an even spread of taps, moves each to the nearest leaf boundary on whichever side keeps both conditions, and takes the choice that moves the taps least. Where no choice keeps them, it adds a tap and places the row again. It refuses only a leaf so wide that the taps on either side of it would stand more than 65 columns apart, naming the row and the column where the leaf starts.

A row of 130 columns shows why a tap is added rather than refused. Its two taps must sit exactly in columns 32 and 97, so a 7-column leaf across column 32 leaves no boundary there, and the row takes a third tap and 131 columns (review of the macro plan, row 19).

Even rows are placed as drawn and odd rows are mirrored about their bottom edge, so that neighbouring rows share their rails and wells. Rail 0 at the bottom is VGND, and the rails then alternate VPWR and VGND.

Pins
----

Every signal pin of a leaf has a 0.17 um li1 pin box on a column centre of its own. Over it the macro drops an mcon, a met1 landing of 0.32 x 0.26 um, a via and a met2 stub of 0.26 x 0.32 um, the shapes of the flow's M1M2_PR via. The via sits in a one-shape cell (``sable_pin_via``), because a plane of a Magic cell holds one contact type at a point. Each landing keeps 0.14 um (m1.2) from both rails and from every other landing, and ``sable.pins.pad_problems`` checks that rule for a leaf. Every column centre lies on a met2 track (offset 0.23 um, pitch 0.46 um) in the macro's own coordinates, mirrored rows included, so that the macro keeps its pins on tracks when you place it at a multiple of 0.46 um.

A pin is named ``rRR_cCCC_PIN``: the row (two digits, bottom row 00), the column where the leaf starts (three digits, leftmost column 000, taps counted), and the leaf's pin name. ``r03_c013_A`` is input A of the leaf that starts in column 13 of the fourth row.

.. list-table:: Pins of each leaf
   :header-rows: 1

   * - Leaf
     - Pins
   * - sable_nand3_x1, sable_nand3_x2, sable_nand3_x4
     - A, B, C (inputs), Y (output)
   * - sable_inv_x2
     - A (input), Y (output)
   * - sable_tiehi
     - HI (output)
   * - sable_tielo
     - LO (output)
   * - sable_decap_x4, sable_tap
     - none

Each input pin carries the ANTENNAGATEAREA and each output pin the ANTENNADIFFAREA of its leaf's pin.

Supplies
--------

met4 straps 1.6 um wide carry VPWR and VGND over the whole height of the macro, in pairs spread evenly across it, one pair for each 40 um of width or part of it. At every rail of its own net, each strap has a via stack down to the met1 rail: one metal band on met2 and on met3, 0.34 um tall, with via and via3 cuts side by side with the via2 cuts. VPWR and VGND are therefore each one net inside the macro, and the n-well and the substrate are tied only by the taps.

The sky130hd platform's grid reaches the macro where one of its met5 stripes, 1.6 um wide at a 27.2 um pitch, crosses the straps. The default macro is 11 rows tall, so every placement is crossed by a stripe. A macro with fewer rows needs a placement that a stripe crosses, or a macro grid of the block's own.

Abstract and netlist
--------------------

The LEF is ``CLASS BLOCK``. Its outline keeps the array one column (0.46 um) in from the left and right and one met1 pitch (0.34 um) in from the bottom and top, so that every rail, well and implant lies inside it. Every signal pin is its met2 stub, and VPWR and VGND are the met4 straps. li1 and met1 are obstructed over the whole outline, and met2 and met3 only over the via stacks, so a router reaches every pin from above and may route met2 and met3 over the rest of the macro.

The CDL (``build/macro/NAME.cdl``) is a netlist of leaf instances written from the array description, never from the layout. Its ports are the signal pins in row order and then VGND and VPWR. Each leaf's VPB is joined to VPWR and its VNB to VGND, as the taps join them in the layout, and the leaves' subcircuits are the hand-written ``cells/NAME.cdl``.

Default instance
----------------

The macro ties nothing inside, so each spare input must be held by the block. Beside the views of a macro that holds tie cells, ``sable build`` writes ``build/macro/NAME_inst.v`` (committed for the default macro as ``macros/sable_spare_inst.v``), a module that holds the macro (instance ``u_NAME``, marked ``keep``) with every spare input joined to one of the macro's own tie pins, and every spare gate output as a port of the module. You can instantiate the module as it is, or copy the instance into your own netlist. Each tie is then a routed wire of your block, and a metal-only fix can cut one input's branch and route a logic net to the pin without touching any other input.

Each input is held in its gate's input state of least leakage, read from the leakage states of the leaf in the typical Liberty (``lib/sable_tt_025C_1v80.lib``), and joined to the nearest tie pin of that level, by the distance between the pin stubs. An equal leakage goes to the lower state in binary order. In the library of 2026-12-21, sable_nand3_x1 leaks least with A, B and C low (1.78e-05 nW) and sable_inv_x2 with A low (1.16e-04 nW against 5.32e-03 nW with A high), and sable_nand3_x2, sable_nand3_x4, sable_nor2_x1 (1.16e-04 nW) and sable_aoi21_x1 (7.39e-05 nW) also leak least with all their inputs low. Every input of the default macro is therefore joined to a sable_tielo pin, 19 inputs to each of the five. The sable_tiehi pins are left open for a fix.

To drive some inputs from your logic from the start, write a module of your own in which those inputs are ports::

    python3 -m sable.cli instance sable_spare --module my_spare --driven r01_c000_A --out build/src

``tests/test_instance.py`` reads the leakage states of sable_nand3_x1 from the typical Liberty and checks that every NAND3 input of the default macro is tied to the least of them, with the states given in both orders.

Models
------

The macro's Verilog model and its Liberty at each corner (``macros/NAME.v`` and ``macros/NAME_CORNER.lib``) give every spare gate's real function on its own pins, and every tie output as a constant. The timing comes from the four characterisation arrays ``macros/sable_char.toml``, ``macros/sable_char_x2.toml``, ``macros/sable_char_x4.toml`` and ``macros/sable_char_nor.toml``, which between them hold each spare gate upright and mirrored with the same pin stubs, and the default macro's Liberty is assembled from the arrays' tables, instance by instance (Characterisation, section "Macros").

DC bench
--------

The default macro's flat extraction is too large for a transient of every arc, so the sign-off judges its function by a stated bench in place of its ``logic`` and ``arcs`` items. ``python3 -m sable.spare_bench macros/sable_spare.toml``, run by the sign-off as the bench ``spare_dc`` on the netlist that ``signoff extract`` writes, sets every spare input of the macro at once and checks every output at DC, with one operating point for each input vector. Every gate runs through all its input states, and each gate of a leaf starts one state on from the gate of that leaf before it, so two gates of a leaf never see the same state and a short between them shows. An output is right when it lies within 10% of vdd of its expected rail, the expected level being the leaf's function of its inputs, or the tie's constant.

.. list-table:: Rows of the DC bench
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``spare_dc_wrong``
     - outputs off their rail by more than 10% of vdd, over every vector
     - at most 0
   * - ``spare_dc_level``
     - worst output level, as a share of vdd toward the expected rail
     - at least 0.9
   * - ``spare_dc_checked``
     - outputs judged: 50 gate and tie outputs at each of 8 vectors
     - exactly 400

``tests/test_spare_bench.py`` runs the bench on the schematic of the small test macro (``tests/cases/macro/small.toml``), which passes, and on a copy in which one inverter's input is tied to VPWR, which gives four wrong outputs. It also checks the 10% limit from both sides for each rail, and that a missing or garbled output line fails the bench.

Default macro
-------------

``macros/sable_spare.toml`` holds every leaf that exists, so it is also the tiled array of the specification, section 2.3, and it grows as leaves are added. Each gate row holds sable_nand3_x1, sable_inv_x2, sable_tiehi, sable_nor2_x1, sable_nand3_x2, sable_inv_x2, sable_tielo, sable_nand3_x4, sable_nand3_x1, sable_aoi21_x1 and sable_antdiode, and each decap row ten sable_decap_x4 and a sable_antdiode. NOR2_X1 and AOI21_X1 took the place of a NAND3_X1 and of a NAND3_X1 and an inverter, so the rows kept their length. The antenna diode at the end of every row added two columns to each. The figures below are from the macro that ``python3 -m sable.cli build`` wrote in the run of ``make views`` on 2026-12-21, whose abstract and default instance are committed as ``macros/sable_spare.lef`` and ``macros/sable_spare_inst.v``.

.. list-table:: The default macro
   :header-rows: 1

   * - Figure
     - Value
   * - Rows
     - 11, bottom row decap, then gate and decap rows in turn
   * - Row length
     - 74 columns with 2 taps in each row (34.04 um)
   * - Outline
     - 34.96 x 30.60 um (1069.8 um²)
   * - Leaves
     - 10 sable_nand3_x1, 5 sable_nand3_x2, 5 sable_nand3_x4, 5 sable_nor2_x1, 5 sable_aoi21_x1, 10 sable_inv_x2, 5 sable_tiehi, 5 sable_tielo, 60 sable_decap_x4, 11 sable_antdiode, 22 sable_tap
   * - Pins
     - 156 signal pins (95 spare inputs, 40 gate outputs, 10 tie outputs and 11 antenna diodes), and VPWR and VGND
   * - Straps
     - one VPWR and one VGND strap

The kit's sky130_fd_sc_hd__macro_sparecell is a row cell of 13.34 x 2.72 um (36.28 um²). Its netlist holds two nand2_2, two nor2_2, two inv_2 and a conb_1, with every input tied inside and LO as its only pin. The default SABLE macro is about 29 times its area. It gives 40 spare gates whose every input and output is a pin, 10 tie cells whose outputs are pins, 11 antenna diodes whose cathodes are pins, and 60 decaps.

Fill abutment array
-------------------

The sign-off's ``abutment`` check lays at most 500 junctions outside a release, so it cannot show every junction of a fill with every other leaf. ``macros/sable_fill_abut.toml`` lays them all: each fill runs between every other leaf, the antenna diode and the other fills included, and again with the leaves in the other order, so that each fill stands left and right of every leaf twice in its row, and each such row is laid upright and mirrored. ``signoff/sable.toml`` lists the array as a cell with ``row = false``, so the sign-off's ``drc`` judges it on every landing, with ``lvs``, ``lef`` and the default macro's DC bench. ``tests/test_fill_abut.py`` checks with ``sable.macro.missing_fill_pairs`` that the planned rows, taps inserted, hold every pair of a fill and another leaf in both orientations, and that a description which leaves the diode out of the fill4 rows fails. Where the generator's taps took both places of a pair, the sequence ends in that pair once more. The array is 122.82 x 17.00 um, six rows of 265 columns with 306 signal pins (``make views`` on 2026-12-21).

Antenna diodes
--------------

Diffusion is a base layer, so a metal-only fix cannot add a diode. A fix that routes a long new net to a spare input may break the antenna rules, and the macro therefore ends every row in a sable_antdiode whose DIODE pin, ``rRR_cCCC_DIODE``, is a met2 stub like every other pin. The default instance leaves each of these pins open.

To protect a net of a fix, route it to the DIODE pin of the row nearest the gate input that the net drives, as a branch of the net, in the same metal edit that makes the fix. The diode's cathode then holds the net within a forward diode drop of ground while the upper metal is etched, and it blocks at every level that the logic drives (its reverse current is 1.45 fA at tt and 5.0 pA at ss at 1.8 V; Idle and switching energy, section "Antenna diode"). Each DIODE pin adds 0.77 fF to the net with its stub at tt, which the macro's Liberty gives as the pin's capacitance, measured with the stub in the characterisation array ``macros/sable_char_diode.toml``.

Planted fault
-------------

The fault of the specification, section 2.4, is ``tests/faults/tap_removed.patch``. It makes the generator drop the first tap of the bottom row and close the row up, and the sign-off's ``faults`` check regenerates the macro with it and requires ``drc`` of sable_spare to fail. Only the bottom row can show this fault. A tap removed from an inner row is covered by the taps of the rows that share its wells (Tap spacing, section "Spacing between two taps").

In a short bottom row the latch-up reach of the taps in the rows above passes around the end of the shared n-well. ``tests/test_tap_fault.py`` generates macros of three rows of decaps with the patch applied and runs Magic's full rule set on them. With four decaps and one tap in a row (29 columns, 13.34 um, and 28 columns once the fault closes the bottom row up), LU.2 fails. With three decaps (22 columns) the macro stays clean, and the four-decap macro without the patch is clean. The default macro's bottom row of 74 columns is more than twice that shortest failing row.
