# SABLE demonstration block

`sable_demo` is a small sky130_fd_sc_hd design with a clock, in which every SABLE row cell and the default macro sable_spare are placed and routed beside the kit's cells, and SABLE's fills fill every gap of its rows, on the stock sky130hd platform of OpenROAD-flow-scripts. The sign-off's `routed` check reads its routed database and GDS, so the block shows that SABLE's leaves abut kit cells, get their taps and supplies from the flow, that the macro gets its supply from the platform's power grid and its tie links from the router, and that all of it passes DRC and LVS in a real block.

## Design

The logic is an 8-bit LFSR, an 8-bit accumulator that adds the input to the LFSR state, and a flag register, clocked by `clk` with an active-low asynchronous reset `rst_n`. The SABLE instances sit on live nets of that logic.

| Instance | Cell | Connection |
|---|---|---|
| u_nand3 | sable_nand3_x1 | A from `acc[0]`, B from `lfsr[3]`, C from the input `din[5]`; Y drives u_inv |
| u_inv | sable_inv_x2 | Y feeds the flag register through an XOR with `acc[7]` |
| u_nand3_x2 | sable_nand3_x2 | A from `acc[1]`, B from `lfsr[4]`, C from the input `din[6]`; Y into the flag register's XOR |
| u_nand3_x4 | sable_nand3_x4 | A from `acc[2]`, B from `lfsr[5]`, C from the input `din[7]`; Y into the flag register's XOR |
| u_nor2 | sable_nor2_x1 | A from `acc[3]`, B from `lfsr[7]`; Y into the flag register's XOR |
| u_aoi21 | sable_aoi21_x1 | A1 from `acc[4]`, A2 from `lfsr[0]`, B1 from the input `din[1]`; Y into the flag register's XOR |
| u_tiehi | sable_tiehi | HI enables the LFSR step together with `din[0]` |
| u_tielo | sable_tielo | LO is the accumulator's carry-in |
| u_decap0, u_decap1 | sable_decap_x4 | supply pins only, placed among the logic |
| u_antdiode | sable_antdiode | DIODE on the input `din[2]`, which also feeds the accumulator |
| TAP_* | sable_tap | the block's tap cell, placed by the flow |
| u_spare.u_sable_spare | sable_spare | the default instance, wrapped in `sable_demo_spare`; r01_c007_A from `lfsr[6]`, r01_c007_Y into the flag register's XOR, r01_c000_Y into the LFSR step's enable; every other spare input on a sable_tielo LO pin of its own row by a link of its own |

The clock period is 10 ns (`constraint.sdc`), with 20% of it for input and output delays. Yosys cannot see through the tie cells or the macro, so the logic that they feed is kept.

The wrapper `sable_demo_spare` is the macro's default instance with one input made a port. `make block` writes it into `build/block/spare/sable_demo_spare.v` with

```sh
python3 -m sable.cli instance sable_spare --module sable_demo_spare --driven r01_c007_A --out build/block/spare
```

In that instance every spare input is tied in its gate's state of least leakage, which is low for every gate of the default macro, so the 94 inputs other than r01_c007_A sit on the five sable_tielo LO pins, one net for each row of gates, and the 11 antenna diode pins are left open. The nand3 that drives r01_c000_Y has all three inputs low, so the enable reads 1. The wrapper's other 38 outputs are left open in `sable_demo`.

## Running the flow

`make block` draws the leaves and the macro, writes the macro's wrapper, then runs the flow into `build/block` and prints the figures below from the finished run. The flow's log is `build/block/flow.log`, and its results are under `build/block/results/sky130hd/sable_demo/base`. `NUM_CORES` defaults to what `nproc` gives.

The flow reads SABLE only through the design's `config.mk`:

| Setting | Value | Reason |
|---|---|---|
| VERILOG_FILES | `block/sable_demo.v`, `build/block/spare/sable_demo_spare.v` | the block and the macro's wrapper |
| ADDITIONAL_LEFS | `lef/sable_*.lef`, `macros/sable_spare.lef` | the committed abstracts, with antenna areas |
| ADDITIONAL_LIBS | `lib/sable_tt_025C_1v80.lib`, `macros/sable_spare_tt_025C_1v80.lib` | the committed typical Liberty files of the leaves and of the macro |
| ADDITIONAL_GDS | `build/gds/sable_*.gds`, `build/macro/sable_spare.gds` | the layouts that `make layouts` has just drawn |
| FILL_CELLS | sable_fill1, sable_fill2, sable_fill4 | The flow's filler step fills every gap of the rows with SABLE's fills. The platform sets its own only where the design sets none. |
| TAP_CELL_NAME | sable_tap, on the flow's make command line | The platform's config.mk assigns the kit's tap after the design's config.mk is read, so only the command line takes precedence. |
| DONT_USE_CELLS | and2_0, a2111oi_0, a2111o_1, buf_16, clkdlybuf4s15_1, clkdlybuf4s18_1 | The platform's GDS of these six cells differs from the kit's, and a buf_16 placed by the resizer failed Magic's licon.8a in the routed check (SABLE architecture, section Demonstration block). They are kept out of the netlist, and the platform's GDS is streamed as it is. |
| PRE_FLOORPLAN_TCL, POST_PDN_TCL | `keep_sable.tcl` | The floorplan step removes dead logic, which takes the decap because it drives no net. Every SABLE instance is marked dont_touch, which also keeps the spare gates' masters through resizing. |
| PRE_PDN_TCL | `release_sable.tcl` | global_connect skips instances marked dont_touch, so the mark is cleared while the power grid step connects VPWR, VGND, VPB and VNB, and set again after it. |
| MACRO_PLACEMENT_TCL | `place_spare.tcl` | The macro is placed FIXED in R0 with its lower-left corner on the core's, before the tapcell step. |
| MACRO_PLACE_HALO | 2 2 | The flow runs its macro placer even when every macro is placed, and the placer stops with MPL-0006 when a macro and its halo do not fit the core. The platform's 40 um halo makes the macro 114.04 um wide. A 2 um halo equals the halo of the platform's macro power grid. |
| CORE_UTILIZATION, PLACE_DENSITY, OR_SEED | 40, 0.60, 1 | a small block with a fixed seed |

No file of the platform is edited. The core area follows from CORE_UTILIZATION, and `place_spare.tcl` reads the core's corner from the floorplan, so the placement holds if the logic grows.

The flow's tapcell step cuts every row that the macro and a 2 um halo cover and places taps 14 um apart in a checkerboard in each row piece, but none in a piece shorter than 14 um. The macro's left and bottom edges lie on the core's, so each cut row keeps only its piece to the right of the macro, which is 34.04 um long. The rows above the macro run the full core width. The outer rows get taps 13.8 um apart, and each inner row shares its wells with the rows above and below, whose taps reach it. Magic's full rule set, with its latch-up rules LU.2 and LU.3, runs on the routed block in the sign-off's `routed` check.

The platform's power grid reaches the macro only through its met5 stripes, which run across the core at a 27.2 um pitch for each supply, the first VSS stripe centred 13.6 um above the core's bottom edge and the first VDD stripe 13.6 um above that. The macro is 30.60 um tall, so one stripe of each supply crosses both of its met4 straps, and the platform's macro grid drops a via4 where a stripe crosses the strap of its own supply. The core grid's met1 rails stop at the macro's halo. One of the core grid's met4 stripes, the VSS stripe at x 14.95 um, comes down over the macro as far as the met5 stripe that it joins, which the macro's abstract allows, because it obstructs no met4 outside its straps. The flow inserts no buffer on the tie nets, so no setting is needed to keep them whole, and the figures below check that each tie net holds only the macro's own pins.

## Antennas

SABLE's LEF files give ANTENNAGATEAREA on every input and ANTENNADIFFAREA on every output and on the antenna diode's DIODE, and the flow's antenna repair after global routing and its check after detailed routing read them. The repair found no violation, so it inserted no diode: `python3 -m sable.block` counts the kit's diode cells in the routed DEF, and finds none, so the flow's own choice of cell (the platform's sky130_fd_sc_hd__diode_2) was never used. The block's one antenna diode is u_antdiode, on `din[2]`. In the two-core `.ci/run` at commit "Keep the small DEF case as text, because the ignore list hides .def files", `check_antennas -verbose` on the final database listed u_nand3/A with a partial ratio of 0.10 on mcon, which is one mcon cut (0.0289 um²) over the pin's 0.279 um² of gate.

## Figures

The figures of this section and the next are from the run of `make block` within `make test` on 2026-12-21, on eight cores. They come from `python3 -m sable.block build/block`, which reads the routed DEF and netlist, the flow's logs and its final reports, and writes `build/block/figures.json`. `tests/test_block.py` compares the cell area and utilisation with the flow's own area report and the worst slack with a second OpenSTA run on the routed netlist and its parasitics, with the Liberty files that the flow's final report read. The core area is the bounding box of the rows, which the flow cuts around the macro, so it equals the flow's core.

| Figure | Value |
|---|---|
| sable_tap | 50 |
| sable_inv_x2 | 1 |
| sable_nand3_x1 | 1 |
| sable_nand3_x2 | 1 |
| sable_nand3_x4 | 1 |
| sable_nor2_x1 | 1 |
| sable_aoi21_x1 | 1 |
| sable_tiehi | 1 |
| sable_tielo | 1 |
| sable_decap_x4 | 2 |
| sable_antdiode | 1 |
| sable_spare | 1 |
| kit cells in the netlist | 81 |
| kit fill cells | 0 |
| sable_fill1, sable_fill2, sable_fill4 placed by the flow's filler step | 61, 57, 438 |
| core area | 4879.68 um² |
| cell area, fill excluded, macro included | 2322.23 um² |
| utilisation | 47.59% |
| worst setup slack at tt (1.8 V, 25 C), 10 ns clock | 4.82 ns |
| antenna violations before repair, after repair, on the routed block | 0, 0, 0 |
| diodes that the flow's antenna repair inserted | none |

## Macro figures

The macro's figures come from the routed DEF (`6_final.def`), which is the text form of the routed database. The via4 cuts are those of the special nets' vias that lie wholly on a strap, with every cut of an array via counted and a via written twice at one place counted once. Each strap is the strap of the macro's LEF (`macros/sable_spare.lef`), moved by the instance's placement and orientation. The reader fails on a strap without a via4 cut, and on a cut that lies partly on a strap. A pin counts as routed when its net has routing, and a tie net that reaches any pin outside the macro is reported.

| Figure | Value |
|---|---|
| placement of u_spare.u_sable_spare | (1.38, 2.72) um, R0 (DEF N), FIXED, lower-left corner on the core's |
| pins routed | 102 of 156 |
| spare inputs routed | 95 of 95 (94 tie links and r01_c007_A) |
| tie pins routed | 5 LO pins, no HI pin |
| antenna diode pins routed | 0 of 11, which the default instance leaves open |
| spare gate outputs routed | 2 (r01_c007_Y, r01_c000_Y) |
| pins outside the macro on a tie net | none |
| via4 cuts on the VPWR strap (x 9.32 to 10.92 um) | 1, from the VDD stripe at y 29.92 um |
| via4 cuts on the VGND strap (x 25.88 to 27.48 um) | 1, from the VSS stripe at y 16.32 um |

Run: `make block NUM_CORES=3` on 2026-12-21, with sable_nor2_x1 and sable_aoi21_x1 in the block and in the default macro, in which the flow took 65 s on three cores.

Earlier runs: `taskset -c 0,1 make block NUM_CORES=2` on 2026-12-21 at commit "Drop the ties from the characterisation array, let each transient's step grow to a thousandth of its window, commit the default instance, and describe the macro models", in which the flow took 183 s on two cores with the macro's own typical Liberty, gave 41 taps, 321 fill cells, a core of 4414.23 um², 48.29% utilisation and a worst slack of 4.86 ns, with the macro of 135 signal pins, 87 of them routed, and one via4 cut on each strap. An earlier run at commit "Place the default spare macro in the demonstration block, route its tie links and three spare pins, and count the via4 cuts on its met4 straps", which read a Liberty assembled from the leaves' typical tables in place of the macro's own, gave the same placement, pins and via4 cuts, 329 fill cells and 4.87 ns, and the sign-off's `routed` check passed on it with 2010 devices matched in LVS. The last run without the macro, `make` on 2026-12-20 at commit "List the macro in the sign-off with its tap fault, and record the macro plan's review rows", gave 27 taps, 80 kit cells, 189 fill cells, a core of 2041.96 um², 55.51% utilisation and a worst slack of 4.93 ns.
