# trimsizer: the flow, target by target.
#   make          build every cell with all its checks and views
#   make test     run the tests (CI: .ci/run)
# Everything generated lands in build/ (git-ignored); committed views in
# lib/, reports in reports/, datasheets in docs/cells/.

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

B        := build
TS_ROOT  := $(CURDIR)
export TS_ROOT

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
NETGEN   := netgen -batch
KLAYOUT  := klayout
TCLSH    := tclsh
KLDRC    := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
# every rule group of the kit deck that applies to cells: front end, back
# end, grid, and floating metal (the hs cells pass it too)
KLFLAGS  := -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2

HS_LEF   := $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
HS_TLEF  := $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
HS_GDS   := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds

TECH_SRC := tech/template.tcl
GEN_SRC  := $(wildcard gen/*.tcl) $(TECH_SRC)
SIZING   := $(wildcard sizing/*.tcl)
CDL      := $(wildcard cdl/*.cdl)

.PHONY: all setup list-cells platform cells drc lvs sim xor views char update-views datasheets block reports shortfalls release test clean
.DELETE_ON_ERROR:

all: platform cells drc lvs sim xor views block reports shortfalls

# Tools come with the machine; nothing is installed.  setup says what is missing.
setup:
	@$(TCLSH) tech/setup.tcl

list-cells:
	@$(TCLSH) gen/list.tcl

# 1. the template agrees with the sky130hs platform (LEF, tech LEF, GDS)
platform: $(B)/tech/platform.ok
$(B)/tech/platform.ok: $(TECH_SRC) tech/platform.tcl tech/platform_gds.drc
	@mkdir -p $(B)/tech
	$(TCLSH) tech/platform.tcl $(B)/tech
	@touch $@

# 2. paint, save, GDS and extract every cell (one Magic session); pex/ holds
#    the extraction every bench reads (R and C, gen/build.tcl), pexc/ and
#    pexrc/ both views for reports/extraction.md
cells: $(B)/cells.ok
$(B)/cells.ok: $(B)/tech/platform.ok $(GEN_SRC) $(SIZING)
	TS_PEX_BOTH=1 $(MAGIC) gen/build.tcl < /dev/null > $(B)/cells.log 2>&1 || { grep -A8 ERROR $(B)/cells.log; exit 1; }
	@grep '^built' $(B)/cells.log
	@touch $@

# 3. DRC: Magic drc(full) and the kit's KLayout deck on every cell between
#    hs taps and on the two-row abutment array
drc: $(B)/drc/magic.ok $(B)/drc/klayout.ok
$(B)/drc/magic.ok: $(B)/cells.ok checks/arrange.tcl
	@mkdir -p $(B)/drc
	$(MAGIC) checks/arrange.tcl < /dev/null > $(B)/drc/arrange.log 2>&1 || { tail $(B)/drc/arrange.log; exit 1; }
	@grep 'magic drc(full) total' $(B)/drc/arrange.log
	@awk '$$1=="total" && $$2!=0 {exit 1}' $(B)/drc/magic.txt || { cat $(B)/drc/magic.txt; exit 1; }
	@touch $@
$(B)/drc/klayout.ok: $(B)/drc/magic.ok checks/lyrdb.tcl
	cd $(B)/drc && $(KLAYOUT) -b -r $(KLDRC) -rd input=arrangements.gds -rd top_cell=arrangements \
	    -rd report=klayout.lyrdb $(KLFLAGS) > klayout.log 2>&1
	$(TCLSH) checks/lyrdb.tcl $(B)/drc/klayout.lyrdb $(B)/drc/klayout.txt
	@touch $@

# 4. LVS against the hand-written schematics
lvs: $(B)/lvs_out/lvs.ok
$(B)/lvs_out/lvs.ok: $(B)/cells.ok checks/lvs.tcl $(CDL)
	@mkdir -p $(B)/lvs_out
	$(NETGEN) source checks/lvs.tcl > $(B)/lvs.log 2>&1 || { tail $(B)/lvs.log; exit 1; }
	@grep '^lvs:' $(B)/lvs.log
	@! grep -q FAIL $(B)/lvs_out/summary.txt || { grep FAIL $(B)/lvs_out/summary.txt; exit 1; }
	@touch $@

# 5. post-layout simulation against the Verilog model: row cells at tt and
#    ss, converters at tt and ss (function, full swing) and reported at
#    ss -40 C
sim: $(B)/sim/rowcells.ok $(B)/sim/lscells.ok $(B)/sim/wellplan.ok $(B)/kitls/kitls.ok $(B)/sim/pexc/pexc.ok $(B)/sim/points.ok $(B)/sim/hspeers.ok
$(B)/sim/rowcells.ok: $(B)/cells.ok sim/bench.tcl sim/postlayout.tcl sim/function.tcl lib/trimsizer.v
	$(TCLSH) sim/postlayout.tcl row tt ss
	@touch $@
$(B)/sim/lscells.ok: $(B)/cells.ok sim/bench.tcl sim/postlayout.tcl sim/function.tcl lib/trimsizer.v
	$(TCLSH) sim/postlayout.tcl ls tt ss -report ss_m40
	@touch $@
# the same bench at tt on the extraction with parasitic C only, for
# reports/extraction.md (what the resistance changes)
$(B)/sim/pexc/pexc.ok: $(B)/cells.ok sim/bench.tcl sim/postlayout.tcl sim/function.tcl lib/trimsizer.v
	TS_PEX=$(CURDIR)/$(B)/pexc TS_OUT=$(CURDIR)/$(B)/sim/pexc $(TCLSH) sim/postlayout.tcl row tt
	TS_PEX=$(CURDIR)/$(B)/pexc TS_OUT=$(CURDIR)/$(B)/sim/pexc $(TCLSH) sim/postlayout.tcl ls tt
	@touch $@
# row cells at tt at more points for reports/rowcells.md and the goal
# row_vs_hs: input slew 70 and 300 ps, 10 fF and 4 and 16 times the cell's
# own input capacitance
POINTS := $(B)/sim/s70/points.ok $(B)/sim/s300/points.ok
$(B)/sim/points.ok: $(POINTS)
	@touch $@
$(POINTS): $(B)/sim/s%/points.ok: $(B)/sim/rowcells.ok
	TS_OUT=$(CURDIR)/$(B)/sim/s$* $(TCLSH) sim/postlayout.tcl row tt -slew $* -loads "10 fo4 fo16" -period 3
	@touch $@
# the row cells' sky130hs peers extracted from the platform GDS as ours are
# and run on the same bench (tt, 50 ps, 5 and 10 fF)
$(B)/sim/hspeers.ok: sim/hspeers.tcl sim/kitls_extract.tcl sim/bench.tcl sim/function.tcl gen/pexcheck.tcl gen/cells.tcl
	$(TCLSH) sim/hspeers.tcl
	@touch $@
# the well plan's measurement (DCVS: VDDL pfet body at VPB vs at VDDL)
$(B)/sim/wellplan.ok: $(B)/cells.ok sim/wellplan.tcl sim/bench.tcl sim/function.tcl lib/trimsizer.v
	$(TCLSH) sim/wellplan.tcl
	@touch $@
# the peer: the kit's level shifter from its netlist and its extracted GDS
$(B)/kitls/kitls.ok: sim/kitls.tcl sim/kitls_extract.tcl sim/bench.tcl gen/pexcheck.tcl
	$(TCLSH) sim/kitls.tcl tt ss ss_m40
	@touch $@

# 6. no cell equals a kit cell (KLayout XOR of diff, poly, li1, met1)
xor: $(B)/xor/xor.ok
$(B)/xor/xor.ok: $(B)/cells.ok checks/xor.drc checks/xor.tcl
	$(TCLSH) checks/xor.tcl
	@touch $@

# 7. library views: LEF from the geometry records, Liberty from one ngspice
#    session per cell and corner (parallel under make -j), Verilog with the
#    tt Liberty's delays.  Built in build/views; `make update-views` copies
#    them to lib/ (committed; the tests compare the two byte for byte).
CORNERS   := tt_025C_1v80 ss_100C_1v80 tt_025C_1v26
CHAR_RES  := $(patsubst %,$(B)/char/%.tcl,$(shell $(TCLSH) char/list.tcl))
VIEW_LIBS := $(patsubst %,$(B)/views/trimsizer__%.lib,$(CORNERS))
CHAR_SRC  := char/char.tcl char/run.tcl char/corners.tcl gen/cells.tcl sim/bench.tcl sim/function.tcl

views: lib/trimsizer.v $(B)/views/trimsizer.lef $(B)/views/lefcheck.ok char

char: $(VIEW_LIBS) reports/characterisation.md

lib/trimsizer.v: char/verilog.tcl char/corners.tcl char/libread.tcl gen/cells.tcl $(wildcard lib/trimsizer__tt_*.lib)
	$(TCLSH) char/verilog.tcl $@

$(B)/views/trimsizer.lef: $(B)/cells.ok char/lef.tcl char/corners.tcl gen/cells.tcl
	$(TCLSH) char/lef.tcl $@
$(B)/views/lefcheck.ok: $(B)/views/trimsizer.lef char/lefcheck.tcl char/lefpins.rb
	$(TCLSH) char/lefcheck.tcl $< $(B)/views/lefcheck.txt
	@touch $@

# one job per <corner>/<cell>
$(B)/char/%.tcl: $(B)/cells.ok $(CHAR_SRC) | lib/trimsizer.v
	$(TCLSH) char/run.tcl $(subst /, ,$*)
$(B)/views/trimsizer__%.lib: $(CHAR_RES) char/liberty.tcl
	$(TCLSH) char/liberty.tcl $* $@
reports/characterisation.md: $(VIEW_LIBS) char/report.tcl
	$(TCLSH) char/report.tcl > $@

# after a sizing change: copy the regenerated views into lib/ (committed)
update-views: $(B)/views/trimsizer.lef $(VIEW_LIBS)
	cp $^ lib/
	$(TCLSH) char/verilog.tcl lib/trimsizer.v

datasheets: $(B)/cells.ok lib/trimsizer.lef $(wildcard lib/trimsizer__*.lib) char/datasheet.tcl char/render.rb
	$(TCLSH) char/datasheet.tcl docs/cells

# 8. the routed two-domain block: OpenROAD place and route, OpenSTA at tt,
#    the merged GDS, Magic drc(full) and the kit's KLayout deck, netgen LVS
#    (block/run.tcl; reports/block.md is written whether or not it passes)
BLOCK_SRC := $(wildcard block/*.tcl block/*.v block/*.sdc block/*.drc)
block: $(B)/block/block.ok
$(B)/block/block.ok: $(B)/cells.ok $(BLOCK_SRC) $(SIZING) $(CDL) char/lef.tcl char/liberty.tcl \
		checks/lyrdb.tcl $(wildcard lib/trimsizer__tt_025C_1v80.lib lib/trimsizer__tt_025C_1v26.lib)
	$(TCLSH) block/run.tcl; s=$$?; $(TCLSH) block/report.tcl > reports/block.md; exit $$s
	@touch $@

# 10. the sizing loop (loop/), not part of `make`: its results are committed
#     in sizing/.  make size CELL=<cell> [NOCACHE=1]; make -j8 size-all
SIZE_CELLS = $(shell $(TCLSH) loop/size.tcl -list)
.PHONY: size size-all size-start
size:
	@test -n "$(CELL)" || { echo "usage: make size CELL=<cell> [NOCACHE=1]"; exit 2; }
	$(TCLSH) loop/size.tcl $(CELL) $(if $(NOCACHE),-nocache)
size-start:
	@mkdir -p $(B)/loop && $(TCLSH) loop/size.tcl -stamp > $(B)/loop/start
size-cell-%: | size-start
	@$(TCLSH) loop/size.tcl $* $(if $(NOCACHE),-nocache)
size-all: $(addprefix size-cell-,$(SIZE_CELLS))
	@$(TCLSH) loop/size.tcl -summary $$(cat $(B)/loop/start) | tee $(B)/loop/summary.txt
	$(TCLSH) reports/sizing.tcl $(B)/loop/summary.txt > reports/sizing.md

# 9. reports
reports: reports/rowcells.md reports/levelshifters.md reports/extraction.md
reports/rowcells.md: $(B)/sim/rowcells.ok $(B)/sim/points.ok $(B)/sim/hspeers.ok reports/rowcells.tcl reports/goals.tcl
	$(TCLSH) reports/rowcells.tcl > $@
reports/extraction.md: $(B)/sim/rowcells.ok $(B)/sim/lscells.ok $(B)/sim/pexc/pexc.ok reports/extraction.tcl
	$(TCLSH) reports/extraction.tcl > $@
reports/levelshifters.md: $(B)/sim/lscells.ok $(B)/sim/wellplan.ok $(B)/kitls/kitls.ok reports/levelshifters.tcl
	$(TCLSH) reports/levelshifters.tcl > $@

# 11. the list of figures not yet met, from the goals (reports/goals.tcl)
#     evaluated on this build's measurements
shortfalls:
	$(TCLSH) reports/shortfalls.tcl > SHORTFALLS.md.tmp && mv SHORTFALLS.md.tmp SHORTFALLS.md
	@$(TCLSH) reports/shortfalls.tcl -check | tail -n 1 || true

# 12. a release: tag v$(VERSION) only when the list of figures not yet met is
#     empty and `make test` passed on this very commit (a clean tree)
release:
	@$(TCLSH) checks/release.tcl

# the flow stage by stage (a failed stage fails its tests, it does not stop
# the run), then every test, the time of each stage, and the line
# "N passed, N failed"
test:
	@$(TCLSH) tests/flow.tcl

clean:
	rm -rf $(B)
