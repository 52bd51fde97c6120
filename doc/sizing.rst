Sizing study
============

The widths of every SABLE gate derive from two figures measured in ngspice before any gate is drawn: the P/N ratio of the X1 inverter and the stack factor of each series stack. Pull-downs are ``sky130_fd_pr__nfet_01v8`` and pull-ups are ``sky130_fd_pr__pfet_01v8_hvt``, both at L = 0.15 um, and the X1 nfet is the 0.42 um minimum. Every run uses the tt section of the kit's combined model library at 1.8 V and 25 C, with the simulator options of the ``[spice]`` table of ``signoff/sable.toml`` (gmin of 1e-15 S and reltol of 1e-4), the same options that the sign-off applies to every simulation.

Running the study
-----------------

You run the whole study with one command from the project's root::

    python3 -m sable.sizing

It copies the decks of ``benches/sizing/`` into ``build/sizing/``, runs them there with ``ngspice -b``, and prints a line for each deck. It writes its figures to ``benches/sizing/sizing.json``, whose first key names the command, or to the file that you name as its argument. CI runs it into ``build/sizing/sizing.json``, and a test compares that run with the committed figures. Each deck is one ngspice start on one thread, and its sweep is stepped inside the deck's control block. The P/N deck runs first, because the stack decks need its ratio, and the six stack decks then run side by side. The study takes about 28 s on 8 cores and about 35 s on 2.

The decks include ``sky130_tt.spice``, which the command writes into the run folder from the includes of the tt section of ``sky130.lib.spice``. A ``.lib`` line on the combined library reads every corner and costs about 8 s a start, and the copied section gives the same currents in a fraction of a second. The command also copies the kit's ``spinit`` there as ``.spiceinit``, so that ngspice runs in the compatibility mode that the kit's models expect.

A run fails when ngspice is missing, exits with an error, prints an error line, or leaves a measurement missing or unreadable. It also fails when the least delay lies on the end of the P/N sweep, or when a stack is already as fast as the inverter at its own width.

Load and input edge
-------------------

Every gate under test drives an FO4 load, which is four X1 inverters that drive sixteen more, so the Miller charge of the load is real. Its input comes from an inverter of size 4 that drives sixteen X1 inputs, behind a first inverter that shapes the source ramp, so the input edge is that of an FO4 stage. The delay is taken from 50% of the input to 50% of the output.

P/N ratio
---------

The P/N deck (``pn_ratio.sp``) sweeps Wp/Wn of every inverter from 1.0 to 4.0 in steps of 0.1, and adds the half steps on either side of the best point. The chosen ratio is the one with the least mean of the rise and fall delays. The deck also measures the saturation current of one nfet and one hvt pfet of 0.42 um at \|Vgs\| = \|Vds\| = 1.8 V. Their ratio is recorded but not used, because a P/N ratio set by DC current slows the fall and leaves the rise no faster (a mean of 80.34 ps at 3.3 against 77.27 ps at 2.05).

The table gives part of the sweep. The mean delay stays within 0.1 ps from 1.9 to 2.1, so any ratio in that range serves equally well in delay.

.. list-table:: FO4 delay of the X1 inverter (``python3 -m sable.sizing``, 2026-12-20, ngspice-45)
   :header-rows: 1

   * - Wp/Wn
     - Fall (ps)
     - Rise (ps)
     - Mean (ps)
   * - 1.0
     - 63.33
     - 105.90
     - 84.62
   * - 1.5
     - 63.29
     - 94.72
     - 79.00
   * - 2.0
     - 64.00
     - 90.54
     - 77.27
   * - 2.05
     - 64.15
     - 90.38
     - 77.27
   * - 2.5
     - 65.86
     - 89.83
     - 77.84
   * - 3.0
     - 68.24
     - 90.14
     - 79.19
   * - 4.0
     - 74.04
     - 93.14
     - 83.59

Stack factors
-------------

A stack factor is the width by which every device of a series stack must grow so that the stack's worst-case delay into the FO4 load equals that of the single device of the X1 inverter. The nfet stacks are measured as NAND2, NAND3 and NAND4 on the falling output, against the inverter's fall with its 0.42 um nfet. The pfet stacks are measured as NOR2, NOR3 and NOR4 on the rising output, against the inverter's rise with its pfet of 0.42 um times the P/N ratio. The parallel devices of each gate keep their X1 widths.

Each stack deck (``stack_n2.sp`` to ``stack_p4.sp``) holds one copy of the gate for every input position, with that input switching and the others on, so a single transient gives the delay of every position. Each gate input is an ideal copy of the reference inverter's input, so a stack sees exactly the same FO4 edge however wide its gates grow. The factor starts at 1 and grows by 10% a step up to 9.85, and the sweep stops once the worst position is faster than the inverter. The factor is interpolated between the last two steps in 1/f, because the delay of a widened stack falls nearly as a + b/f, and is then rounded to 0.05.

.. list-table:: Stack factors (``python3 -m sable.sizing``, 2026-12-20, ngspice-45)
   :header-rows: 1

   * - Stack
     - Factor
     - Interpolated
     - Worst input
     - Device width (um)
   * - 2 nfets
     - 1.60
     - 1.615
     - next to the output
     - 0.67
   * - 3 nfets
     - 2.35
     - 2.366
     - next to the rail
     - 0.99
   * - 4 nfets
     - 3.75
     - 3.773
     - next to the rail
     - 1.58
   * - 2 pfets
     - 2.65
     - 2.655
     - next to the rail
     - 2.28
   * - 3 pfets
     - 8.40
     - 8.378
     - next to the rail
     - 7.23
   * - 4 pfets
     - none
     - none
     - next to the rail
     - none

The pfet stacks cost far more than the nfet stacks. The nfet is strongly velocity-saturated, so two or three nfets in series lose less than their count. The hvt pfet is much less so, and each widening also adds capacitance on the internal nodes that the stack must charge. A stack of four pfets never matches the inverter, and at a factor of 9.85 its worst input still takes 127.48 ps against the inverter's 90.38 ps. Three pfets need a factor of 8.4, which no slice can hold. The gates of the specification stack at most two pfets (NOR2 and AOI21), and at most three nfets (NAND3).

Cross-check
-----------

The factor of two nfets is checked on its own deck (``stack_check.sp``). It shares no cell with the sizing decks, drives the gates with an ideal 160 ps ramp instead of an FO4 edge, loads each output with twenty separately written inverters, and finds the delays in Python from the written waveforms. In the run of 2026-12-20 (``python3 -m sable.sizing``, ngspice-45), the NAND2 at factor 1.6 took 1.004 times the fall delay of the inverter, and at twice that factor 0.681 times. The test ``tests/test_sizing.py`` repeats the check and fails outside 0.9 to 1.1, so a factor wrong by 2 cannot pass.

Results beside the reference paper
----------------------------------

The reference paper (Evaluation of Standard Cell Libraries with Different Templates and Gate Design Approaches, section 3, Table 1) uses a P/N ratio of 1.5 and stacks of 1.5, 2 and 2.5 times the single width. Its values are shown only for comparison. SABLE uses its own.

.. list-table:: SABLE (``python3 -m sable.sizing``, 2026-12-20, ngspice-45) beside the reference paper
   :header-rows: 1

   * - Figure
     - SABLE
     - Reference paper
   * - P/N ratio
     - 2.05
     - 1.5
   * - Stack of 2 nfets
     - 1.60
     - 1.5
   * - Stack of 3 nfets
     - 2.35
     - 2
   * - Stack of 4 nfets
     - 3.75
     - 2.5
   * - Stack of 2 pfets
     - 2.65
     - 1.5
   * - Stack of 3 pfets
     - 8.40
     - 2
   * - Stack of 4 pfets
     - none
     - 2.5
   * - DC current ratio, nfet over hvt pfet at 0.42 um
     - 3.34 (185.37 uA over 55.44 uA), not used
     - not given
   * - NMOS width for stacks of 1, 2, 3 and 4 (um)
     - 0.42, 0.67, 0.99, 1.58
     - 0.18, 0.27, 0.36, 0.45
   * - PMOS width for stacks of 1, 2, 3 and 4 (um)
     - 0.86, 2.28, 7.23, none
     - 0.27, 0.41, 0.54, 0.68

Choice of max_fingers
---------------------

At 8 pitches a finger is at most 0.655 um in the nfet row and 1.00 um in the pfet row, so the widths above give the finger counts in the table. NAND3_X2 folds only if max_fingers is at least 4, and NAND3_X4 takes the output buffer only if max_fingers is below the 7 fingers of its single stage and covers the 4 pfet fingers of its X4 output inverter. max_fingers is therefore 4, the smallest value that gives both, and the same value is used at every other height. Within a stage, a device with fewer fingers than the stage's most is split into that many fingers wherever each finger stays at least 0.42 um, so both rows of a folded gate usually hold the same number of fingers. This changes no strategy, because the stage's finger count is unchanged. You can print the counts at every height with ``python3 -m sable.strategy``.

.. list-table:: Finger counts at 8 pitches (``python3 -m sable.strategy``, 2026-12-20, after equalising)
   :header-rows: 1

   * - Gate
     - Stage
     - nfet fingers
     - pfet fingers
   * - NAND3_X2
     - single stage
     - 4 of 0.495 um
     - 4 of 0.435 um
   * - NAND3_X4
     - single stage
     - 7 of 0.565 um
     - 7 of 0.495 um
   * - NAND3_X4
     - NAND3 X1 stage of the output buffer
     - 2 of 0.495 um
     - 2 of 0.435 um
   * - NAND3_X4
     - inner X1 inverter
     - 1 of 0.42 um
     - 1 of 0.865 um
   * - NAND3_X4
     - X4 output inverter
     - 4 of 0.42 um
     - 4 of 0.865 um
