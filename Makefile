# SABLE build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/sable.toml
CELLS = sable_tap sable_inv_x2 sable_nand3_x1 sable_nand3_x2 sable_nand3_x4 sable_nor2_x1 sable_aoi21_x1 sable_tiehi sable_tielo sable_decap_x4 \
        sable_antdiode sable_fill1 sable_fill2 sable_fill4
MACROS = sable_spare sable_char sable_char_x2 sable_char_x4 sable_char_nor sable_char_diode sable_fill_abut
CHAR = sable_char sable_char_x2 sable_char_x4 sable_char_nor sable_char_diode
# the nearest sky130_fd_sc_hd cell of each spare gate, which the kit bench measures beside it
KIT = sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nand3_2 sky130_fd_sc_hd__nand3_4 \
      sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__a21oi_1
# the kit's decaps, which the decap bench measures beside sable_decap_x4
KIT_DECAPS = sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_8

# Run a recipe and report its time, so that CI prints the time of each step.
timed = @start=$$(date +%s); $(1) && echo "make: $@ took $$(( $$(date +%s) - start )) s"

.PHONY: all install layouts verilog xor extract characterize leakage energy macro-models sizing kit block views test pytest signoff clean

all: characterize leakage energy macro-models verilog sizing kit block

# install the package and its test tools once
install: build/.installed
build/.installed: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

# draw every leaf into build/gds, build/mag and build/lef, and generate each macro into build/macro
layouts: install
	$(call timed,$(PYTHON) -m sable.cli build --out build --lef build/lef $(CELLS) $(MACROS))

# write the Verilog models into build/verilog, with delays from the committed typical Liberty
verilog: install
	$(call timed,$(PYTHON) -m sable.characterize.verilog build/verilog --liberty lib/sable_tt_025C_1v80.lib)

# compare each .mag streamed by Magic with the package's own GDS
xor: layouts
	$(call timed,$(PYTHON) -m sable.xor --mag build/mag --gds build/gds $(CELLS) \
	    && $(PYTHON) -m sable.xor --mag build/macro --gds build/macro $(MACROS))

# write the extracted netlists that characterisation, the benches and the kit bench read
extract: xor
	$(call timed,$(SIGNOFF) extract $(CONFIG) $(CELLS) $(MACROS) $(KIT) $(KIT_DECAPS))

# characterise the extracted netlists at both corners, the leaves into build/lib and the
# characterisation arrays, gate by gate on their parts, into build/macro, on every core the process may use
characterize: extract
	$(call timed,$(PYTHON) -m sable.characterize --out build/lib --extracted build/extracted --lef build/lef \
	    --macro-dir build/macro $(addprefix --macro ,$(CHAR)) $(CELLS))

# run the leakage bench on the extracted leaves at both corners with its estimate from single-device
# sweeps and its sensitivity run, into build/leakage; the default macro's leakage is read from it
leakage: extract
	$(call timed,$(PYTHON) -m sable.leakage run --out build/leakage --extracted build/extracted)

# measure the switching energy of every logic leaf into build/switching, sable_decap_x4 with the
# kit's decap_4 and decap_8 into build/decap, sable_antdiode into build/antdiode, and the ties and the
# decap under a supply ramp into build/powerup_bench, at both corners
energy: extract
	$(call timed,$(PYTHON) -m sable.switching --out build/switching --extracted build/extracted \
	    && $(PYTHON) -m sable.decap_bench --out build/decap --extracted build/extracted \
	    && $(PYTHON) -m sable.antdiode_bench --out build/antdiode --extracted build/extracted \
	    && $(PYTHON) -m sable.powerup run --out build/powerup_bench --extracted build/extracted)

# assemble each macro's Liberty from the characterisation array's and its leakage from the leakage
# bench's leaves, and write the macros' Verilog into build/macro
macro-models: characterize leakage
	$(call timed,$(PYTHON) -m sable.macro_models $(addprefix --char ,$(CHAR)) --macro-dir build/macro $(MACROS))

# rerun the sizing study into build/sizing; python3 -m sable.sizing alone renews the committed figures
sizing: install
	$(call timed,$(PYTHON) -m sable.sizing build/sizing/sizing.json)

# measure each spare gate beside its nearest kit cell at both corners into build/kit
kit: extract
	$(call timed,$(PYTHON) -m sable.kit_bench --out build/kit --extracted build/extracted)

# place and route the demonstration block into build/block with the stock sky130hd platform
# The tap cell goes on the command line, because the platform's config.mk assigns its own after the design's.
FLOW_HOME ?= $(error FLOW_HOME must name OpenROAD-flow-scripts' flow folder)
NUM_CORES ?= $(shell nproc)
block: layouts
	rm -rf build/block && mkdir -p build/block
	$(PYTHON) -m sable.cli instance sable_spare --module sable_demo_spare --driven r01_c007_A --out build/block/spare
	$(call timed,$(MAKE) --no-print-directory -C build/block -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk SABLE_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/block \
	    TAP_CELL_NAME=sable_tap NUM_CORES=$(NUM_CORES) > build/block/flow.log 2>&1 \
	    || { tail -n 40 build/block/flow.log; exit 1; })
	$(PYTHON) -m sable.block build/block

# copy rebuilt abstracts, Liberty and models over the committed ones
views: layouts characterize leakage macro-models
	cp build/lef/*.lef lef/
	cp $(MACROS:%=build/macro/%.lef) macros/
	cp build/lib/*.lib lib/
	cp $(foreach macro,$(MACROS),build/macro/$(macro)_*.lib) macros/
	cp build/macro/*.v macros/
	$(PYTHON) -m sable.characterize.verilog build/verilog --liberty lib/sable_tt_025C_1v80.lib
	cp build/verilog/*.v cells/

pytest: all
	$(call timed,$(PYTHON) -m pytest -q)

# run the sign-off, then print the default macro's DC bench times from its run folders
signoff: pytest
	$(call timed,$(SIGNOFF) run $(CONFIG))
	@grep -h '^spare_dc:' build/signoff/sable/spec/spare_dc/*/command.log

test: signoff

clean:
	rm -rf build
