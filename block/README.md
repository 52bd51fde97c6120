# SABLE demonstration block

`sable_demo` is a small sky130_fd_sc_hd design with a clock, in which every SABLE row cell is placed and routed beside the kit's cells on the stock sky130hd platform of OpenROAD-flow-scripts. The sign-off's `routed` check reads its routed database and GDS, so the block shows that SABLE's leaves abut kit cells, get their taps and supplies from the flow, and pass DRC and LVS in a real block.

## Design

The logic is an 8-bit LFSR, an 8-bit accumulator that adds the input to the LFSR state, and a flag register, clocked by `clk` with an active-low asynchronous reset `rst_n`. The SABLE instances sit on live nets of that logic.

| Instance | Cell | Connection |
|---|---|---|
| u_nand3 | sable_nand3_x1 | A from `acc[0]`, B from `lfsr[3]`, C from the input `din[5]`; Y drives u_inv |
| u_inv | sable_inv_x2 | Y feeds the flag register through an XOR with `acc[7]` |
| u_tiehi | sable_tiehi | HI enables the LFSR step together with `din[0]` |
| u_tielo | sable_tielo | LO is the accumulator's carry-in |
| u_decap0, u_decap1 | sable_decap_x4 | supply pins only, placed among the logic |
| TAP_* | sable_tap | the block's tap cell, placed by the flow |

The clock period is 10 ns (`constraint.sdc`), with 20% of it for input and output delays. Yosys cannot see through the tie cells, so the logic that they feed is kept.

## Running the flow

`make block` draws the leaves, then runs the flow into `build/block` and prints the figures below from the finished run. The flow's log is `build/block/flow.log`, and its results are under `build/block/results/sky130hd/sable_demo/base`. `NUM_CORES` defaults to what `nproc` gives.

The flow reads SABLE only through the design's `config.mk`:

| Setting | Value | Reason |
|---|---|---|
| ADDITIONAL_LEFS | `lef/sable_*.lef` | the committed abstracts, with antenna areas |
| ADDITIONAL_LIBS | `lib/sable_tt_025C_1v80.lib` | the committed typical Liberty |
| ADDITIONAL_GDS | `build/gds/sable_*.gds` | the layouts that `make layouts` has just drawn |
| TAP_CELL_NAME | sable_tap, on the flow's make command line | The platform's config.mk assigns the kit's tap after the design's config.mk is read, so only the command line takes precedence. |
| DONT_USE_CELLS | and2_0, a2111oi_0, a2111o_1, buf_16, clkdlybuf4s15_1, clkdlybuf4s18_1 | The platform's GDS of these six cells differs from the kit's, and a buf_16 placed by the resizer failed Magic's licon.8a in the routed check (SABLE architecture, section Demonstration block). They are kept out of the netlist, and the platform's GDS is streamed as it is. |
| PRE_FLOORPLAN_TCL, POST_PDN_TCL | `keep_sable.tcl` | The floorplan step removes dead logic, which takes the decap because it drives no net. Every SABLE instance is marked dont_touch, which also keeps the spare gates' masters through resizing. |
| PRE_PDN_TCL | `release_sable.tcl` | global_connect skips instances marked dont_touch, so the mark is cleared while the power grid step connects VPWR, VGND, VPB and VNB, and set again after it. |
| CORE_UTILIZATION, PLACE_DENSITY, OR_SEED | 40, 0.60, 1 | a small block with a fixed seed |

No file of the platform is edited. The block has no macro, so every row runs the full core width and the flow's tapcell step (taps 14 um apart in a checkerboard) places taps in every row. The outer rows get taps 13.8 um apart, and each inner row shares its wells with the rows above and below, whose taps reach it. Magic's full rule set, with its latch-up rules LU.2 and LU.3, runs on the routed block in the sign-off's `routed` check.

## Antennas

SABLE's LEF files give ANTENNAGATEAREA on every input and ANTENNADIFFAREA on every output, and the flow's antenna repair after global routing and its check after detailed routing read them. In the two-core `.ci/run` at commit "Keep the small DEF case as text, because the ignore list hides .def files", `check_antennas -verbose` on the final database listed u_nand3/A with a partial ratio of 0.10 on mcon, which is one mcon cut (0.0289 um²) over the pin's 0.279 um² of gate.

## Figures

The figures come from `python3 -m sable.block build/block`, which reads the routed DEF and netlist, the flow's logs and its final reports, and writes `build/block/figures.json`. `tests/test_block.py` compares the cell area and utilisation with the flow's own area report and the worst slack with a second OpenSTA run on the routed netlist and its parasitics.

| Figure | Value |
|---|---|
| sable_tap | 27 |
| sable_inv_x2 | 1 |
| sable_nand3_x1 | 1 |
| sable_tiehi | 1 |
| sable_tielo | 1 |
| sable_decap_x4 | 2 |
| kit cells in the netlist | 80 |
| kit fill cells | 189 |
| core area | 2041.96 um² |
| cell area, fill excluded | 1133.59 um² |
| utilisation | 55.51% |
| worst setup slack at tt (1.8 V, 25 C), 10 ns clock | 4.93 ns |
| antenna violations before repair, after repair, on the routed block | 0, 0, 0 |

Run: `make` on 2026-12-20 at commit "List the macro in the sign-off with its tap fault, and record the macro plan's review rows", in which the flow took 128 s, after sable_nand3_x1's Y and C pins moved. The run before that move, a two-core `.ci/run` at commit "Keep the small DEF case as text, because the ignore list hides .def files", gave 195 fill cells and 4.95 ns, and the same other figures.
