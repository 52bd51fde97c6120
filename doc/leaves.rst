Leaves
======

Every leaf is drawn by its own generator in ``sable/leaves/`` on the slice template of ``sable/template.py``, which reads the rule file. The template gives each slice its met1 and li1 rails (VGND at the bottom, VPWR at the top), one mcon per column on each rail, the n-well, the hvtp band and the outline. A logic leaf adds the N+ and P+ implant bands, the npc band of its gate contacts, and the VPB and VNB ports. At 8 pitches these are the edges of the kit's ``unithd`` cells, so the leaves abut sky130_fd_sc_hd cells.

The LEF abstract of a leaf gives each input pin the channel area of the gates that its net reaches (ANTENNAGATEAREA), and each output pin the area of the diffusion that its net reaches, less the gate channels (ANTENNADIFFAREA). The LEF writer finds the net from the pin's label by connectivity over the drawn shapes, which join where they touch on one layer and across the layers of a contact.

Each signal pin is a 0.17 um li1 box on a column centre, in a column of its own. The macro drops a stub on it: an mcon, a 0.32 x 0.26 um met1 landing, a via and a met2 stub. The box sits where that landing keeps 0.14 um (m1.2) from both met1 rails and from every other landing, so its centre lies at least 0.51 um from each rail's centre line. ``tests/test_pins.py`` checks this at every height that each leaf draws, and runs Magic's full rule set on each leaf at 8 pitches beside a tap slice, with a stub on every pin: Magic finds no error.

.. list-table:: Pin box centres at 8 pitches, x by y in um (``pytest tests/test_pins.py -s``, 2026-12-20)
   :header-rows: 1

   * - Cell
     - Pins
   * - sable_inv_x2
     - A 0.23 by 1.16, Y 0.69 by 1.16
   * - sable_nand3_x1
     - C 0.23 by 2.21, B 1.15 by 1.06, A 1.61 by 1.06, Y 2.07 by 1.40
   * - sable_tiehi
     - HI 0.69 by 2.21
   * - sable_tielo
     - LO 0.69 by 0.51

The tap and the decap have no signal pin.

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
     - li1, the loop contact's pad, on the first column centre; at 8 pitches the pad reaches 0.14 um down past the contact to hold the pin box below the landing limit
   * - Y
     - output
     - li1, the drain bar, on the fifth column centre
   * - VPWR, VGND
     - supply
     - met1 rails
   * - VPB, VNB
     - body
     - n-well, substrate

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
