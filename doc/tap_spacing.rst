Tap spacing
===========

Every row of a SABLE array carries a sable_tap slice at least every 65 columns (29.9 um), and the first and last taps of a row lie within half that spacing, 14.95 um, of the row's ends. The spacing comes from Magic's latch-up rules, from the contacts that sable_tap draws and from the diffusion rows of the slice template. ``sable/rules.py`` computes it from the rule file when it loads the file, and its ``tap_columns`` function places the taps of a row. In a macro, the generator keeps the same two conditions but puts each tap on a leaf boundary, never inside a leaf (Macro, section "Taps"). You can print the derivation and the taps of any row with::

    python3 -m sable.cli tap-spacing --row 66

Latch-up rules
--------------

Magic checks latch-up only in its full rule set (``drc style drc(full)``). The rules are two layers of the ``drc`` style in the ``cifoutput`` section of the kit's ``sky130A.tech``, which the ``drc`` section flags under its ``(full)`` variant. The p-tap rule grows its contact area in 17 steps of 0.84 um and a last step of 0.635 um, and the n-tap rule in 11 steps of 1.27 um and a last step of 0.945 um. The first and last steps read::

     # Check latchup rule (15um minimum from tap LICON center to any
     # non-tap diffusion.  Note that to count as a tap, the diffusion
     # must be contacted to LI

     templayer ptap_reach psc,mvpsc
     and-not dnwell
     # grow total is 15um.  grow in 0.84um increments to ensure that
     # no nwell ring is crossed
     grow 840
     and-not nwell,dnwell
     grow 635
     and-not nwell,dnwell

     templayer ptap_missing *ndiff,*mvndiff
     and-not dnwell
     and-not ptap_reach

     templayer ntap_reach nsc,mvnsc
     grow 1270
     and nwell,pnp
     grow 945
     and nwell,pnp

     templayer ntap_missing *pdiff,*mvpdiff
     and-not pwell_in_dnwell
     and-not ntap_reach

     cifmaxwidth ptap_missing 0 bend_illegal \
        "N-diff distance to P-tap must be < 15.0um (LU.2)"
     cifmaxwidth ntap_missing 0 bend_illegal \
        "P-diff distance to N-tap must be < 15.0um (LU.3)"

.. list-table:: What the two rules measure
   :header-rows: 1

   * - 
     - LU.2
     - LU.3
   * - Tap
     - p-tap, tied to VGND
     - n-tap, tied to VPWR
   * - Shape that is grown
     - contact area of the p-tap (Magic's ``psubdiffcont``)
     - contact area of the n-tap (Magic's ``nsubdiffcont``)
   * - Total grow
     - 14.915 um
     - 14.915 um
   * - Region the grow stays in
     - outside every n-well
     - inside the n-well
   * - Diffusion that must lie inside the grown area
     - N-diffusion and its contacts
     - P-diffusion and its contacts

The grown shape is the contact area, not the tap diffusion around it. When Magic reads a GDS file, it makes that area from the licon cuts that sit on tap, li1 and the tap's implant, and it merges cuts no more than 0.17 um apart into one area, so the n-tap's column of cuts is one contact area. From a single 0.17 um cut, a grow of 14.915 um ends 15 um from the cut's centre, which is the 15 um of the rule. The rule file gives this distance as ``latchup_um`` and the cut as ``tap_contact_um``. Transistor channels are not diffusion in these rules, but the source and drain diffusion beside them is, and any part of it outside the grown area is an error. The edge of a diffusion that lies farthest from the taps must therefore be inside the reach.

Magic's grow moves every edge of a shape outwards, so a grown rectangle stays a rectangle with square corners. Each step is clipped to the tap's own well before the next one, so the reach never jumps an n-well (0.84 um is the least n-well width) or the gap between two n-wells (1.27 um is the least n-well space). Within one well band, a diffusion is reached when its x distance and its y distance from the contact area are each at most 14.915 um. The distance that counts is the larger of the two, not the straight-line distance.

Tap contacts and diffusion rows
-------------------------------

sable_tap draws one 0.17 um cut for the p-tap in the pull-down row and a column of 0.17 um cuts for the n-tap in the pull-up row, placed by ``tap_strips`` in ``sable/rules.py``, which the slice's generator and the derivation both call. Both are centred on the slice's 0.46 um column, from x = 0.145 um to x = 0.315 um. Every leaf must keep its N-diffusion inside the template's pull-down row and its P-diffusion inside the pull-up row, so the farthest diffusion in y lies at an edge of those rows. A test compares the contact positions that the derivation uses with the drawn slice at every height from 6 to 10 pitches.

.. list-table:: Tap contacts and the diffusion they must reach, in um from the slice's bottom edge (``python3 -m sable.cli tap-spacing``)
   :header-rows: 1

   * - Height (pitches)
     - Tap
     - Contact y
     - Diffusion row y
     - Farthest diffusion in y, own row
     - Farthest diffusion in y, mirrored neighbour
   * - 6
     - p-tap
     - 0.38 to 0.55
     - 0.235 to 0.655
     - 0.145
     - 1.035
   * - 6
     - n-tap
     - 1.42 to 1.59
     - 1.25 to 1.805
     - 0.215
     - 1.24
   * - 7
     - p-tap
     - 0.43 to 0.6
     - 0.235 to 0.755
     - 0.195
     - 1.185
   * - 7
     - n-tap
     - 1.64 to 1.81
     - 1.35 to 2.145
     - 0.335
     - 1.6
   * - 8
     - p-tap
     - 0.495 to 0.665
     - 0.235 to 0.89
     - 0.26
     - 1.385
   * - 8
     - n-tap
     - 1.705 to 2.215
     - 1.485 to 2.485
     - 0.27
     - 1.74
   * - 9
     - p-tap
     - 0.56 to 0.73
     - 0.235 to 1.02
     - 0.325
     - 1.58
   * - 9
     - n-tap
     - 1.77 to 2.62
     - 1.615 to 2.825
     - 0.205
     - 1.885
   * - 10
     - p-tap
     - 0.63 to 0.8
     - 0.235 to 1.155
     - 0.395
     - 1.785
   * - 10
     - n-tap
     - 2.01 to 2.86
     - 1.75 to 3.165
     - 0.305
     - 2.19

Every y distance is far inside the 14.915 um grow. Because the grow is square, a diffusion at the top of the pull-down row is reached as far along the row as one level with the p-tap contact, and only the distance along the row sets the spacing.

Spacing between two taps
------------------------

Take two taps S apart, centre to centre. Their contact areas are S - 0.17 um apart, and the diffusion farthest from both can lie halfway between them, (S - 0.17 um)/2 from each. Both contacts reach it when (S - 0.17 um)/2 is at most 14.915 um, which gives S of at most 30.0 um. The largest whole number of 0.46 um columns within that is 65 columns, 29.9 um, and the diffusion halfway between two such taps is then 0.05 um inside the reach of each. Because ``latchup_um`` is measured from the centre of one cut and the slice's contact is one cut centred on its column, the contact size cancels out, and the spacing is twice ``latchup_um`` rounded down to whole columns.

The p-tap and the n-tap give the same 65 columns at every height, because both contacts are one cut wide at the same x and both rules grow by 14.915 um. Neither tap binds more than the other within a row. Which of them sets the spacing depends on the row's place in the array, as the next sections show.

Row ends
--------

The first tap of a row has its centre at most half the spacing, 14.95 um, from the row's start. Its contact area then begins at most 14.865 um from the start, so its reach ends at least 0.05 um beyond the row's start, and any diffusion between the row's start and the tap is reached. The last tap lies within 14.95 um of the row's end in the same way. ``tap_columns`` places the fewest taps that meet these two conditions with no two neighbouring taps more than 65 columns apart, and centres each tap in an equal share of the row. One tap therefore covers a row of up to 65 columns, and in a row of exactly 65 columns it sits in column 32, at the limit at both ends. A row that is one column longer needs two taps.

.. list-table:: Tap columns of some rows, counted from 0 at the row's start, taps included in the row (``python3 -m sable.cli tap-spacing``)
   :header-rows: 1

   * - Row (columns)
     - Taps in columns
   * - 64
     - 32
   * - 65
     - 32
   * - 66
     - 16, 49
   * - 130
     - 32, 97
   * - 131
     - 21, 65, 109

Mirrored rows
-------------

An array mirrors every second row in y, so neighbouring rows share a rail and the well band under it. The bottom row (row 0) stands the right way up with VGND at its bottom edge. Rows 0 and 1 share the VPWR rail and one n-well, rows 1 and 2 share the VGND rail and the substrate band between their n-wells, and so on up the array.

.. list-table:: Well bands of an array of mirrored rows
   :header-rows: 1

   * - Band
     - Rows whose diffusion and taps it holds
     - Rule
   * - Substrate below the bottom row
     - the bottom row alone
     - LU.2
   * - n-well of rows 0 and 1
     - rows 0 and 1
     - LU.3
   * - Substrate of rows 1 and 2
     - rows 1 and 2
     - LU.2
   * - Each further shared band
     - the two rows beside its rail
     - LU.2 or LU.3
   * - Band above the top row
     - the top row alone
     - LU.3 when the array has an odd number of rows, LU.2 when it has an even number

A tap's reach fills its well band in y, because the farthest diffusion of the mirrored neighbour lies at most 2.19 um from the contact (table above). A tap therefore reaches the diffusion of the neighbouring row exactly as far along the row as the diffusion of its own row. Each row's taps meet the spacing on their own, so in a shared band either row's taps reach every diffusion of both rows. When you remove a tap of an inner row, the taps of the row that shares each of its bands still reach all of its diffusion, and Magic reports no error. That is why a removed inner-row tap is not a fault.

The two outer bands belong to one row each, and only that row's taps reach them. The spacing must hold with one row's taps alone, and this is the case only in the outer rows, so the outer rows set it. In the bottom row the binding tap is the p-tap (LU.2). In the top row it is the n-tap (LU.3) when the array has an odd number of rows and the p-tap when it has an even number. Both give the same 65 columns. The planted fault removes a tap of the bottom row, which leaves diffusion of the bottom row beyond every remaining p-tap.

The substrate is continuous beyond the ends of the rows, so the LU.2 reach also passes around the ends of an n-well. In a short array the p-taps of the second row can therefore reach the bottom row. In the Magic run below, a bottom row of 12 columns with no tap shows no error, because the p-tap of the row above reaches it around both ends of the shared n-well. The planted fault needs rows long enough that a removed bottom-row tap leaves diffusion out of every reach, which the fault's own run shows.

Magic run
---------

``test_magic_latchup_rules`` in ``tests/test_tap_spacing.py`` draws flat arrays at 8 pitches from sable_tap and sable_inv_x2, with bare slices over the columns that no leaf takes, and runs Magic's full rule set on each of them in one Magic start. Inverters fill each row up to its ends, and where two taps are compared, one inverter lies over the midpoint between them. The run takes about 6 s. These are the latch-up errors that it reported with ``PYTHONPATH=$PWD python3 -m pytest -q tests/test_tap_spacing.py``.

.. list-table:: Latch-up errors in Magic's full rule set
   :header-rows: 1

   * - Case
     - Array
     - Errors
   * - between_fit
     - taps 65 columns apart
     - none
   * - between_past
     - taps 66 columns apart
     - LU.2, LU.3
   * - one_tap_fit
     - a row of 65 columns with one tap in column 32
     - none
   * - one_tap_past
     - a row of 66 columns with one tap in column 32
     - LU.2, LU.3
   * - placed_shorter
     - a row of 64 columns with its tap from ``tap_columns``
     - none
   * - placed_longer
     - a row of 66 columns with its taps from ``tap_columns``
     - none
   * - inner_removed
     - three rows of 66 columns, middle row without its tap in column 49
     - none
   * - bottom_removed
     - three rows of 66 columns, bottom row without its tap in column 49
     - LU.2
   * - top_removed
     - three rows of 66 columns, top row without its tap in column 49
     - LU.3
   * - short_bottom_row
     - two rows of 12 columns, bottom row without a tap
     - none
   * - square_fit
     - diffusion whose corner is 14.915 um from a contact area in both x and y, for each tap
     - none
   * - square_past
     - the same diffusion 5 nm longer in x and y
     - LU.2, LU.3

The square cases confirm both the reach of 14.915 um from the contact area and the square corner of the grow, because the straight-line distance to the reached corner is 21.1 um.

Figures
-------

.. list-table:: Tap spacing from the rule file (``python3 -m sable.cli tap-spacing``)
   :header-rows: 1

   * - Quantity
     - Value
   * - Latch-up distance from the centre of a 0.17 um cut (``latchup_um``)
     - 15 um
   * - Grow of each contact area in LU.2 and LU.3
     - 14.915 um
   * - Largest centre-to-centre spacing
     - 30.0 um
   * - Tap spacing (``tap_spacing_um``)
     - 65 columns, 29.9 um, for the p-tap and the n-tap at every height
   * - First and last tap centre from the row's ends
     - at most 14.95 um (first tap in columns 0 to 32)
