Leaves
======

Every leaf is drawn by its own generator in ``sable/leaves/`` on the slice template of ``sable/template.py``, which reads the rule file. The template gives each slice its met1 and li1 rails (VGND at the bottom, VPWR at the top), one mcon per column on each rail, the n-well, the hvtp band and the outline. A logic leaf adds the N+ and P+ implant bands, the npc band of its gate contacts, and the VPB and VNB ports. At 8 pitches these are the edges of the kit's ``unithd`` cells, so the leaves abut sky130_fd_sc_hd cells.

The LEF abstract of a leaf gives each input pin the channel area of the gates that its net reaches (ANTENNAGATEAREA), and each output pin the area of the diffusion that its net reaches, less the gate channels (ANTENNADIFFAREA). The LEF writer finds the net from the pin's label by connectivity over the drawn shapes, which join where they touch on one layer and across the layers of a contact.

Each signal pin is a 0.17 um li1 box on a column centre, in a column of its own. The macro drops a stub on it: an mcon, a 0.32 x 0.26 um met1 landing, a via and a met2 stub. The box sits where that landing keeps 0.14 um (m1.2) from both met1 rails and from every other landing, so its centre lies at least 0.51 um from each rail's centre line. ``tests/test_pins.py`` checks this at every height that each leaf draws, and runs Magic's full rule set on each leaf at 8 pitches beside a tap slice, with a stub on every pin: Magic finds no error.

.. list-table:: Pin box centres at 8 pitches, x by y in um (``python3 -m pytest tests/test_pins.py -s``, 2026-12-21)
   :header-rows: 1

   * - Cell
     - Pins
   * - sable_inv_x2
     - A 0.23 by 1.24, Y 0.69 by 1.36
   * - sable_nand3_x1
     - C 0.23 by 2.21, B 2.07 by 1.06, A 1.61 by 1.06, Y 0.69 by 1.40
   * - sable_nand3_x2
     - C 2.99 by 1.205, B 3.45 by 1.205, A 1.61 by 1.205, Y 5.75 by 0.525
   * - sable_nand3_x4
     - C 0.23 by 2.21, B 2.07 by 1.06, A 1.61 by 1.06, Y 4.83 by 1.33
   * - sable_nor2_x1
     - B 2.53 by 1.06, A 1.15 by 1.06, Y 2.99 by 1.36
   * - sable_aoi21_x1
     - A1 0.69 by 1.40, A2 2.99 by 1.18, B1 3.91 by 1.40, Y 3.45 by 1.36
   * - sable_tiehi
     - HI 0.69 by 2.21
   * - sable_tielo
     - LO 0.69 by 0.51

The tap and the decap have no signal pin. The antenna diode's one pin, DIODE, is an input that reaches diffusion instead of a gate, so its LEF gives it ANTENNADIFFAREA.

The leaves use the general sky130 rules, not the relaxed rules that the kit's cells take inside their ``areaid.sc`` marker. You will therefore see a contact-to-gate space of 0.055 um (licon.11) where the kit's cells have 0.05 um, and diffusion kept 0.135 um from each slice edge, half of the 0.27 um diffusion space (difftap.3), so that any two leaves abut.

.. list-table:: Leaves at 8 pitches (areas from ``signoff run signoff/sable.toml``, 2026-12-21)
   :header-rows: 1

   * - Cell
     - Columns
     - Area (um²)
     - Nearest kit cell
     - Its area (um²)
   * - sable_tap
     - 1
     - 1.2512
     - tapvpwrvgnd_1
     - 1.2512
   * - sable_inv_x2
     - 3
     - 3.7536
     - inv_2
     - 3.7536
   * - sable_nand3_x1
     - 7
     - 8.7584
     - nand3_1
     - 5.0048
   * - sable_nand3_x2
     - 13
     - 16.2656
     - nand3_2
     - 10.0096
   * - sable_nand3_x4
     - 14
     - 17.5168
     - nand3_4
     - 17.5168
   * - sable_tiehi
     - 3
     - 3.7536
     - conb_1
     - 3.7536
   * - sable_tielo
     - 3
     - 3.7536
     - conb_1
     - 3.7536
   * - sable_decap_x4
     - 7
     - 8.7584
     - decap_4
     - 5.0048

sable_tap
---------

The tap slice ties the substrate to VGND through a P+ tap in the pull-down row, and the n-well to VPWR through an N+ tap in the pull-up row. Each tap is a strip 0.19 um wide, one licon column wide plus 10 nm on each side. Under the taps the slice swaps the implants: P+ over the P+ tap and N+ over the N+ tap, with 0.38 um bands of the other implant at the slice's top and bottom edges so that the bands of its neighbours continue. The swapped bands end 0.38 um, the least implant space, from the neighbours' bands of the same kind. The slice has only the VPWR and VGND ports, as the kit's tap has. Its schematic has no device, because the taps are wires in LVS.

The tap strips span the implant bands in other positions than the kit's tap does, so the slice differs from tapvpwrvgnd_1 in its tap layer. The sign-off's ``original`` check does not compare cells with no device, so ``tests/test_kitcompare.py`` compares the slice with every kit cell.

The placer
----------

Every logic leaf is drawn by one placer (``sable/placer.py``) from the strategy rule's decision for its gate at the height in use (Sizing study, section "Choice of max_fingers"). A leaf file gives only its gate and the order of the inputs in a series stack, counted from the output end, so the same file draws the leaf at every height and with every strategy.

The placer first makes a column plan for each stage: a left-to-right list of positions, alternately a diffusion node and a poly line, each holding what the nfet row and the pfet row have there. An inverter stage has its fingers side by side in both rows, with rail nodes and output nodes alternating. A NAND3 stage has one series chain for each nfet finger, each chain mirrored on the one before, so that neighbouring chains share their ground or output node and the inner nodes of a chain stay uncontacted. The pfet fingers sit over the first lines, with output and VPWR nodes alternating. Where one row has fewer fingers than the other, its lines end in the row gap. Stages follow each other left to right across a diffusion break, and the output strap of each stage is joined in li1 to the gate contact of the next.

A NOR2 or AOI21 stage is planned from walks instead. Each row is a graph whose edges are the fingers, from net to net, and a walk that takes every edge once is one diffusion strip. The pfets in series meet on one contacted net, MID, so that each input's pfets can stand side by side, and an nfet stack keeps one uncontacted middle node for each finger. The placer lists every walk of each row, lays the nfet walk under a run of the pfet walk's lines that carry the same inputs, and keeps the layouts whose gate contacts it can place. It tries them with the fewest inputs that need joining first, then the fewest lone lines, then the narrowest.

Each stage is then drawn in one of the following ways, tried in this order. The first that fits the height is kept, and the placer refuses the gate where none fits.

.. list-table:: Drawings of a stage
   :header-rows: 1

   * - Drawing
     - Stage
     - Routing
   * - Inverter
     - INV, any fingers in each row
     - Every line is bridged in poly in the row gap and contacted once over the first rail node. Output nodes are strapped in li1 from row to row and joined along the contact row.
   * - Looped
     - NAND3 with two chains under two pfet fingers for each input
     - Everything is in li1 and poly. The lines beside the output ends loop over the pfet row and are contacted there, the lines next to them are contacted in the gap and joined by an li1 track over the nfet row, and the pair beside the ground node is bridged in the gap. The output ends and the pfet drains meet on an li1 bar between the gap and the pfet row.
   * - Met1 output
     - NAND3 with as many nfet chains as pfet fingers for each input
     - Every output node carries an mcon, and the output runs on met1: a strap from each nfet output node to a bar over the pfet contacts. With the output off li1, every line can be contacted in the gap. Neighbouring lines of one input share a bridge, each input's contacts are joined by an li1 track under or over the contact row, and a third input that needs joining loops over the pfet row and keeps one contact. Each nfet strap slides along its node's li1 away from an input's only contact, so that the macro's landing on that input keeps m1.2 from it.
   * - Bridged
     - NOR2 and AOI21, from walks
     - The output runs on an li1 bar just over the nfet contacts, with straps up from the nfet output nodes and down from the pfet output nodes, and MID on a met1 bar over the pfet contacts. Each run of neighbouring lines of one input is bridged in poly and contacted in the gap over a node between them whose column no output strap takes. A lone line is contacted on itself, 0.42 um from a strap beside it. One input that needs joining takes an li1 track between the output bar and the contacts, or shares the output bar's band where the two stay apart in x, and a second takes met1 over mcons just above its contacts. Where the nfet fingers differ in width, the row steps at a node that stands 0.25 um of diffusion off each gate (poly.7).

Two rules hold in every drawing. Two gate contacts on neighbouring lines are never side by side: their lines are bridged where they carry one input, and kept 0.50 um apart otherwise, so that both the 0.27 um poly pads (poly.2) and the 0.33 um li1 pads (li.3) keep their spacing. Every pin box is placed by one search, which tries each column centre and height for a straight li1 join to the pin's net that keeps li.3 from every other net, puts the macro's landing 0.14 um from the rails and from all of the leaf's met1, its own net's too, because the LEF gives that met1 as an obstruction that a router reaching the pin must clear, and keeps the stub's mcon 0.19 um from the leaf's own mcons. Where P+ must rise over a gate contact (licon.9), it rises only over that contact, in a cut-out at least 0.38 um wide and as far from the slice's sides, because Magic's stream-out fills a smaller step where a neighbour's P+ meets it.

.. list-table:: Logic leaves drawn at every height (``pytest tests/test_placer.py -s``, 2026-12-21)
   :header-rows: 1

   * - Gate
     - 6 pitches
     - 7 pitches
     - 8 pitches
     - 9 pitches
     - 10 pitches
   * - INV_X2
     - 5 columns
     - 4 columns
     - 3 columns
     - 3 columns
     - 3 columns
   * - NAND3_X1
     - not drawn (placer)
     - not drawn (placer)
     - 7 columns, looped
     - 7 columns, looped
     - 7 columns, looped
   * - NAND3_X2
     - not drawn (placer)
     - not drawn (placer)
     - 13 columns, met1 output
     - 10 columns, met1 output
     - 10 columns, met1 output
   * - NAND3_X4
     - does not fit (strategy rule)
     - does not fit (strategy rule)
     - 14 columns, looped, with two inverters
     - 13 columns, looped, with two inverters
     - 13 columns, looped, with two inverters
   * - NOR2_X1
     - does not fit (strategy rule)
     - 7 columns, bridged
     - 7 columns, bridged
     - 7 columns, bridged
     - 7 columns, bridged
   * - AOI21_X1
     - does not fit (strategy rule)
     - not drawn (placer)
     - 10 columns, bridged
     - not drawn (placer)
     - 9 columns, bridged

``tests/test_placer.py`` draws each pair, checks its cuts and pin pads, counts its drawn fingers against the strategy rule, traces each input to exactly its own fingers' gates, and runs Magic's full rule set on every drawing beside a tap slice with the macro's stubs on its pins. The six pairs that the placer cannot draw are listed misses of that test. At 6 pitches NAND3_X1 and the logic stage of NAND3_X2 have three nfet chains under two pfet fingers for each input, which neither NAND3 drawing takes. At 7 pitches the loop over the pfet row does not fit under the top rail, and the met1 output's bar comes within m1.2 of the VPWR rail. AOI21_X1 at 7 and 9 pitches needs the output bar, the li1 track and the gate contacts between its rows, and they do not fit under the pfet row, which starts at 1.38 um and 1.68 um. The hand-written schematic of each leaf is that of its strategy at 8 pitches.

Two junctions are left out of macros: sable_tielo right of sable_nand3_x1 or sable_nand3_x2. Their low pfet rows and the tie's high one leave a corner in the P+ that Magic derives from diffusion, and Magic's stream-out fills it, so the macro's .mag and GDS would differ there. Both views pass DRC, and the sign-off's abutment check passes every pair. The macro generator refuses such a junction, and ``tests/test_macro.py`` streams every pair of leaves at 8 pitches and checks that exactly these two differ.

sable_inv_x2
------------

The X2 inverter has two fingers in each row at 8 pitches, drawn by the placer's inverter drawing on three contact columns. The outer columns are sources strapped to the rails in li1, and the middle column is the drain, strapped in li1 from the pull-down row to the pull-up row as the output Y. Both gates are bridged in poly in the gap, and one gate contact in the npc band carries the input A.

The device widths come from the sizing study and the fingers from the strategy rule (Sizing study, sections "Results beside the reference paper" and "Choice of max_fingers"): two nfet fingers of 0.42 um and two pfet fingers of 0.865 um. At 6 and 7 pitches the pfet takes four and three fingers, and the leaf grows to five and four columns.

.. list-table:: Ports of sable_inv_x2
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A
     - input
     - li1, over the gate contact
   * - Y
     - output
     - li1, the drain strap
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate

sable_nand3_x1
--------------

The sizing study gives each series nfet 0.99 um (0.42 um times the three-device stack factor of 2.35), which is more than the 0.655 um that the pull-down row holds at 8 pitches, so the strategy rule folds the gate. Each nfet becomes two fingers of 0.495 um, and each 0.865 um pfet becomes two fingers of 0.435 um so that both rows hold six fingers on the same six poly lines.

The leaf file gives the stack order C B A from the output, so the poly lines carry C B A A B C. The placer's looped drawing makes the pull-down row two mirrored stacks, Y-C-B-A-VGND, that share VGND in the middle and end in Y at both ends. The two A lines are bridged over the VGND node, the two B lines are joined by the track over the pull-down row, and the two outer C lines loop over the pull-up row. To make room for the track, the bar and the loop, the nfet contacts sit at the bottom of their row and the pull-up row starts 0.11 um above the template's edge, which the narrower pfet fingers allow.

The gate takes 7 columns against the 4 of nand3_1, because its devices are folded, as it did when it was drawn by hand. It draws at 8, 9 and 10 pitches.

.. list-table:: Ports of sable_nand3_x1
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A
     - input
     - li1, over the bridge contact
   * - B
     - input
     - li1, over a B contact
   * - C
     - input
     - li1, the loop contact's pad, reaching down to hold the pin box below the landing limit
   * - Y
     - output
     - li1, on an output strap
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate

sable_nand3_x2
--------------

At X2 each series nfet is 1.98 um, four fingers of 0.495 um, and each pfet 1.73 um, four fingers of 0.435 um, so the strategy rule folds the gate with four chains in each row. The placer's met1 drawing lays the chains as Y-C-B-A-VGND mirrored four times, on twelve lines in the order C B A A B C C B A A B C. The C lines loop over the pull-up row, and C keeps one contact, on the bridge of the two C lines beside the middle output node. The four B lines are contacted one by one and joined by an li1 track over the pull-down row, and the two A bridges by a track over the contact row. The output runs on met1: a strap from each of the three nfet output nodes up to a bar over the pfet contacts, where each pfet output node has an mcon. The strap of the middle output node stands 0.70 um to the left of the node, away from the C contact. The LEF gives the output's met1 as an obstruction.

The gate takes 13 columns against the 8 of nand3_2, whose nfets are two fingers of 0.65 um where this leaf's are four of 0.495 um.

.. list-table:: Ports of sable_nand3_x2
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A, B, C
     - input
     - li1, over a gate contact of each
   * - Y
     - output
     - li1, on an nfet output node's pad
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate

sable_nand3_x4
--------------

At X4 the NAND3 stage would need eight fingers for each device, more than the four that max_fingers allows, so the strategy rule gives it an output buffer: a NAND3 stage at X1, an inner X1 inverter and an X4 output inverter. The inner inverter keeps the function NAND3, so the output stage alone carries the drive. The placer draws the NAND3 stage as sable_nand3_x1 is drawn, the inner inverter with one 0.42 um nfet and one 0.865 um pfet, and the output inverter with four fingers of each. A diffusion break separates the stages, and li1 joins the NAND3 stage's output X0 to the inner inverter's gate contact and the inner inverter's output X1 to the output inverter's.

The gate takes 14 columns, as nand3_4 does.

.. list-table:: Ports of sable_nand3_x4
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A, B, C
     - input
     - li1, on the NAND3 stage as in sable_nand3_x1
   * - Y
     - output
     - li1, the output inverter's drain straps
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate

sable_nor2_x1
-------------

NOR2_X1 has one 0.42 um nfet for each input and a series pair of pfets, each 2.29 um (0.42 um times the two-device stack factor of 2.65 and the P/N ratio of 2.05), which the strategy rule folds into three fingers of 0.765 um. The three B fingers join Y to MID and the three A fingers join MID to VPWR, so the pfet row walks VPWR-A-MID-A-VPWR-A-MID-B-Y-B-MID-B-Y on six lines, and the two nfets sit under the last A line and the first B line. The A lines share one bridge and the B lines another, so no input needs joining. The output joins the two pfet output nodes and the nfet drain on the li1 bar over the nfet row, and MID runs on met1.

The gate takes 7 columns against the 3 of nor2_1, whose pfets are single 1.0 um fingers. The leaf file gives B as the pfet next to the output.

.. list-table:: Ports of sable_nor2_x1
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A, B
     - input
     - li1, over the bridge contact of each
   * - Y
     - output
     - li1, on a pfet output strap
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate

sable_aoi21_x1
--------------

AOI21_X1 pulls Y down through two A1-A2 stacks and a B1 nfet, and up through B1 in series with A1 and A2 in parallel. The stacked nfets are 0.675 um each (0.42 um times the factor of 1.6 for two devices, on the 5 nm grid), more than the 0.655 um that the row holds at 8 pitches, so the strategy rule folds them into two fingers each, widened to 0.42 um. Every pfet is 2.29 um, three fingers of 0.765 um. The placer's walk puts the pfet lines in the order A1 A2 A2 A1 A1 A2 B1 B1 B1 and the nfet row VGND-A2-A1-Y-A1-A2-VGND-B1-Y under the third to seventh lines, so the two stacks are mirrored about an output node. A1 keeps a lone contact and a bridge, joined by an li1 track, A2 a bridge and a lone contact, joined on met1, and B1 one bridge over its three lines. MID runs on met1 over the pfet contacts.

The gate takes 10 columns against the 4 of a21oi_1. The leaf file gives the pins of the nfet stack from the output end, then the lone input, so swapping A1 and B1 there swaps their devices, which is the planted fault below.

.. list-table:: Ports of sable_aoi21_x1
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A1, A2, B1
     - input
     - li1, on or joined to a gate contact's pad of each
   * - Y
     - output
     - li1, on the output bar
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate

The planted fault of the specification's section 3.5 is ``tests/faults/aoi21_swap.patch``. It swaps A1 and B1 in the leaf file, so the drawn cell computes !((B1 & A2) | A1), and the sign-off's two ``[[fault]]`` entries, ``aoi21_swap_lvs`` and ``aoi21_swap_logic``, each require that LVS and the logic check of sable_aoi21_x1 fail on it.

sable_tiehi
-----------

The tie-high cell drives HI from VPWR through a pfet whose gate is an inner node, nh. A diode-connected nfet, with its gate on its own drain, pulls nh to VGND, so the pfet turns on as the supply rises whatever HI does, and the cell has no second state to be held in after a supply ramp. This is the ``tiehi_diode`` circuit that the power-up study recommends (Tie and decap power-up, section Outcome).

Both devices are single fingers of W = 0.42 um and L = 0.15 um on one poly line that crosses both rows, with the sources strapped to the rails in li1. The nfet sits at the bottom of the pull-down row and the pfet at the top of the pull-up row. The gate contact sits low in the row gap and is joined in li1 to the nfet drain. The HI pad runs from the pfet drain down into the gap over the met2 track at x = 0.69 um. The HI pin box sits on the pad 0.51 um below VPWR's centre line, just below the drain. One finger with its two contact columns needs 0.68 um of diffusion, which two columns (0.65 um between the 0.135 um edge margins) cannot hold, so the cell is three columns wide, as conb_1 is. The generator draws the cell at every height from 6 to 10 pitches.

.. list-table:: Ports of sable_tiehi
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - HI
     - output
     - li1, from the pfet drain into the row gap
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate

sable_tielo
-----------

The tie-low cell is the mirror of sable_tiehi. An nfet drives LO to VGND, and its gate is an inner node, nl, which a diode-connected pfet pulls to VPWR. The devices, the columns and the heights are those of sable_tiehi. The gate contact sits high in the row gap, and the LO pad runs from the nfet drain up into the gap over the met2 track at x = 0.69 um. The LO pin box sits 0.51 um above VGND's centre line, just above the drain.

.. list-table:: Ports of sable_tielo
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - LO
     - output
     - li1, from the nfet drain into the row gap
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate

sable_decap_x4
--------------

The decap holds one nfet and one pfet gate capacitor. The gate of the nfet capacitor is HI of a whole tie-high circuit inside the cell, and the gate of the pfet capacitor is LO of a whole tie-low circuit, each as in sable_tiehi and sable_tielo. No capacitor gate is tied to a rail, and the two tie circuits are not cross-coupled, because a cross-coupled tie pair with a decap on its outputs stays off for microseconds after a supply ramp (second review of the plan, case 6.2).

Each row is one diffusion, in which the tie devices share their rail contacts with the capacitor.

.. list-table:: Diffusion rows of sable_decap_x4, left to right
   :header-rows: 1

   * - Row
     - Contact
     - Gate
     - Contact
     - Gate
     - Contact
     - Gate
     - Contact
   * - nfet
     - LO
     - nl
     - VGND
     - HI (plate)
     - VGND
     - nh
     - nh
   * - pfet
     - nl
     - nl
     - VPWR
     - LO (plate)
     - VPWR
     - nh
     - HI

The nl and nh poly lines cross both rows. Each plate reaches its tie output through a poly tab in the row gap, the HI tab rising from the nfet plate near its right end and the LO tab falling from the pfet plate near its left end. LO runs in li1 under the nl gate contact, and HI over the nh gate contact. Each tab passes the end of the other plate, so the gap must hold a plate end (0.13 um), a poly space (0.21 um), a tab end (0.05 um), a gate contact (0.17 um) and the contact's space to pdiff (0.235 um). The gap is therefore 0.795 um tall where the template's is 0.595 um, and the rows give up the difference in the template's ratio. The cell is seven columns wide. The capacitor plates fill the four columns between the centres of the shared rail contacts, and each tie circuit takes one and a half columns, which sets L of the capacitors to 1.56 um.

.. list-table:: Devices of sable_decap_x4 at 8 pitches
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
   * - tie-high pull-up (HI, gate nh)
     - pfet_01v8_hvt
     - 0.88
     - 0.15
   * - tie-high control (diode on nh)
     - nfet_01v8
     - 0.575
     - 0.15
   * - tie-low pull-down (LO, gate nl)
     - nfet_01v8
     - 0.575
     - 0.15
   * - tie-low control (diode on nl)
     - pfet_01v8_hvt
     - 0.88
     - 0.15
   * - nfet capacitor (gate HI)
     - nfet_01v8
     - 0.575
     - 1.56
   * - pfet capacitor (gate LO)
     - pfet_01v8_hvt
     - 0.88
     - 1.56

The tie devices take the full width of their rows, so they are wider than those of sable_tiehi and sable_tielo. The capacitors have 2.2698 um² of gate (0.897 um² nfet and 1.3728 um² pfet) in 8.7584 um² of cell, or 0.259 um² of gate per um² of cell. The kit's decap_4, whose gates are tied straight to the rails, has 1.491 um² of gate in 5.0048 um², or 0.298 um² per um². ``sable_decap_x4.gate_area_um2`` measures the gate area from the drawn capacitor channels, for the decap bench.

The generator draws the cell from 7 to 10 pitches. It refuses 6 pitches, where the rows and the taller gap need 1.645 um between the outer diffusion edges and the template has 1.57 um.

.. list-table:: Rows and capacitor gate area of sable_decap_x4 by height (``pytest tests/test_tie_decap.py``)
   :header-rows: 1

   * - Height (pitches)
     - nfet row (um)
     - pfet row (um)
     - Gate area (um²)
   * - 7
     - 0.44
     - 0.675
     - 1.7394
   * - 8
     - 0.575
     - 0.88
     - 2.2698
   * - 9
     - 0.705
     - 1.09
     - 2.8002
   * - 10
     - 0.84
     - 1.295
     - 3.3306

The decap has no logic, so the sign-off judges it with the bench ``benches/decap_hold.sp`` in place of a logic check. The bench feeds VPWR from the supply through 1 Mohm and reports the inner HI net as a share of vdd, one less the inner LO net as a share of vdd, and the share of the supply left on VPWR. It shows the DC state only. Settling after a supply ramp is the task of the power-up bench, which is not built yet.

.. list-table:: Bench decap_hold on the extracted netlist (``signoff run signoff/sable.toml``, 2026-12-20)
   :header-rows: 1

   * - Figure
     - Limit
     - tt, 1.8 V, 25 C
     - ss, 1.6 V, 100 C
   * - hi_ratio
     - at least 0.9
     - 1
     - 1
   * - lo_margin
     - at least 0.9
     - 1
     - 1
   * - rail_ratio
     - at least 0.999
     - 1
     - 1

sable_antdiode
--------------

The antenna diode is one ``sky130_fd_pr__diode_pw2nd_05v5``, an N+ diffusion in the substrate, with its anode on VNB and its cathode on DIODE. It is two columns wide, the width of the kit's diode_2. The diode fills the pull-down row of the template from 0.135 um inside each slice edge, 0.65 x 0.655 um at 8 pitches (0.42575 um², against the 0.4347 um² that diode_2's LEF gives), and taller at 9 and 10 pitches, where the row is. A column of licons between the two column centres keeps licon.5 from the diode's edges, and an li1 strap carries it to the DIODE pin on the first column's centre.

The geometry core draws the diode as the Magic types ``ndiode`` and ``ndiodec``, which Magic streams out as diffusion under ``areaid.diode`` (81/23) with the N+ implant. The package writes the same layers to its GDS, and the XOR of the ``.mag`` against the GDS is empty. The hand-written schematic ``cells/sable_antdiode.cdl`` reads ``XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5`` with the drawn area and perimeter, which Magic's extraction gives as well. The LEF abstract is ``CLASS CORE ANTENNACELL``, with the drawn diffusion as DIODE's ANTENNADIFFAREA.

The cell has no arc, so the characteriser takes DIODE's capacitance from a charge run: an ideal ramp of 0.1 ns slew on DIODE from 0 to VDD and back, with the charge that its source gives on each edge over VDD (0.629 fF at tt against the 0.878 fF of diode_2). The sign-off's logic check is replaced by the diode bench (Idle and switching energy, section "Antenna diode").

Fill slices
-----------

sable_fill1, sable_fill2 and sable_fill4 are one, two and four columns wide. Each is the slice template with nothing added but a floating poly line 0.15 um wide on each column's centre, over the span of the diffusion rows and their end caps: the met1 and li1 rails with their mcons, the n-well and the hvtp band, the N+ and P+ bands, the npc band, and the VPB and VNB ports. The kit's fills hold no poly, so no fill equals a kit cell in diffusion, poly or met1, which ``tests/test_kitcompare.py`` checks against every kit cell in every orientation, because the sign-off's ``original`` check leaves out cells with no device. Each has a schematic with no device (``cells/sable_fillN.cdl``), a Verilog model with only its supply ports, and a LEF abstract of ``CLASS CORE SPACER``, and the XOR of each ``.mag`` against its GDS is empty. The fills draw at every height of the template, and their bench (``benches/fill_isolation.sp``) shows that none joins VPWR to VGND.

The macro generator pads a row that ends short of the others with fills (Macro, section "Array description"), and the demonstration block takes the three fills as its filler cells.

