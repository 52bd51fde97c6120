# Rule file whose 10-pitch table is not listed

# Give every length in um. The loader converts each to whole nm and refuses any value off the 5 nm grid.
pitch_um = 0.34
column_um = 0.46
met2_offset_um = 0.23
rail_um = 0.48
grid_um = 0.005
min_width_um = 0.42

# Choose the slice height in met1 pitches
default_height_pitches = 8
heights_pitches = [6, 7, 8, 9]

# max_fingers is the smallest value with which NAND3_X2 folds and NAND3_X4 needs the output
# buffer at 8 pitches, with the sizing below (Sizing study, section "Choice of max_fingers").
# The same value holds at every height.
max_fingers = 4

# Derive the tap spacing from the latch-up rule
# LU.2 and LU.3 of Magic's full rule set grow each contacted tap by 14.915 um from the edge of its
# 0.17 um contact, which is latchup_um = 15 um from the contact centre. The tap contact is centred
# on the tap slice's column, so two taps S apart leave the diffusion farthest from both halfway
# between them, S/2 - 0.085 um from the nearer contact edge. That must not exceed 15 - 0.085 um,
# so S is at most 30 um. rules.py takes the largest whole number of 0.46 um columns within it,
# 65 columns or 29.9 um.
latchup_um = 15
tap_contact_um = 0.17
tap_spacing_um = "derived"

# Keep the sizing equal to the sizing study's benches/sizing/sizing.json
# A stack factor of "none" is one that no width reaches, and no gate may use it.
[sizing]
pn_ratio = 2.05
stack_n = { 2 = 1.6, 3 = 2.35, 4 = 3.75 }
stack_p = { 2 = 2.65, 3 = 8.35, 4 = "none" }

# Place the rows and implants at each height
# Edges are in um from the cell's bottom edge. At 8 pitches they are the kit's unithd edges. At every
# height, ndiff_bottom lies 0.235 um above the bottom rail's centre line, pdiff_top 0.235 um below the
# top rail's centre line, and the rows are 0.595 um apart. The rest of the height is split between the
# rows as 0.655 (nfet) to 1.00 (pfet), with the nfet row rounded down to 5 nm and the pfet row taking
# the remainder, except that neither row is narrower than 0.42 um (the other row takes the remainder).
# The other edges keep their 8-pitch offsets from their row: nsdm_top = ndiff_top + 0.125,
# npc_bottom = ndiff_top + 0.085, npc_top = ndiff_top + 0.455, psdm_bottom = pdiff_bottom - 0.13,
# nwell_bottom = pdiff_bottom - 0.18 and hvtp_bottom = pdiff_bottom - 0.235. The outer edges are not
# listed, because they follow the height: nwell and psdm end 0.19 um above the slice, hvtp at its top,
# and nsdm starts 0.19 um below it. rules.height_tables_toml() writes these tables, and the loader
# refuses a table that breaks the rule.

[height.6]
ndiff_bottom = 0.235
ndiff_top = 0.655
pdiff_bottom = 1.25
pdiff_top = 1.805
nwell_bottom = 1.07
nsdm_top = 0.78
psdm_bottom = 1.12
hvtp_bottom = 1.015
npc_bottom = 0.74
npc_top = 1.11

[height.7]
ndiff_bottom = 0.235
ndiff_top = 0.755
pdiff_bottom = 1.35
pdiff_top = 2.145
nwell_bottom = 1.17
nsdm_top = 0.88
psdm_bottom = 1.22
hvtp_bottom = 1.115
npc_bottom = 0.84
npc_top = 1.21

[height.8]
ndiff_bottom = 0.235
ndiff_top = 0.89
pdiff_bottom = 1.485
pdiff_top = 2.485
nwell_bottom = 1.305
nsdm_top = 1.015
psdm_bottom = 1.355
hvtp_bottom = 1.25
npc_bottom = 0.975
npc_top = 1.345

[height.9]
ndiff_bottom = 0.235
ndiff_top = 1.02
pdiff_bottom = 1.615
pdiff_top = 2.825
nwell_bottom = 1.435
nsdm_top = 1.145
psdm_bottom = 1.485
hvtp_bottom = 1.38
npc_bottom = 1.105
npc_top = 1.475

[height.10]
ndiff_bottom = 0.235
ndiff_top = 1.155
pdiff_bottom = 1.75
pdiff_top = 3.165
nwell_bottom = 1.57
nsdm_top = 1.28
psdm_bottom = 1.62
hvtp_bottom = 1.515
npc_bottom = 1.24
npc_top = 1.61
