# rowbase build

CELLS := rb_tap rb_fill_1 rb_tiehi rb_tielo rb_inv_1 rb_inv_4 rb_buf_2 rb_nand2_1 rb_aoi21_1 rb_fill_2 rb_fill_4 rb_decap_4 rb_antenna

MAGIC := magic -dnull -noconsole -rcfile tech/rowbase.magicrc
SIGNOFF := signoff
OPENROAD := openroad -no_init -exit
PYTHON := $(or $(PYTHON_EXE),python3)
TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

CORNERS := typ_1p20V_25C slow_1p08V_125C

# the user's design, the flow's utilisation target, and the folders of the block on each library
RB_TOP ?= rb_block
RB_RTL ?= block/rtl/comparator_parity.v
RB_UTILISATION ?= 70
BLOCK_DIR ?= build/block
KIT_BLOCK_DIR ?= build/kit_block
export RB_TOP RB_RTL RB_UTILISATION

# Write the settings of a step into a stamp file, a line for each field
# between bars, only when they change. A target made with other settings is
# then older than its stamp and is made again.
write_stamp = $(shell mkdir -p $(dir $(1)) && printf '%s\n' '$(2)' | tr '|' '\n' > $(1).new && \
    { cmp -s $(1).new $(1) && rm $(1).new || mv $(1).new $(1); })

# stamp each netlist with the top, the RTL files and their checksums
DESIGN_STAMP := top $(RB_TOP)|rtl $(RB_RTL)|$(shell cksum $(RB_RTL) 2>/dev/null | tr '\n' '|')
$(call write_stamp,$(BLOCK_DIR)/design.stamp,$(DESIGN_STAMP))
$(call write_stamp,$(KIT_BLOCK_DIR)/design.stamp,$(DESIGN_STAMP))

# stamp each routed block with the utilisation target
FLOW_STAMP := utilisation $(RB_UTILISATION)
$(call write_stamp,$(BLOCK_DIR)/flow.stamp,$(FLOW_STAMP))
$(call write_stamp,$(KIT_BLOCK_DIR)/flow.stamp,$(FLOW_STAMP))

GDS := $(CELLS:%=build/gds/%.gds)
CELL_LEF := $(CELLS:%=build/lef/cells/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/rowbase_%.lib)
CHAR_SOURCES := char/char.tcl char/cells.tcl char/liberty.tcl char/ngspice.tcl char/pool.tcl
KIT_CELLS := sg13g2_inv_1 sg13g2_tiehi sg13g2_tielo sg13g2_fill_1 sg13g2_nand2_1 sg13g2_a21oi_1 sg13g2_buf_2 sg13g2_inv_4 \
    sg13g2_fill_2 sg13g2_fill_4 sg13g2_decap_4 sg13g2_antennanp
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
DATASHEETS := $(CELLS:%=build/datasheets/cells/%.md)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all cells char datasheets synth block block-sweep block-timing views test unit signoff kit-tie pin-access \
    antenna-areas readiness kit-block clean

all: cells build/lef/rowbase.lef char datasheets synth block

cells: $(GDS)

char: $(LIBS) $(VERILOG)

datasheets: $(DATASHEETS)

synth: $(BLOCK_DIR)/mapped.v

block: $(BLOCK_DIR)/final.gds

# draw one cell; the .mag is written beside the GDS
build/gds/%.gds: layout/cells/%.tcl layout/template.tcl tech/rowbase.magicrc
	@mkdir -p build/gds build/mag
	$(MAGIC) $< > build/mag/$*.log 2>&1 || { cat build/mag/$*.log; exit 1; }
	@grep -q "rowbase: wrote build/mag/$*.mag" build/mag/$*.log || { cat build/mag/$*.log; echo "make: magic did not finish $*"; exit 1; }

# Magic's abstract of one cell
build/lef/cells/%.lef: build/gds/%.gds layout/lef.tcl
	@mkdir -p build/lef/cells
	RB_CELLS=$* $(MAGIC) layout/lef.tcl > build/lef/cells/$*.log 2>&1 || { cat build/lef/cells/$*.log; exit 1; }
	@test -s $@ || { cat build/lef/cells/$*.log; echo "make: magic wrote no LEF for $*"; exit 1; }

build/lef/rowbase.lef: $(CELL_LEF) layout/lef_post.tcl tech/rb_site.lef
	tclsh layout/lef_post.tcl tech/rb_site.lef $@ $(CELL_LEF)

# netlists with parasitics, from signoff's own extraction
$(EXTRACTED) &: $(GDS) $(CELLS:%=netlist/%.cdl) signoff/rowbase.toml
	@mkdir -p build/extracted
	$(SIGNOFF) extract signoff/rowbase.toml $(CELLS)

# the kit's nearest cells, extracted the same way
$(KIT_EXTRACTED) &: signoff/rowbase.toml
	@mkdir -p build/extracted
	$(SIGNOFF) extract signoff/rowbase.toml $(KIT_CELLS)

# each cell beside its nearest kit cell
$(DATASHEETS) &: $(EXTRACTED) $(KIT_EXTRACTED) build/lef/rowbase.lef char/datasheet.tcl char/spice_read.tcl \
        char/liberty_read.tcl $(CHAR_SOURCES) \
        benches/kit_tie_level.tcl benches/tie_level.sp benches/decap_dc.sp
	tclsh char/datasheet.tcl build/datasheets/cells $(CELLS)

# Liberty of one corner
build/lib/rowbase_%.lib: $(EXTRACTED) build/lef/rowbase.lef $(CHAR_SOURCES)
	RB_CELLS="$(CELLS)" tclsh char/char.tcl $*

# Verilog models from the typical Liberty
$(VERILOG) &: build/lib/rowbase_typ_1p20V_25C.lib char/verilog.tcl char/liberty_read.tcl
	tclsh char/verilog.tcl $< build/verilog

# the block's RTL mapped onto rowbase cells
SYNTH := block/synth.tcl block/mapped_check.tcl block/platform.tcl block/results.tcl tech/util.tcl \
    char/liberty_read.tcl

$(BLOCK_DIR)/mapped.v: $(BLOCK_DIR)/design.stamp $(RB_RTL) $(SYNTH) block/platform/rowbase.tcl \
        build/lib/rowbase_typ_1p20V_25C.lib
	@mkdir -p $(BLOCK_DIR)
	RB_PLATFORM=rowbase RB_MAPPED=$@ yosys -c block/synth.tcl > $(BLOCK_DIR)/synth.log 2>&1 || \
	    { tail -n 30 $(BLOCK_DIR)/synth.log; exit 1; }
	@grep "^synth:" $(BLOCK_DIR)/synth.log

# placed and routed block
BLOCK_FLOW := block/flow.tcl block/helpers.tcl block/platform.tcl block/results.tcl tech/util.tcl
BLOCK_OUTPUTS := $(BLOCK_DIR)/final.def $(BLOCK_DIR)/final.odb $(BLOCK_DIR)/unreachable_pins.txt \
    $(BLOCK_DIR)/flow.results
ROWBASE_FLOW := RB_PLATFORM=rowbase RB_NETLIST=$(BLOCK_DIR)/mapped.v

$(BLOCK_OUTPUTS) &: build/lef/rowbase.lef $(BLOCK_DIR)/mapped.v $(BLOCK_DIR)/flow.stamp $(BLOCK_FLOW) \
        block/platform/rowbase.tcl tech/tracks.tcl
	$(ROWBASE_FLOW) RB_BLOCK_OUT=$(BLOCK_DIR) $(OPENROAD) block/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1 || \
	    { tail -n 30 $(BLOCK_DIR)/flow.log; exit 1; }
	@grep "^flow:" $(BLOCK_DIR)/flow.log

# the flow at every utilisation target from 70%, a run folder each
block-sweep: build/lef/rowbase.lef $(BLOCK_DIR)/mapped.v $(BLOCK_FLOW) block/platform/rowbase.tcl tech/tracks.tcl \
        block/sweep.tcl
	$(ROWBASE_FLOW) tclsh block/sweep.tcl

# worst input to output delay and leakage of the routed block at both corners
block-timing: $(BLOCK_DIR)/final.odb $(BLOCK_DIR)/flow.results $(LIBS) block/timing.tcl block/helpers.tcl \
        block/platform.tcl block/results.tcl block/platform/rowbase.tcl tech/util.tcl char/liberty_read.tcl
	@RB_BLOCK_OUT=$(BLOCK_DIR) $(OPENROAD) block/timing.tcl > $(BLOCK_DIR)/timing.log 2>&1; status=$$?; \
	grep "^timing:" $(BLOCK_DIR)/timing.log; exit $$status

# the routed layout with every cell's own GDS in place of its abstract
$(BLOCK_DIR)/final.gds: $(BLOCK_DIR)/final.def $(GDS) block/merge_gds.py tech/kit_layers.py
	$(PYTHON) block/merge_gds.py --def $(BLOCK_DIR)/final.def --lef $(TECH_LEF) \
	    --lef build/lef/rowbase.lef --gds-dir build/gds --out $@

# at least two Metal2 access points on every signal pin, in N and FS rows
pin-access: build/lef/rowbase.lef checks/pin_access.tcl checks/pin_access_report.tcl tech/tracks.tcl \
        tech/util.tcl
	@mkdir -p build/checks
	@$(OPENROAD) checks/pin_access.tcl > build/checks/pin_access.log 2>&1; status=$$?; \
	grep -E '^(pin_access:|cell |rb_)' build/checks/pin_access.log; exit $$status

# gate and diffusion areas of every signal pin, the LEF against the GDS
antenna-areas: build/lef/rowbase.lef $(GDS) checks/antenna_areas.py
	@$(PYTHON) checks/antenna_areas.py --lef build/lef/rowbase.lef --gds-dir build/gds --cells "$(CELLS)"


# the same block on the kit's library: mapping, the flow at RB_UTILISATION, the sweep and timing
$(KIT_BLOCK_DIR)/mapped.v: $(KIT_BLOCK_DIR)/design.stamp $(RB_RTL) $(SYNTH) block/platform/sg13g2.tcl
	@mkdir -p $(KIT_BLOCK_DIR)
	RB_PLATFORM=sg13g2 RB_MAPPED=$@ yosys -c block/synth.tcl > $(KIT_BLOCK_DIR)/synth.log 2>&1 || \
	    { tail -n 30 $(KIT_BLOCK_DIR)/synth.log; exit 1; }
	@grep "^synth:" $(KIT_BLOCK_DIR)/synth.log

KIT_FLOW := RB_PLATFORM=sg13g2 RB_NETLIST=$(KIT_BLOCK_DIR)/mapped.v

$(KIT_BLOCK_DIR)/final.odb $(KIT_BLOCK_DIR)/flow.results &: $(KIT_BLOCK_DIR)/mapped.v $(KIT_BLOCK_DIR)/flow.stamp \
        $(BLOCK_FLOW) block/platform/sg13g2.tcl
	$(KIT_FLOW) RB_BLOCK_OUT=$(KIT_BLOCK_DIR) $(OPENROAD) block/flow.tcl > $(KIT_BLOCK_DIR)/flow.log 2>&1 || \
	    { tail -n 30 $(KIT_BLOCK_DIR)/flow.log; exit 1; }
	@grep "^flow:" $(KIT_BLOCK_DIR)/flow.log

kit-block: $(KIT_BLOCK_DIR)/final.odb $(KIT_BLOCK_DIR)/flow.results $(BLOCK_FLOW) block/platform/sg13g2.tcl \
        block/sweep.tcl block/timing.tcl char/liberty_read.tcl
	$(KIT_FLOW) RB_SWEEP_OUT=$(KIT_BLOCK_DIR) RB_SWEEP_TARGETS="60 65 70 75 80 85 90 95 100" tclsh block/sweep.tcl
	@RB_BLOCK_OUT=$(KIT_BLOCK_DIR) $(OPENROAD) block/timing.tcl > $(KIT_BLOCK_DIR)/timing.log 2>&1; \
	    status=$$?; grep "^timing:" $(KIT_BLOCK_DIR)/timing.log; exit $$status

# Check the routed block for a shuttle. A failed report is moved aside, so that
# the next make runs the check again.
READINESS := checks/readiness.tcl checks/readiness_report.tcl checks/readiness_layout.py checks/readiness_density.py \
    tech/kit_layers.py \
    tech/util.tcl

$(BLOCK_DIR)/readiness.md: $(BLOCK_DIR)/final.odb $(BLOCK_DIR)/final.gds $(BLOCK_DIR)/unreachable_pins.txt $(READINESS)
	@rm -f $(BLOCK_DIR)/readiness.failed.md
	@RB_BLOCK_OUT=$(BLOCK_DIR) RB_CELLS="$(CELLS)" $(OPENROAD) checks/readiness.tcl > $(BLOCK_DIR)/readiness.log 2>&1; \
	status=$$?; grep "^readiness:" $(BLOCK_DIR)/readiness.log; \
	if [ $$status -ne 0 ] && [ -f $@ ]; then mv $@ $(BLOCK_DIR)/readiness.failed.md; fi; exit $$status

readiness: $(BLOCK_DIR)/readiness.md

# committed copies of the generated views
views: all $(BLOCK_DIR)/readiness.md
	@mkdir -p lef lib verilog
	cp build/lef/rowbase.lef lef/rowbase.lef
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	@mkdir -p docs/cells
	cp $(DATASHEETS) docs/cells/
	cp $(BLOCK_DIR)/readiness.md docs/readiness.md

# the tie bench on the kit's tie cells and on rowbase's, extracted the same way
kit-tie: $(EXTRACTED) $(KIT_EXTRACTED)
	tclsh benches/kit_tie_level.tcl

unit: all $(KIT_BLOCK_DIR)/mapped.v
	tclsh tests/all.tcl

signoff: all
	$(SIGNOFF) run signoff/rowbase.toml

# run the unit tests and the whole sign-off even when the first fails
test: all $(KIT_BLOCK_DIR)/mapped.v
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory pin-access || status=1; \
	$(MAKE) --no-print-directory antenna-areas || status=1; \
	$(MAKE) --no-print-directory readiness || status=1; \
	$(MAKE) --no-print-directory kit-block || status=1; \
	$(SIGNOFF) run signoff/rowbase.toml || status=1; \
	exit $$status

clean:
	rm -rf build
