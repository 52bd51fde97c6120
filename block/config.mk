# SABLE demonstration block on the stock sky130hd platform
export DESIGN_NAME = sable_demo
export DESIGN_NICKNAME = sable_demo
export PLATFORM = sky130hd

export VERILOG_FILES = $(SABLE_ROOT)/block/sable_demo.v $(SABLE_ROOT)/build/block/spare/sable_demo_spare.v
export SDC_FILE = $(SABLE_ROOT)/block/constraint.sdc

# SABLE's views reach the flow only here
export ADDITIONAL_LEFS = $(wildcard $(SABLE_ROOT)/lef/sable_*.lef) $(SABLE_ROOT)/macros/sable_spare.lef
export ADDITIONAL_LIBS = $(SABLE_ROOT)/lib/sable_tt_025C_1v80.lib $(SABLE_ROOT)/macros/sable_spare_tt_025C_1v80.lib
export ADDITIONAL_GDS = $(wildcard $(SABLE_ROOT)/build/gds/sable_*.gds) $(SABLE_ROOT)/build/macro/sable_spare.gds

# Keep out the six cells whose platform GDS differs from the kit's, because the
# routed block is checked against the kit's rules on the platform's GDS.
export DONT_USE_CELLS += sky130_fd_sc_hd__and2_0 sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__a2111o_1 \
    sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# Fill every gap of the rows with SABLE's own fills, which the platform's FILL_CELLS ?= leaves to the design
export FILL_CELLS = sable_fill1 sable_fill2 sable_fill4

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1

# Keep every SABLE instance through dead-logic removal and resizing, and release
# it only while the power grid step connects its supply pins
export PRE_FLOORPLAN_TCL = $(SABLE_ROOT)/block/keep_sable.tcl
export PRE_PDN_TCL = $(SABLE_ROOT)/block/release_sable.tcl
export POST_PDN_TCL = $(SABLE_ROOT)/block/keep_sable.tcl

# Place the default spare macro at the core's lower-left corner
export MACRO_PLACEMENT_TCL = $(SABLE_ROOT)/block/place_spare.tcl
# Give the macro placer a halo that fits the core, because it checks even a placed macro
export MACRO_PLACE_HALO = 2 2
