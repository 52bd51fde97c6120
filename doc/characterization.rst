Characterisation
================

The Liberty files ``lib/sable_tt_025C_1v80.lib`` and ``lib/sable_ss_100C_1v60.lib`` come from the project's own ngspice runs on the netlists that ``signoff extract`` writes into ``build/extracted``. The characteriser is the package ``sable.characterize``. You run it with::

    make characterize        # python3 -m sable.characterize --out build/lib

``make views`` copies the new Liberty files into ``lib/`` and writes the Verilog models again from the typical one. The sign-off's ``rebuilt`` check compares the committed files with the ones that CI builds, and its ``liberty`` and ``arcs`` checks read them and simulate them again.

Runs
----

Each cell is simulated at each corner in one ngspice start. The characteriser copies the corner's section of the kit's ``libs.tech/combined/sky130.lib.spice`` into the run folder (``build/characterize/CORNER/CELL``), and takes gmin and every other simulator option from the ``[spice]`` table of ``signoff/sable.toml``, so its runs and the sign-off's agree. The corners, with their process, supply and temperature, are read from the locked ``signoff/sable.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VPWR and VPB
     - Temperature
   * - tt_025C_1v80
     - tt
     - 1.8 V
     - 25 C
   * - ss_100C_1v60
     - ss
     - 1.6 V
     - 100 C

The deck's control block first takes an operating point in each leakage state, which for a leaf is every input state, then steps through every table point of every arc. For each point it alters the input ramp, the side inputs and the load capacitor, runs a transient, writes the waveforms with ``wrdata`` and drops the transient's vectors, so that ngspice does not keep every plot in memory to the end. The characteriser reads every waveform back and measures it in Python. A missing or garbled waveform file, an ngspice error, a deck that stops before its last line, an edge that never crosses a threshold and an output that has not settled within 1% of its rail by the end of the window each stop the run with an error.

The decks run in as many worker processes as the cores that the process may use (``os.sched_getaffinity``), each in its own run folder, and every ngspice run uses one thread. ``--jobs N`` sets another count. The decks with the most table points start first, so that a long deck does not start last and leave a core idle. Each deck prints a line as it ends, with its name, corner and time and the count of decks still running and waiting, for example::

    characterize sable_char_nor__r00_c008 (and r01_c008) at tt_025C_1v80: 57.3 s, 1 of 40 done, 2 running, 37 waiting

The characteriser reads every LEF area before the first deck starts, so a missing abstract stops the run at once.

A table point's window holds the input ramp, ten time constants of the load through a generous pull resistance, and a further time for the delay of inner stages. Both the resistance and that time come from the cell's entry in ``sable/characterize/cells.py``, whose field ``inner_ns`` gives the time and is 0.2 ns unless the entry sets another. sable_nand3_x4 sets 1.0 ns, because its inner stages outlast the default window at ss with the smallest load.

Each transient's time step is the smaller of a twentieth of the input ramp and a tenth of the load's time constant, but never less than a thousandth of the point's window, so the step can grow once the edge has passed. Before that floor was set, on 2026-12-21, sable_nand3_x1 was characterised at tt twice on the same extracted netlist, once as before and once with the floor added to the step by a patch kept outside the project. The run with the floor took 32 s instead of 119 s, and no delay of its tables moved by more than 0.19% (1.3 ps), no slew by more than 0.02% and no energy by more than 0.06 fJ. The Liberty files were then rebuilt with the floor, and the point at an input slew of 0.1 ns and a load of 10 fF, where the step is not at the floor, kept every figure.

Definitions
-----------

The Liberty header states the thresholds and the driver. Delays are measured between the 50% points of the input and the output. Slews are the time between 20% and 80% of the swing, and ``slew_derate_from_library`` is 1. The driver is a straight ramp from rail to rail, so an input slew of ``s`` in the tables is a ramp of ``s / 0.6`` from 0% to 100%. The library gives no ``normalized_driver_waveform``, and both the sign-off and OpenSTA take such a library's driver as a straight ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - ``cell_rise``, ``cell_fall``
     - 50% of the input to 50% of the output. An arc has no ``when`` condition, so each table point keeps the side state with the largest delay.
   * - ``rise_transition``, ``fall_transition``
     - 20% to 80% of the output, in the side state that gave the delay.
   * - ``rise_power``, ``fall_power``
     - Energy drawn from VPWR and VPB over the whole window, less the leakage of the states before and after the output's 50% point, and less the load's C·V² on a rising output. Units are pJ.
   * - ``rise_capacitance``, ``fall_capacitance``
     - Charge that the input source gives during its own ramp, divided by the swing, at an input slew of 0.1 ns and a load of 10 fF, the larger over side states. ``capacitance`` is the mean of the two.
   * - ``leakage_power``
     - Power drawn from VPWR and VPB at the operating point of each leakage state, with a ``when`` condition over every input. ``cell_leakage_power`` is the mean over those states.
   * - ``max_capacitance``
     - The least load at which any arc, at any input slew of the tables, drives an output slew of 1.5 ns, found by linear interpolation between loads.

Leakage below 1e-16 W (1e-7 nW) is written as 0. In sable_tap, sable_tiehi, sable_tielo and sable_decap_x4 no channel and no junction of the extracted netlist has a voltage across it, so their supply current is floating-point rounding of about 1e-17 A, of either sign. A state that returns more than 1e-16 W to the supplies stops the run. Each ``leakage_power`` is an operating point at the sign-off's gmin of 1e-15 S, so it holds the gmin current across the junctions as well as the leakage. At ss that share is negligible, but at tt it is as large as the leakage of the lowest states, so the typical Liberty reads up to twice the leakage bench there: sable_nand3_x1 with every input low reads 1.8e-14 W in the Liberty against 1.10e-14 W in the bench (Idle and switching energy, section "Figures"). That bench figure, the least of any logic state, is about 110 times that resolution. The extracted netlists hold no n-well to substrate junction, so the Liberty leakage leaves it out. The leakage bench, which adds the n-well junction, gives the leakage for a standby estimate.

Tables
------

Every table is indexed by seven input slews and seven loads. The slews reach 1.5 ns, the platform's largest transition, and the loads reach well past each output's ``max_capacitance``, so a routed block that keeps within those limits never reads a table outside its indices.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - Input slew (ns), every cell
     - 0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5
   * - Load (pF), sable_nand3_x1
     - 0.0005, 0.002, 0.005, 0.01, 0.025, 0.06, 0.15
   * - Load (pF), sable_inv_x2 and sable_nand3_x2
     - 0.0005, 0.002, 0.005, 0.01, 0.03, 0.1, 0.33
   * - Load (pF), sable_nand3_x4
     - 0.0005, 0.002, 0.005, 0.01, 0.05, 0.2, 0.66

.. list-table:: ``max_capacitance`` from the run of ``make views`` on 2026-12-21
   :header-rows: 1

   * - Output
     - tt_025C_1v80
     - ss_100C_1v60
   * - sable_inv_x2 Y
     - 0.238 pF
     - 0.173 pF
   * - sable_nand3_x1 Y
     - 0.117 pF
     - 0.075 pF
   * - sable_nand3_x2 Y
     - 0.231 pF
     - 0.148 pF
   * - sable_nand3_x4 Y
     - 0.492 pF
     - 0.355 pF

The cells without inputs have no arcs. sable_tiehi and sable_tielo give their output function, and sable_tap and sable_decap_x4 only their supply pins, area and leakage.

Verilog models
--------------

``python3 -m sable.characterize.verilog`` writes each cell's model in ``cells/NAME.v``. A cell with arcs has a ``specify`` block whose rise and fall delays are the typical Liberty's ``cell_rise`` and ``cell_fall`` at an input slew of 0.1 ns and a load of 10 fF, which are points of every table. The models read the committed ``lib/sable_tt_025C_1v80.lib``, so a model changes only when you commit a new Liberty file.

Macros
------

The pin stubs of a macro add wire and capacitance to every arc, so a macro's timing is characterised with its stubs and never taken from the leaves' Liberty. The default macro's flat extraction is too large for a transient of every arc, so the characteriser runs five characterisation arrays instead, four of spare gates and one of antenna diodes. Each array holds its gates in an upright bottom row and again in a mirrored second row, with the taps and pin stubs of the default macro. An array has no tie, because a tie has no input and no arc, and a tie's output is its constant function in every macro's Liberty.

.. list-table:: Characterisation arrays, with the outlines of their LEF
   :header-rows: 1

   * - Array
     - Gates in each row
     - Outline
     - Signal pins
   * - ``macros/sable_char.toml``
     - sable_nand3_x1 and sable_inv_x2
     - 5.98 x 6.12 um
     - 12
   * - ``macros/sable_char_x2.toml``
     - sable_nand3_x2
     - 7.36 x 6.12 um
     - 8
   * - ``macros/sable_char_x4.toml``
     - sable_nand3_x4
     - 7.82 x 6.12 um
     - 8
   * - ``macros/sable_char_nor.toml``
     - sable_nor2_x1 and sable_aoi21_x1
     - 9.20 x 6.12 um
     - 14
   * - ``macros/sable_char_diode.toml``
     - four sable_antdiode
     - 5.06 x 6.12 um
     - 8

Each array holds one or two gate types because, before the partition below, every table point simulated the whole flat array, and each gate slowed every point of every other gate. In the characterisation step of ``make all`` on 2026-12-21, stopped after 837 of its 1960 table points at tt, one array of all four spare gates upright and mirrored took 0.6 to 1.2 s a table point, which comes to about 28 minutes a corner. NAND3_X2 and NAND3_X4 therefore each have an array of their own, and NOR2_X1 and AOI21_X1 share a fourth. ``make characterize`` runs the four arrays with the leaves, and the arrays' part of its command is::

    python3 -m sable.characterize --out build/lib --extracted build/extracted --lef build/lef \
        --macro-dir build/macro --macro sable_char --macro sable_char_x2 --macro sable_char_x4 \
        --macro sable_char_nor --macro sable_char_diode

The antenna diode has no arc, so its array has no part. The whole array's leakage deck also runs a charge run of each DIODE pin, an ideal ramp of the nominal slew from 0 to VDD and back with the charge that its source gives on each edge over VDD, as the charge run of the sable_antdiode leaf does, and the assembly takes the pin's capacitance from it (0.772 fF with the stub at tt against 0.629 fF for the leaf alone, ``make views`` on 2026-12-21).

Each output of an array takes its leaf's function with the macro's pin names, and its leaf's loads, pull resistance and time for inner stages. The array rests in its default tie state, in which each input is at the level of its gate's state of least leakage in the committed typical Liberty of the leaves, as in the default instance (Macro, section "Default instance"). Every input of the four arrays is low at rest. The result is ``build/macro/NAME_CORNER.lib`` for each array, committed as ``macros/NAME_CORNER.lib``, and the sign-off's ``logic``, ``liberty`` and ``arcs`` checks judge each array like a leaf. The sign-off's ``arcs`` check simulates the whole array, never a part.

Partition
~~~~~~~~~

A table point of one gate needs only the devices that its arcs reach, so each gate is simulated on its own part of the array's netlist that ``signoff extract`` writes. The part is cut from that netlist by ``sable.characterize.partition`` and is never extracted again. It holds every device with a terminal on one of the gate's nets, which are its pins with their stubs, its output and its inner nodes, and it grows through those devices until it reaches only VPWR and VGND. It holds every capacitance on those nets. The far end of a coupling capacitance to a net of another gate goes to ground, because that net is held at DC by its idle gate or by an ideal source. The part is written as a subcircuit ``ARRAY__rRR_cCCC`` (for example ``sable_char__r00_c000``) in ``build/characterize/parts/ARRAY``, and its deck is that of a cell with the gate's inputs and output, the array's supplies, and the leaf's loads. The cut fails, naming the nets and devices, where a part reaches a pin or inner net of another gate, where a device or capacitance on one of its nets is left out, and where the netlist holds a line that it cannot read.

A part holds no other gate, so it cannot give the array's leakage, which every gate's idle devices add to. One whole-array deck for each array and corner therefore runs only the operating points of the listed leakage states below, and the Liberty's leakage comes from it. A part's deck takes the states of its own inputs only to subtract leakage from its energy tables.

A mirrored gate and its upright twin are the same circuit once their stubs' couplings to other gates go to ground. Before a part's deck is written, the part is written again as text that names no net of the array: the pins take their leaf names, and each inner net is named by the devices and capacitances around it until every inner net differs from every other. A gate whose text equals an earlier gate's takes that gate's tables under its own pin names, and its deck is not run. In each of the four arrays every mirrored gate is the same circuit as its upright twin (``tests/test_partition.py``), so each array runs one part deck for each gate type. A part whose inner nets cannot all be told apart by their neighbours gets no text and a deck of its own.

``python3 -m sable.characterize.compare ARRAY`` simulates every gate's part and the whole array at one table point of every arc at tt (an input slew of 0.1 ns and a load of 10 fF, each arc in its slowest side state) and prints both. Delay, slew and input capacitance must agree within 0.5%. Energy must agree on the rise and fall pair within 0.5%, or on each edge within 0.1 fJ, because a coupling capacitance to an idle neighbour's output is recharged from VPWR in the whole array and from ground in the part. ``tests/test_partition.py`` runs it on the four arrays. In the run of ``python3 -m sable.characterize.compare sable_char sable_char_x2 sable_char_x4 sable_char_nor`` on 2026-12-21, every delay, slew and input capacitance of the four arrays agreed within 0.001%, every energy pair within 0.014% and every energy edge within 0.067 fJ. The four comparisons took 21 s on eight cores.

Leakage is taken gate by gate. The array is taken at rest first, and then each gate in each state of its own inputs while every other input stays at rest. The rest state is listed once, so a gate of k inputs adds 2^k - 1 states, and the count grows with the sum of the gates' state counts, not with their product. Every ``leakage_power`` group still gives a ``when`` condition over all inputs of the array, and ``cell_leakage_power`` is the mean of the listed states. That mean weighs each gate's own states, not every state of the array, so it is not the leakage of an array with random inputs.

.. list-table::
   :header-rows: 1

   * - Array
     - Gates
     - Inputs
     - Listed states
     - Every state
   * - sable_char, sable_nand3_x1 and sable_inv_x2 upright and mirrored
     - 4
     - 8
     - 17
     - 256
   * - sable_char_x2 or sable_char_x4, one NAND3 upright and mirrored
     - 2
     - 6
     - 15
     - 64
   * - sable_char_nor, sable_nor2_x1 and sable_aoi21_x1 upright and mirrored
     - 4
     - 10
     - 21
     - 1024
   * - Every spare gate upright and mirrored (INV_X2, NAND3_X1, NAND3_X2, NAND3_X4, NOR2_X1, AOI21_X1)
     - 12
     - 30
     - 65
     - 2^30

The four arrays are characterised together with the leaves. Each run below took ``python3 -m sable.characterize`` on every leaf and the four arrays at both corners, held to two cores by ``taskset -c 0,1`` or ``taskset -c 6,7``, on the extracted netlists of commit 1d0a011. The whole-array runs are those of the characteriser at 1d0a011, two workers in threads, and the partitioned runs those of this change. The machine is a virtual one whose speed moved by up to half between runs of the same deck on 2026-12-21, so two runs of one deck may differ by that much.

.. list-table:: Array characterisation on two cores, 2026-12-21
   :header-rows: 1

   * - Array
     - Whole array, tt_025C_1v80
     - Whole array, ss_100C_1v60
     - Partitioned, tt_025C_1v80
     - Partitioned, ss_100C_1v60
   * - sable_char
     - 236.8 s
     - 235.9 s
     - 28.4 s
     - 20.1 s
   * - sable_char_x2
     - 181.7 s
     - 211.6 s
     - 40.5 s
     - 33.5 s
   * - sable_char_x4
     - 213.3 s
     - 296.5 s
     - 48.4 s
     - 40.8 s
   * - sable_char_nor
     - 921.4 s
     - 921.2 s
     - 66.2 s
     - 61.6 s
   * - Whole characterisation step, leaves included
     - 1886 s
     -
     - 364 s
     -

A partitioned array's time is the sum of its decks: one part deck for each gate type and the whole-array leakage deck, which takes 0.4 s. sable_char_nor's AOI21_X1 part took 57.3 s at tt against 60.1 s for the sable_aoi21_x1 leaf in the same run, so a part costs what its leaf costs. In a run of the partition that gave every gate a deck of its own, before twins shared their tables, the whole step took 569 s on two cores (``taskset -c 0,1``, 2026-12-21), and its tables agreed with those of the run of ``make views`` below, in which twins shared their tables, within 0.0002% in every delay, slew and capacitance, within 0.0001 fJ in every energy entry and exactly in leakage (``python3 -m sable.characterize.compare --liberty``). The leaves' Liberty files were unchanged by the partition, as no leaf deck changed but for dropping its vectors once written.

The run of ``make views`` on 2026-12-21 rebuilt every committed Liberty file with the partition, on all eight cores of the machine, where the characterisation step took 86 s. ``python3 -m sable.characterize.compare --liberty`` of the files of 1d0a011 against the rebuilt ones found the leaves' files unchanged, and the four arrays and sable_spare moved by at most 0.0073% in slew (sable_char_x4 at tt), 0.0016% in delay, 0.0007% in pin capacitance and 0.068 fJ in any energy entry, with their leakage unchanged.

In a clean clone of commit a31e3ce, run as ``.ci/run`` with an empty HOME and held to two cores (``taskset -c 0,1``) on 2026-12-21, the characterisation step took 402 s of the run's 1433 s. That run ended in ``SIGNOFF PASS``, with the sign-off's ``arcs`` and ``liberty`` checks passing every array and sable_spare at both corners.

.. list-table:: CI steps of the clean-clone run of a31e3ce on two cores, 2026-12-21
   :header-rows: 1

   * - Step
     - Time
   * - install
     - 11 s
   * - layouts
     - 13 s
   * - xor
     - 12 s
   * - extract
     - 10 s
   * - characterize
     - 402 s
   * - macro-models
     - 21 s
   * - verilog
     - 0 s
   * - sizing
     - 37 s
   * - kit
     - 18 s
   * - block
     - 179 s
   * - pytest
     - 397 s
   * - signoff
     - 320 s
   * - whole run
     - 1433 s

Before the two other arrays existed, sable_char was characterised twice at both corners on the same extracted netlist, with two workers, once taking all 256 states as the characteriser did before and once taking the 17 listed states. The 17 states kept every figure of the 256 that they share, and every table was unchanged.

.. list-table:: Runs of ``python3 -m sable.characterize --macro sable_char --jobs 2`` on 2026-12-21, sable_char only
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - Array characterisation with 256 states
     - 179.4 s
     - 179.4 s
   * - Array characterisation with 17 states
     - 137.1 s
     - 137.1 s
   * - ``cell_leakage_power``, mean of 256 states
     - 11.43 pW
     - 18.60 pW
   * - ``cell_leakage_power``, mean of 17 states
     - 3.683 pW
     - 14.43 pW
   * - Leakage at rest
     - 0.269 pW
     - 11.96 pW

``python3 -m sable.macro_models`` (``make macro-models``) then assembles the default macro's Liberty at each corner, instance by instance. Each gate of sable_spare takes the pin capacitances, arc tables and ``max_capacitance`` of the instance of the same leaf in the same orientation in the array that holds it, with its pins renamed. The command takes ``--char`` once for each array, all four by default (``sable.macro_models.CHARS``), and the Makefile's ``CHAR`` lists all four. It refuses an orientation of a leaf that two arrays hold. Each tie output is its constant. The area is the LEF's outline. ``cell_leakage_power`` is the sum of its leaves' tie-held leakage in its default tie state (Macro, section "Default instance"), read from the leakage bench's run of ``make leakage``, with the leaves' own n-well junctions taken as the macro's one (Idle and switching energy, section "Default macro"). The same command prints beside it one ngspice operating point of the macro's extracted netlist in that state, with its Kirchhoff imbalance, and the sum of the leaves' Liberty leakage. The command also writes each macro's Verilog model, with one ``assign`` for each output and ``specify`` delays from its typical Liberty, as the leaves' models have. Every gate of the default macro sits in a mirrored row, so its Liberty uses only the arrays' mirrored tables.

In the run of ``python3 -m sable.macro_models`` on 2026-12-21, after NOR2_X1 and AOI21_X1 joined the macro, the default macro reads 18.25 pW at tt and 171.6 pW at ss in its operating point (``build/macro_models``), where its leaves' Liberty sums to 17.02 pW and 172.4 pW. At ss the two agree within 0.5%. At tt the operating point reads 7.2% high, because VPWR gives 0.68 pA more than VGND takes back, while the VGND current alone gives 17.02 pW, the leaf sum to the four digits printed. ``python3 -m pytest -s tests/test_macro_models.py -k default_state_leakage`` on 2026-12-21 gives the same figures, and ``tests/test_macro_models.py`` keeps tt as a listed miss. The Liberty no longer takes this operating point, and the leakage bench shows where such an imbalance comes from (Idle and switching energy, section "Kirchhoff imbalance").

An earlier run, before NAND3_X2 and NAND3_X4 were added, compared sable_nand3_x1 as a leaf with its instance in sable_char.

.. list-table:: Run of ``make views`` on two cores (``taskset -c 0,1``) on 2026-12-21
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - sable_nand3_x1 rise and fall delay from A, slew 0.1 ns, load 10 fF: leaf
     - 199.1 and 114.5 ps
     - 292.8 and 189.4 ps
   * - The same in the array's mirrored instance, with its stubs
     - 200.9 and 115.6 ps
     - 295.6 and 191.4 ps
   * - sable_nand3_x1 A capacitance: leaf, array
     - 2.70 fF, 2.89 fF
     - 2.59 fF, 2.78 fF
   * - Largest difference between the upright and the mirrored NAND3 tables
     - 0.0002%
     - 0
   * - sable_spare leakage in its default state: operating point, leaf sum
     - 3.44 pW, 2.68 pW
     - 119.8 pW, 119.6 pW

The whole characterisation step, leaves and array at both corners, took 409 s in that run, and the array alone 365 s at tt and 362 s at ss, when it still took its leakage in all 256 states. The table's leakage row is that of the default macro of that run, whose operating point at tt read 29% high with VPWR giving 0.42 pA more than VGND took back.

Checks
------

``tests/test_characterize.py`` tests the measurements on waveforms whose answers are known: threshold crossings of rising and falling ramps, a table point measured from a synthetic waveform file, the charge and energy integrals, the slowest of two side states given in both orders, the load limit in both orders, a lookup just past each end of a table, and missing or garbled waveform files, leakage lines and Liberty text, which must fail.

``tests/test_macro_models.py`` counts the leakage states of an array with every spare gate upright and mirrored, in which NAND3_X2, NAND3_X4, NOR2_X1 and AOI21_X1 take stand-in cells with their functions in the test only, because NOR2_X1 and AOI21_X1 are not built yet, and checks that each state differs from the rest state within one gate. It also lists the states of a rest state with inputs high, with the gates in both orders, and refuses a log that lacks a listed state and a table point that passes through a state that is not listed.

``tests/test_characterize_check.py`` compares the typical Liberty of sable_inv_x2 with a second simulation. That deck, ``tests/cases/characterize/inv_x2_meas.sp``, shares nothing with the characteriser's deck writer and measures with ngspice's own ``.meas`` statements, at an input slew of 0.1 ns and a load of 10 fF. The two must agree within 2%. Rise and fall differ by 30% in delay and by 8% in capacitance, so a swapped edge fails as well as a factor of 2.

.. list-table:: pytest run of 2026-12-20
   :header-rows: 1

   * - Figure
     - Liberty
     - ``.meas`` deck
   * - ``cell_rise``
     - 100.68 ps
     - 100.69 ps
   * - ``cell_fall``
     - 70.85 ps
     - 70.97 ps
   * - A ``rise_capacitance``
     - 3.509 fF
     - 3.513 fF
   * - A ``fall_capacitance``
     - 3.250 fF
     - 3.254 fF

The leakage figures were also taken with ngspice's ``abstol`` set to 1e-18 A and to 1e-20 A beside the default of 1e-12 A, in the operating points of sable_nand3_x1 and sable_tiehi at tt. No supply current of sable_nand3_x1 moved by more than 0.05%, so the ``[spice]`` options keep the default ``abstol`` for now.

Beside the kit
--------------

Each spare gate is measured beside its nearest sky130_fd_sc_hd cell on both cells' extracted netlists, at tt and at ss. You run the bench with::

    make kit        # python3 -m sable.kit_bench --out build/kit --extracted build/extracted

``make extract`` also writes the kit cells' netlists into ``build/extracted`` with ``signoff extract``, and the Makefile's ``KIT`` lists them. The command takes the SABLE cells of the pairs to measure, all six by default: sable_inv_x2 beside inv_2, sable_nand3_x1, sable_nand3_x2 and sable_nand3_x4 beside nand3_1, nand3_2 and nand3_4, sable_nor2_x1 beside nor2_1, and sable_aoi21_x1 beside a21oi_1. A missing netlist stops the bench before its first run, with every missing file named. The bench writes ``kit_bench.json`` and ``kit_bench.rst``, the tables below, into ``build/kit``, and keeps each run folder in ``build/kit/runs/CORNER/CELL``.

The deck ``benches/kit_comparison/deck.sp`` holds both cells of a pair, each with its own supplies, input sources, load and output probe, on the corner's models and the ``[spice]`` options, as in the characteriser's runs. Its control block drives both cells alike. Each pair at each corner runs the deck twice, each run on one ngspice thread, two runs at once (``--jobs``). The first run takes the operating point of every input state, an AC run of the output in the two input states of the energy's arc, and a pulse on every arc at 10 fF. The second repeats the pulses at each cell's FO4 load. A pulse takes the arc's input from 0 to 1 and back, with ramps of 0.1 ns slew. Each half of it has the characteriser's window (section "Runs") for the slower cell of the pair. An output that has not settled within 1% of its rail by the end of each half, an ngspice error, a missing or garbled line of the log and a missing or garbled waveform each stop the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Area
     - The SIZE of the cell's LEF: ``lef/NAME.lef`` for SABLE, and the cell's MACRO in the kit's ``libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef``.
   * - Input capacitance
     - The charge that the input source gives over the whole half of the pulse, from the start of its ramp to the next edge, divided by vdd, at 10 fF. It is the change of the input's charge between two operating points, so it holds the Miller charge that flows after the ramp, and it is larger than the Liberty's ``capacitance``, which counts the ramp only. Each pin takes the larger of its two edges over every side state. The charges at 10 fF and at FO4 agree within 0.3%. The two edges of a NAND3 input agree within 2%, because the nodes of the nfet stack above an input that turns off charge through the stack's subthreshold current and have not reached their operating point by the next edge.
   * - Rise and fall delay
     - 50% of the input to 50% of the output, at an input slew of 0.1 ns, the 20% to 80% time of a straight ramp. Each is the largest over every arc, an input in one side state from ``Cell.arcs()``, and the table names that arc. The kit's typical and ss Liberty files use the same thresholds, 50% for delays and 20% and 80% for slews, with a ``slew_derate_from_library`` of 1.
   * - FO4 load
     - Four times the cell's own largest input capacitance, so each cell of a pair drives a load of its own.
   * - Energy per output cycle
     - Energy drawn from VPWR and VPB over the whole pulse, in which the output rises and falls once, at 10 fF, on the first arc of ``Cell.arcs()`` in its first side state. Neither the leakage nor the load's C·V² is taken off.
   * - Least leakage
     - Power drawn from VPWR and VPB at the operating point of each input state, the least over the states, with its state. An equal figure goes to the state lower in binary order.

The last column names the cell with the smaller area or the shorter delay at each corner, as the figures are printed, and "equal" where they print alike. ``tests/test_kit_bench.py`` compares the inverters' delays at tt with each library's own Liberty and their energy with the C·V² of the load and of the output's AC capacitance.

The tables come from the run of ``python3 -m sable.kit_bench --out build/kit --extracted build/extracted`` on 2026-12-21 with ngspice-45, on two cores (``taskset -c 6,7``), which took 7 s.

.. list-table:: sable_inv_x2 beside inv_2
   :header-rows: 1

   * - Figure
     - sable_inv_x2 at tt_025C_1v80
     - inv_2 at tt_025C_1v80
     - sable_inv_x2 at ss_100C_1v60
     - inv_2 at ss_100C_1v60
     - Smaller or faster
   * - Area (um²)
     - 3.7536
     - 3.7536
     - 3.7536
     - 3.7536
     - equal
   * - Input capacitance of A (fF)
     - 3.74
     - 4.70
     - 3.65
     - 4.60
     -
   * - Largest input capacitance (fF)
     - 3.74 (A)
     - 4.70 (A)
     - 3.65 (A)
     - 4.60 (A)
     -
   * - Rise delay at 10 fF (ps), worst arc
     - 100.7 (A)
     - 96.5 (A)
     - 126.5 (A)
     - 120.1 (A)
     - inv_2
   * - Fall delay at 10 fF (ps), worst arc
     - 70.9 (A)
     - 56.4 (A)
     - 100.8 (A)
     - 77.5 (A)
     - inv_2
   * - FO4 load (fF)
     - 15.0
     - 18.8
     - 14.6
     - 18.4
     -
   * - Rise delay at FO4 (ps), worst arc
     - 122.0 (A)
     - 129.3 (A)
     - 154.1 (A)
     - 163.7 (A)
     - sable_inv_x2
   * - Fall delay at FO4 (ps), worst arc
     - 85.0 (A)
     - 75.0 (A)
     - 120.8 (A)
     - 98.8 (A)
     - inv_2
   * - Energy per output cycle at 10 fF, arc A (fJ)
     - 39.31
     - 41.15
     - 31.60
     - 33.16
     -
   * - Least leakage (pW), state
     - 0.116 (!A)
     - 0.415 (!A)
     - 1.46 (!A)
     - 3.15 (A)
     -

.. list-table:: sable_nand3_x1 beside nand3_1
   :header-rows: 1

   * - Figure
     - sable_nand3_x1 at tt_025C_1v80
     - nand3_1 at tt_025C_1v80
     - sable_nand3_x1 at ss_100C_1v60
     - nand3_1 at ss_100C_1v60
     - Smaller or faster
   * - Area (um²)
     - 8.7584
     - 5.0048
     - 8.7584
     - 5.0048
     - nand3_1
   * - Input capacitance of A (fF)
     - 3.00
     - 2.50
     - 2.90
     - 2.44
     -
   * - Input capacitance of B (fF)
     - 3.48
     - 2.59
     - 3.38
     - 2.54
     -
   * - Input capacitance of C (fF)
     - 3.61
     - 2.47
     - 3.51
     - 2.42
     -
   * - Largest input capacitance (fF)
     - 3.61 (C)
     - 2.59 (B)
     - 3.51 (C)
     - 2.54 (B)
     -
   * - Rise delay at 10 fF (ps), worst arc
     - 199.0 (A with B&C)
     - 165.6 (C with A&B)
     - 292.8 (A with B&C)
     - 216.4 (C with A&B)
     - nand3_1
   * - Fall delay at 10 fF (ps), worst arc
     - 114.5 (A with B&C)
     - 145.3 (B with A&C)
     - 189.4 (A with B&C)
     - 237.8 (C with A&B)
     - sable_nand3_x1
   * - FO4 load (fF)
     - 14.4
     - 10.4
     - 14.0
     - 10.1
     -
   * - Rise delay at FO4 (ps), worst arc
     - 237.2 (A with B&C)
     - 168.3 (C with A&B)
     - 347.7 (A with B&C)
     - 217.9 (C with A&B)
     - nand3_1
   * - Fall delay at FO4 (ps), worst arc
     - 137.8 (A with B&C)
     - 148.1 (B with A&C)
     - 226.8 (A with B&C)
     - 239.7 (C with A&B)
     - sable_nand3_x1
   * - Energy per output cycle at 10 fF, arc A with B&C (fJ)
     - 52.26
     - 43.10
     - 41.76
     - 34.63
     -
   * - Least leakage (pW), state
     - 0.018 (!A&!B&!C)
     - 0.0137 (!A&!B&!C)
     - 4.52 (!A&!B&!C)
     - 3.47 (!A&!B&!C)
     -

.. list-table:: sable_nand3_x2 beside nand3_2
   :header-rows: 1

   * - Figure
     - sable_nand3_x2 at tt_025C_1v80
     - nand3_2 at tt_025C_1v80
     - sable_nand3_x2 at ss_100C_1v60
     - nand3_2 at ss_100C_1v60
     - Smaller or faster
   * - Area (um²)
     - 16.2656
     - 10.0096
     - 16.2656
     - 10.0096
     - nand3_2
   * - Input capacitance of A (fF)
     - 6.48
     - 4.73
     - 6.28
     - 4.63
     -
   * - Input capacitance of B (fF)
     - 7.07
     - 4.85
     - 6.86
     - 4.74
     -
   * - Input capacitance of C (fF)
     - 6.97
     - 4.76
     - 6.78
     - 4.65
     -
   * - Largest input capacitance (fF)
     - 7.07 (B)
     - 4.85 (B)
     - 6.86 (B)
     - 4.74 (B)
     -
   * - Rise delay at 10 fF (ps), worst arc
     - 156.5 (A with B&C)
     - 124.6 (C with A&B)
     - 225.4 (A with B&C)
     - 158.9 (C with A&B)
     - nand3_2
   * - Fall delay at 10 fF (ps), worst arc
     - 88.6 (A with B&C)
     - 103.9 (C with A&B)
     - 144.0 (A with B&C)
     - 166.1 (C with A&B)
     - sable_nand3_x2
   * - FO4 load (fF)
     - 28.3
     - 19.4
     - 27.4
     - 19.0
     -
   * - Rise delay at FO4 (ps), worst arc
     - 235.8 (A with B&C)
     - 160.4 (C with A&B)
     - 344.8 (A with B&C)
     - 206.2 (C with A&B)
     - nand3_2
   * - Fall delay at FO4 (ps), worst arc
     - 136.9 (A with B&C)
     - 140.1 (C with A&B)
     - 224.9 (A with B&C)
     - 225.3 (C with A&B)
     - sable_nand3_x2
   * - Energy per output cycle at 10 fF, arc A with B&C (fJ)
     - 72.22
     - 48.45
     - 57.90
     - 39.30
     -
   * - Least leakage (pW), state
     - 0.0352 (!A&!B&!C)
     - 0.0265 (!A&!B&!C)
     - 6.87 (!A&!B&!C)
     - 5.01 (!A&!B&!C)
     -

.. list-table:: sable_nand3_x4 beside nand3_4
   :header-rows: 1

   * - Figure
     - sable_nand3_x4 at tt_025C_1v80
     - nand3_4 at tt_025C_1v80
     - sable_nand3_x4 at ss_100C_1v60
     - nand3_4 at ss_100C_1v60
     - Smaller or faster
   * - Area (um²)
     - 17.5168
     - 17.5168
     - 17.5168
     - 17.5168
     - equal
   * - Input capacitance of A (fF)
     - 3.00
     - 9.60
     - 2.90
     - 9.40
     -
   * - Input capacitance of B (fF)
     - 3.48
     - 9.32
     - 3.38
     - 9.10
     -
   * - Input capacitance of C (fF)
     - 3.64
     - 9.47
     - 3.54
     - 9.24
     -
   * - Largest input capacitance (fF)
     - 3.64 (C)
     - 9.60 (A)
     - 3.54 (C)
     - 9.40 (A)
     -
   * - Rise delay at 10 fF (ps), worst arc
     - 267.1 (A with B&C)
     - 105.5 (C with A&B)
     - 412.4 (A with B&C)
     - 132.3 (C with A&B)
     - nand3_4
   * - Fall delay at 10 fF (ps), worst arc
     - 227.4 (A with B&C)
     - 84.6 (C with A&B)
     - 361.2 (A with B&C)
     - 133.3 (C with A&B)
     - nand3_4
   * - FO4 load (fF)
     - 14.6
     - 38.4
     - 14.2
     - 37.6
     -
   * - Rise delay at FO4 (ps), worst arc
     - 278.1 (A with B&C)
     - 160.1 (C with A&B)
     - 427.1 (A with B&C)
     - 205.9 (C with A&B)
     - nand3_4
   * - Fall delay at FO4 (ps), worst arc
     - 236.5 (A with B&C)
     - 139.8 (C with A&B)
     - 374.3 (A with B&C)
     - 224.9 (C with A&B)
     - nand3_4
   * - Energy per output cycle at 10 fF, arc A with B&C (fJ)
     - 100.67
     - 63.80
     - 80.30
     - 52.48
     -
   * - Least leakage (pW), state
     - 2.91 (!A&!B&!C)
     - 0.0526 (!A&!B&!C)
     - 11.1 (!A&!B&!C)
     - 9.16 (!A&!B&!C)
     -

.. list-table:: sable_nor2_x1 beside nor2_1
   :header-rows: 1

   * - Figure
     - sable_nor2_x1 at tt_025C_1v80
     - nor2_1 at tt_025C_1v80
     - sable_nor2_x1 at ss_100C_1v60
     - nor2_1 at ss_100C_1v60
     - Smaller or faster
   * - Area (um²)
     - 8.7584
     - 3.7536
     - 8.7584
     - 3.7536
     - nor2_1
   * - Input capacitance of A (fF)
     - 3.68
     - 2.44
     - 3.61
     - 2.39
     -
   * - Input capacitance of B (fF)
     - 3.94
     - 2.50
     - 3.87
     - 2.45
     -
   * - Largest input capacitance (fF)
     - 3.94 (B)
     - 2.50 (B)
     - 3.87 (B)
     - 2.45 (B)
     -
   * - Rise delay at 10 fF (ps), worst arc
     - 142.4 (A with !B)
     - 244.1 (A with !B)
     - 194.6 (A with !B)
     - 343.5 (A with !B)
     - sable_nor2_x1
   * - Fall delay at 10 fF (ps), worst arc
     - 129.6 (A with !B)
     - 84.6 (A with !B)
     - 197.9 (A with !B)
     - 113.8 (A with !B)
     - nor2_1
   * - FO4 load (fF)
     - 15.8
     - 10.0
     - 15.5
     - 9.8
     -
   * - Rise delay at FO4 (ps), worst arc
     - 180.7 (A with !B)
     - 244.4 (A with !B)
     - 247.9 (A with !B)
     - 339.3 (A with !B)
     - sable_nor2_x1
   * - Fall delay at FO4 (ps), worst arc
     - 160.2 (A with !B)
     - 84.6 (A with !B)
     - 246.1 (A with !B)
     - 112.8 (A with !B)
     - nor2_1
   * - Energy per output cycle at 10 fF, arc A with !B (fJ)
     - 50.77
     - 43.13
     - 40.61
     - 34.52
     -
   * - Least leakage (pW), state
     - 0.115 (!A&!B)
     - 0.133 (A&!B)
     - 1.47 (!A&!B)
     - 3.48 (A&B)
     -

.. list-table:: sable_aoi21_x1 beside a21oi_1
   :header-rows: 1

   * - Figure
     - sable_aoi21_x1 at tt_025C_1v80
     - a21oi_1 at tt_025C_1v80
     - sable_aoi21_x1 at ss_100C_1v60
     - a21oi_1 at ss_100C_1v60
     - Smaller or faster
   * - Area (um²)
     - 12.5120
     - 5.0048
     - 12.5120
     - 5.0048
     - a21oi_1
   * - Input capacitance of A1 (fF)
     - 4.71
     - 2.60
     - 4.61
     - 2.55
     -
   * - Input capacitance of A2 (fF)
     - 5.04
     - 2.38
     - 4.93
     - 2.32
     -
   * - Input capacitance of B1 (fF)
     - 3.86
     - 2.57
     - 3.79
     - 2.52
     -
   * - Largest input capacitance (fF)
     - 5.04 (A2)
     - 2.60 (A1)
     - 4.93 (A2)
     - 2.55 (A1)
     -
   * - Rise delay at 10 fF (ps), worst arc
     - 166.3 (A2 with A1&!B1)
     - 272.8 (A2 with A1&!B1)
     - 229.2 (A2 with A1&!B1)
     - 383.9 (A2 with A1&!B1)
     - sable_aoi21_x1
   * - Fall delay at 10 fF (ps), worst arc
     - 121.9 (A2 with A1&!B1)
     - 116.2 (A2 with A1&!B1)
     - 205.5 (A2 with A1&!B1)
     - 178.0 (A2 with A1&!B1)
     - a21oi_1
   * - FO4 load (fF)
     - 20.2
     - 10.4
     - 19.7
     - 10.2
     -
   * - Rise delay at FO4 (ps), worst arc
     - 234.3 (A2 with A1&!B1)
     - 279.5 (A2 with A1&!B1)
     - 324.8 (A2 with A1&!B1)
     - 389.2 (A2 with A1&!B1)
     - sable_aoi21_x1
   * - Fall delay at FO4 (ps), worst arc
     - 167.9 (A2 with A1&!B1)
     - 118.4 (A2 with A1&!B1)
     - 284.7 (A2 with A1&!B1)
     - 179.8 (A2 with A1&!B1)
     - a21oi_1
   * - Energy per output cycle at 10 fF, arc A1 with A2&!B1 (fJ)
     - 55.89
     - 44.99
     - 44.92
     - 36.07
     -
   * - Least leakage (pW), state
     - 0.0735 (!A1&!A2&!B1)
     - 0.227 (A1&A2&!B1)
     - 3.11 (!A1&!A2&!B1)
     - 3.69 (A1&A2&B1)
     -

sable_inv_x2 and inv_2 have the same outline. inv_2's 0.65 um nfets and 1.0 um pfets drive 10 fF faster than sable_inv_x2's 0.42 um and 0.865 um fingers, but at FO4 each drives four of its own inputs, and sable_inv_x2 rises faster into its lighter load. sable_nand3_x1 and sable_nand3_x2 fall faster than nand3_1 and nand3_2, with two or four 0.495 um nfet fingers an input against one or two 0.65 um devices, and present more input capacitance. They rise slower, with two or four 0.435 um pfet fingers an input against one or two of 1.0 um, and take 1.75 and 1.62 times the kit's area. sable_nand3_x4 has nand3_4's area, but it is three stages, the NAND3 at X1, the inner inverter and the X4 inverter, where nand3_4 is one. Its input is the X1 stage's, 3.64 fF against 9.60 fF at tt, and at light load its delay is that of the three stages.

sable_nor2_x1 and sable_aoi21_x1 rise much faster than nor2_1 and a21oi_1, because each of their series pfets is three 0.765 um fingers, 2.29 um, where the kit's are single 1.0 um devices. The price is area, 2.33 and 2.5 times the kit's, and input capacitance, 3.94 fF against 2.50 fF and 5.04 fF against 2.60 fF at tt. Their 0.42 um nfets fall slower than the kit's 0.65 um ones.

A timing run reads the kit's cells in the kit's own Liberty, from the kit's extraction and characterisation, not from the netlists that ``signoff extract`` writes. ``tests/test_kit_bench.py`` finds inv_2's rise on the bench 11% slower than its Liberty at 0.1 ns and 10 fF, and its fall 3% slower.
