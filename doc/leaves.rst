Leaves
======

Every leaf is drawn by its own generator in ``sable/leaves/`` on the slice template of ``sable/template.py``, which reads the rule file. The template gives each slice its met1 and li1 rails (VGND at the bottom, VPWR at the top), one mcon per column on each rail, the n-well, the hvtp band and the outline. A logic leaf adds the N+ and P+ implant bands, the npc band of its gate contacts, and the VPB and VNB ports. At 8 pitches these are the edges of the kit's ``unithd`` cells, so the leaves abut sky130_fd_sc_hd cells.

The leaves use the general sky130 rules, not the relaxed rules that the kit's cells take inside their ``areaid.sc`` marker. You will therefore see a contact-to-gate space of 0.055 um (licon.11) where the kit's cells have 0.05 um, and diffusion kept 0.135 um from each slice edge, half of the 0.27 um diffusion space (difftap.3), so that any two leaves abut.

.. list-table:: Leaves at 8 pitches (areas from ``signoff run signoff/sable.toml``, 2026-12-20)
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

sable_tap
---------

The tap slice ties the substrate to VGND through a P+ tap in the pull-down row, and the n-well to VPWR through an N+ tap in the pull-up row. Each tap is a strip 0.19 um wide, one licon column wide plus 10 nm on each side. Under the taps the slice swaps the implants: P+ over the P+ tap and N+ over the N+ tap, with 0.38 um bands of the other implant at the slice's top and bottom edges so that the bands of its neighbours continue. The swapped bands end 0.38 um, the least implant space, from the neighbours' bands of the same kind. The slice has only the VPWR and VGND ports, as the kit's tap has. Its schematic has no device, because the taps are wires in LVS.

The tap strips span the implant bands in other positions than the kit's tap does, so the slice differs from tapvpwrvgnd_1 in its tap layer. The sign-off's ``original`` check does not compare cells with no device, so ``tests/test_kitcompare.py`` compares the slice with every kit cell.

sable_inv_x2
------------

The X2 inverter has two fingers in each row, on three contact columns: the outer columns are sources strapped to the rails in li1, and the middle column is the drain, strapped in li1 from the pull-down row to the pull-up row as the output Y. The contact columns sit at the least pitch that the general rules allow (a 0.17 um contact, 0.055 um to each gate, a 0.15 um gate), which fills three columns exactly. Both gates are joined by poly in the gap between the rows, and one gate contact in the npc band carries the input A.

The device widths come from the sizing study and the fingers from the strategy rule (Sizing study, sections "Results beside the reference paper" and "Choice of max_fingers"): two nfet fingers of 0.42 um and two pfet fingers of 0.865 um. The generator refuses a height at which the strategy rule asks for other fingering, as it does at 6 pitches.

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

The poly lines carry the inputs in the order C B A A B C. The pull-down row is two mirrored series stacks, VGND-A-B-C-Y, that share VGND in the middle and end in Y at both ends, so only those three nodes are contacted and the inner nodes of each stack are uncontacted diffusion. In the pull-up row every node is contacted, alternating Y and VPWR. The two A lines are bridged in poly over the VGND node, where one gate contact in the row gap carries A. The two B lines each have a gate contact in the row gap, joined by an li1 track that runs over the pull-down row above the VGND contact. The two outer C lines run up past the pull-up row and are joined by a poly loop under the top rail, with one gate contact at the left end. The Y drains are joined by an li1 bar between the row gap and the pull-up row. To make room for the track, the bar and the loop, the nfet contacts sit at the bottom of their row and the pull-up row starts 0.11 um above the template's edge, which the narrower pfet fingers allow.

The gate takes 7 columns against the 4 of nand3_1, because its devices are folded. Its area is 8.7584 um² against 5.0048 um² (``signoff run signoff/sable.toml``, 2026-12-20). The generator draws at 8, 9 and 10 pitches. It refuses 6 pitches, where the strategy rule gives three nfet fingers, and 7 pitches, where the C loop does not fit under the top rail.

.. list-table:: Ports of sable_nand3_x1
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A
     - input
     - li1, over the bridge contact, on the fourth column centre
   * - B
     - input
     - li1, over the left B contact, on the third column centre
   * - C
     - input
     - li1, over the loop contact, on the first column centre
   * - Y
     - output
     - li1, the drain bar, on the fourth column centre
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate
