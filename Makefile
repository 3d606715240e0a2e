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

# parallel jobs: the machine's core count (nproc) unless make -jN names
# them; every ngspice session runs one thread (sim::spiceinit), so N jobs
# keep N cores busy.  The results do not depend on N: every session holds
# one cell at one corner, in a run folder of its own.
NPROC := $(shell nproc)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
$(info make: $(NPROC) parallel jobs (nproc))
endif
TS_JOBS := $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),$(NPROC))
export TS_JOBS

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

# a stage whose every target was made records the time it ended
# (build/stages.txt, what `make test` reads: a stage missing there failed)
stage_done = @mkdir -p $(B) && echo "$@ $$(date +%s)" >> $(B)/stages.txt

.PHONY: all setup list-cells platform cells drc lvs sim xor views char libcheck update-views datasheets block dist orfs orfs-baseline reports shortfalls release test clean
.DELETE_ON_ERROR:

all: platform cells drc lvs sim xor views block dist orfs reports shortfalls

# Tools come with the machine; nothing is installed.  setup says what is missing.
setup:
	@$(TCLSH) tech/setup.tcl

list-cells:
	@$(TCLSH) gen/list.tcl

# 1. the template agrees with the sky130hs platform (LEF, tech LEF, GDS)
platform: $(B)/tech/platform.ok
	$(stage_done)
$(B)/tech/platform.ok: $(TECH_SRC) tech/platform.tcl tech/platform_gds.drc
	@mkdir -p $(B)/tech
	$(TCLSH) tech/platform.tcl $(B)/tech
	@touch $@

# 2. paint, save, GDS and extract every cell (one Magic session, run by
#    gen/magicrun.tcl so that the extraction is the same on every machine:
#    no address randomisation, a fixed environment and path); pex/ holds
#    the extraction every bench reads (R and C, gen/build.tcl), pexc/ and
#    pexrc/ both views for reports/extraction.md
cells: $(B)/cells.ok
	$(stage_done)
$(B)/cells.ok: $(B)/tech/platform.ok $(GEN_SRC) $(SIZING)
	$(TCLSH) gen/magicrun.tcl gen/build.tcl $(B) TS_BUILD=@OUT@ TS_PEX_BOTH=1 > $(B)/cells.log 2>&1 || { grep -A8 ERROR $(B)/cells.log; exit 1; }
	@grep '^built' $(B)/cells.log
	@touch $@

# 3. DRC: Magic drc(full) and the kit's KLayout deck on every cell between
#    hs taps and on the two-row abutment array; each gate's Vt implant in the
#    GDS against its device's flavour in the extraction (checks/vt.tcl)
drc: $(B)/drc/magic.ok $(B)/drc/klayout.ok $(B)/drc/vt.ok
	$(stage_done)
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
$(B)/drc/vt.ok: $(B)/cells.ok checks/vt.tcl checks/vt.drc $(TECH_SRC)
	$(TCLSH) checks/vt.tcl $(B)/drc $(B)/gds $(B)/pex $(shell $(TCLSH) gen/list.tcl)
	@touch $@

# 4. LVS against the schematics in cdl/ (written in this repository, not
#    derived from the layout): netgen compares each cell (checks/lvs.tcl),
#    then checks/lvsjudge.tcl reads every report whole and holds each
#    .subckt line to the port order the library states; one cell that
#    fails fails the stage, named
lvs: $(B)/lvs_out/lvs.ok
	$(stage_done)
$(B)/lvs_out/lvs.ok: $(B)/cells.ok checks/lvs.tcl checks/lvsjudge.tcl checks/lvslib.tcl $(CDL)
	@mkdir -p $(B)/lvs_out
	$(NETGEN) source checks/lvs.tcl > $(B)/lvs.log 2>&1 || { tail $(B)/lvs.log; exit 1; }
	@grep '^lvs:' $(B)/lvs.log
	$(TCLSH) checks/lvsjudge.tcl
	@touch $@

# 5. post-layout simulation against the Verilog model, after R and C
#    extraction: every cell at the corners of char/corners.tcl that every
#    landing checks (its `ci` kinds: tt and ss, and for converters ss at
#    -40 C and tt at their own minimum VDDL), one ngspice session per cell
#    and corner (a job of its
#    own under make -j); the other corners are `make signoff`'s.  A cell out
#    of the release (gen/cells.tcl) that fails is a row of the goal
#    corner_function, not a stop; a released cell that fails stops the
#    collection.
SIM_DEPS    := $(B)/cells.ok sim/bench.tcl sim/postlayout.tcl sim/function.tcl char/corners.tcl gen/cells.tcl $(B)/sim/models.txt
# the function models the checks read from lib/trimsizer.v (its assign lines,
# not its delays): rewritten only when they change
$(B)/sim/models.txt: lib/trimsizer.v sim/function.tcl
	$(TCLSH) sim/function.tcl -models $@
CHECKS_CI   := $(shell $(TCLSH) char/list.tcl -checks ci)
CHECKS_SO   := $(shell $(TCLSH) char/list.tcl -checks signoff)
sim: $(B)/sim/rowcells.ok $(B)/sim/lscells.ok $(B)/sim/wellplan.ok $(B)/kitls/kitls.ok \
     $(B)/sim/pexc/pexc.ok $(B)/sim/points.ok $(B)/sim/hspeers.ok $(B)/sim/chain/chain.ok
	$(stage_done)
# one cell at one corner: build/sim/cell/<corner>/<cell>.tcl
$(B)/sim/cell/%.tcl: $(SIM_DEPS)
	@$(TCLSH) sim/postlayout.tcl -cell $(subst /, ,$*)
$(B)/sim/rowcells.ok $(B)/sim/lscells.ok: $(B)/sim/%cells.ok: $(patsubst %,$(B)/sim/cell/%.tcl,$(CHECKS_CI))
	$(TCLSH) sim/postlayout.tcl $* -collect ci
	@touch $@
# the same bench at tt on the extraction with parasitic C only, for
# reports/extraction.md (what the resistance changes)
$(B)/sim/pexc/pexc.ok: $(B)/sim/pexc/row.ok $(B)/sim/pexc/ls.ok
	@touch $@
$(B)/sim/pexc/row.ok $(B)/sim/pexc/ls.ok: $(B)/sim/pexc/%.ok: $(SIM_DEPS)
	TS_PEX=$(CURDIR)/$(B)/pexc TS_OUT=$(CURDIR)/$(B)/sim/pexc $(TCLSH) sim/postlayout.tcl $* tt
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
$(B)/sim/hspeers.ok: sim/hspeers.tcl sim/kitls_extract.tcl gen/magicrun.tcl sim/bench.tcl sim/function.tcl gen/pexcheck.tcl gen/cells.tcl
	$(TCLSH) sim/hspeers.tcl
	@touch $@
# the chain test: the power OpenSTA reports from the committed Liberty
# against ngspice on the extraction, one chain per cell family (driver ->
# cell -> 7 fF), at tt and at the slow corner (sim/chain.tcl); a chain
# outside its limits is a row of SHORTFALLS.md (goals chain_*), one that
# cannot be measured stops here
CHAIN_CORNERS := $(shell $(TCLSH) sim/chain.tcl -corners)
CHAIN_LIBS    := $(shell $(TCLSH) sim/chain.tcl -libs)
$(B)/sim/chain/chain.ok: $(B)/cells.ok sim/chain.tcl sim/bench.tcl sim/function.tcl char/corners.tcl gen/cells.tcl \
		$(B)/sim/models.txt $(CHAIN_LIBS)
	$(TCLSH) sim/chain.tcl $(CHAIN_CORNERS)
	@touch $@
# the well plan's measurement (DCVS: VDDL pfet body at VPB vs at VDDL)
$(B)/sim/wellplan.ok: $(B)/cells.ok sim/wellplan.tcl sim/bench.tcl sim/function.tcl $(B)/sim/models.txt
	$(TCLSH) sim/wellplan.tcl
	@touch $@
# the peer: the kit's level shifter from its netlist and its extracted GDS
$(B)/kitls/kitls.ok: sim/kitls.tcl sim/kitls_extract.tcl gen/magicrun.tcl sim/bench.tcl gen/pexcheck.tcl
	$(TCLSH) sim/kitls.tcl tt ss ss_m40
	@touch $@

# 6. no cell equals a kit cell (KLayout XOR of diff, poly, li1, met1)
xor: $(B)/xor/xor.ok
	$(stage_done)
$(B)/xor/xor.ok: $(B)/cells.ok checks/xor.drc checks/xor.tcl
	$(TCLSH) checks/xor.tcl
	@touch $@

# 7. library views: LEF from the geometry records, Liberty from one ngspice
#    session per cell and corner (parallel under make -j), Verilog with the
#    tt Liberty's delays.  Built in build/views; `make update-views` copies
#    them to lib/ (committed; the tests compare the two byte for byte).
#    The corners are the table char/corners.tcl: `make` builds its "ci"
#    corners; `make signoff` the others (outside CI, committed: it copies
#    them to lib/).
CORNERS     := $(shell $(TCLSH) char/list.tcl -corners ci)
ALL_CORNERS := $(shell $(TCLSH) char/list.tcl -corners all)
ALL_JOBS    := $(shell $(TCLSH) char/list.tcl)
CHAR_RES  := $(patsubst %,$(B)/char/%.tcl,$(filter $(addsuffix /%,$(CORNERS)),$(ALL_JOBS)))
VIEW_LIBS := $(patsubst %,$(B)/views/trimsizer__%.lib,$(CORNERS))
ALL_LIBS  := $(patsubst %,$(B)/views/trimsizer__%.lib,$(ALL_CORNERS))
CHAR_SRC  := char/char.tcl char/run.tcl char/corners.tcl gen/cells.tcl sim/bench.tcl sim/function.tcl

views: lib/trimsizer.v $(B)/views/trimsizer.lef $(B)/views/lefcheck.ok char libcheck
	$(stage_done)

char: $(VIEW_LIBS) reports/characterisation.md


lib/trimsizer.v: char/verilog.tcl char/corners.tcl char/libread.tcl gen/cells.tcl lib/trimsizer__tt_025C_1v80.lib lib/trimsizer__tt_025C_1v26.lib
	$(TCLSH) char/verilog.tcl $@

$(B)/views/trimsizer.lef: $(B)/cells.ok char/lef.tcl char/corners.tcl gen/cells.tcl
	$(TCLSH) char/lef.tcl $@
$(B)/views/lefcheck.ok: $(B)/views/trimsizer.lef char/lefcheck.tcl char/lefpins.rb
	$(TCLSH) char/lefcheck.tcl $< $(B)/views/lefcheck.txt
	@touch $@

# one job per <corner>/<cell>
$(B)/char/%.tcl: $(B)/cells.ok $(CHAR_SRC) | lib/trimsizer.v
	$(TCLSH) char/run.tcl $(subst /, ,$*)
# one Liberty per corner, from its cells' jobs
define corner_lib
$(B)/views/trimsizer__$(1).lib: $(patsubst %,$(B)/char/%.tcl,$(filter $(1)/%,$(ALL_JOBS))) char/liberty.tcl VERSION
	$(TCLSH) char/liberty.tcl $(1) $$@
endef
$(foreach k,$(ALL_CORNERS),$(eval $(call corner_lib,$(k))))
reports/characterisation.md: $(VIEW_LIBS) char/report.tcl
	$(TCLSH) char/report.tcl > $@

# the committed Liberty against the bench's re-simulation at three points
# off the index, every cell at the corners `make` characterises (the others:
# make signoff): build/libcheck/errors.txt, the goal lib_accuracy
libcheck: $(B)/libcheck/errors.tcl
$(B)/libcheck/errors.tcl: $(B)/cells.ok char/libcheck.tcl char/char.tcl char/corners.tcl char/libread.tcl \
		sim/bench.tcl sim/function.tcl $(patsubst %,lib/trimsizer__%.lib,$(CORNERS))
	$(TCLSH) char/libcheck.tcl ci

# after a sizing change: copy the regenerated views into lib/ (committed)
update-views: $(B)/views/trimsizer.lef $(VIEW_LIBS)
	cp $^ lib/
	$(TCLSH) gen/list.tcl -dont-use > lib/trimsizer.dont_use
	$(TCLSH) char/verilog.tcl lib/trimsizer.v

datasheets: $(B)/cells.ok lib/trimsizer.lef $(wildcard lib/trimsizer__*.lib) char/datasheet.tcl char/render.rb
	$(TCLSH) char/datasheet.tcl docs/cells

# 8. the routed two-domain block: OpenROAD place and route, OpenSTA at tt,
#    the merged GDS, Magic drc(full) and the kit's KLayout deck, netgen LVS
#    (block/run.tcl; reports/block.md is written whether or not it passes)
BLOCK_SRC := $(wildcard block/*.tcl block/*.v block/*.sdc block/*.drc)
block: $(B)/block/block.ok
	$(stage_done)
$(B)/block/block.ok: $(B)/cells.ok $(BLOCK_SRC) $(SIZING) $(CDL) char/lef.tcl char/liberty.tcl \
		checks/lyrdb.tcl $(wildcard lib/trimsizer__tt_025C_1v80.lib lib/trimsizer__tt_025C_1v26.lib)
	$(TCLSH) block/run.tcl; s=$$?; $(TCLSH) block/report.tcl > reports/block.md; exit $$s
	@touch $@

# 8a. the library folder a user copies whole, build/dist/trimsizer-<VERSION>/:
#     merged GDS (every LEF macro), LEF, every Liberty, Verilog, CDL with
#     numeric widths, SPICE, datasheets, LICENSE, the ORFS fragment; then
#     its check (dist/check.tcl)
VERSION_NO := $(shell cat VERSION)
DIST_DIR   := $(B)/dist/trimsizer-$(VERSION_NO)
dist: $(B)/dist/dist.ok
	$(stage_done)
$(B)/dist/dist.ok: $(B)/cells.ok lib/trimsizer.lef lib/trimsizer.v $(wildcard lib/trimsizer__*.lib) $(CDL) $(SIZING) \
		$(wildcard docs/cells/*) VERSION LICENSE $(wildcard dist/*) checks/lvslib.tcl char/corners.tcl gen/cells.tcl
	$(TCLSH) dist/dist.tcl $(DIST_DIR)
	$(TCLSH) dist/check.tcl $(DIST_DIR)
	@touch $@

# 8b. the standard-flow proof: ORFS's own gcd on sky130hs with the dist
#     folder's fragment, run by ORFS's Makefile (results in build/orfs/ours),
#     then route DRC, antenna, slew/cap on our outputs, our cells present,
#     Magic drc(full) and the kit deck on the final GDS, LVS; writes
#     reports/orfs.md beside the kit-only baseline (reports/orfs_baseline.tcl,
#     written by `make orfs-baseline`, not part of make)
ORFS_SRC := $(wildcard orfs/*.tcl orfs/gcd/*) block/magic.tcl block/lvs.tcl block/netlist.tcl block/plan.tcl \
		block/layers.drc checks/lvslib.tcl checks/drclib.tcl checks/lyrdb.tcl reports/orfs_baseline.tcl
orfs: $(B)/orfs/orfs.ok
	$(stage_done)
$(B)/orfs/orfs.ok: $(B)/dist/dist.ok $(ORFS_SRC)
	KLFLAGS="$(KLFLAGS)" $(TCLSH) orfs/run.tcl ours
	@touch $@
orfs-baseline:
	KLFLAGS="$(KLFLAGS)" $(TCLSH) orfs/run.tcl baseline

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
reports: reports/rowcells.md reports/levelshifters.md reports/corners.md reports/extraction.md reports/power.md
	$(stage_done)
reports/corners.md: reports/corners.tcl char/corners.tcl gen/cells.tcl char/libread.tcl $(wildcard lib/trimsizer__*.lib)
	$(TCLSH) reports/corners.tcl > $@.tmp && mv $@.tmp $@
reports/power.md: $(B)/sim/chain/chain.ok reports/power.tcl sim/chain.tcl
	$(TCLSH) reports/power.tcl > $@.tmp && mv $@.tmp $@
reports/rowcells.md: $(B)/sim/rowcells.ok $(B)/sim/points.ok $(B)/sim/hspeers.ok reports/rowcells.tcl reports/goals.tcl
	$(TCLSH) reports/rowcells.tcl > $@
reports/extraction.md: $(B)/sim/rowcells.ok $(B)/sim/lscells.ok $(B)/sim/pexc/pexc.ok reports/extraction.tcl
	$(TCLSH) reports/extraction.tcl > $@
reports/levelshifters.md: $(B)/sim/lscells.ok $(B)/sim/wellplan.ok $(B)/kitls/kitls.ok reports/levelshifters.tcl tests/fixtures/level_converters_load_table1.txt
	$(TCLSH) reports/levelshifters.tcl > $@

# 10a. sign-off: everything proven outside CI, so that CI's time does not
#      grow with the corners.  The function check at every other corner of
#      char/corners.tcl (one job per cell and corner), the Liberty corners
#      outside CI (copied to lib/, committed) and their re-simulation, the
#      converters' input drive (tt, ss), the VDDL sweep; then
#      reports/signoff.md, which records each cell's verdict per corner and
#      a digest of every input its figures depend on (checks/signoff.tcl).
#      Every landing recomputes the digests and fails on one that differs.
SO_CORNERS := $(shell $(TCLSH) char/list.tcl -corners corners)
SO_LIBS    := $(patsubst %,$(B)/views/trimsizer__%.lib,$(SO_CORNERS))
LS_CELLS   := $(shell $(TCLSH) gen/list.tcl ls)
DRIVE_RES  := $(foreach k,tt ss,$(foreach c,$(LS_CELLS),$(B)/sim/lsdrive/$(k)/$(c).tcl))
.PHONY: signoff
signoff: reports/signoff.md $(B)/sim/chain/chain.ok
$(B)/signoff/checks.ok: $(patsubst %,$(B)/sim/cell/%.tcl,$(CHECKS_SO))
	$(TCLSH) sim/postlayout.tcl row -collect signoff
	$(TCLSH) sim/postlayout.tcl ls -collect signoff
	@mkdir -p $(@D) && touch $@
$(B)/signoff/libs.ok: $(SO_LIBS)
	cp $^ lib/
	$(TCLSH) char/verilog.tcl lib/trimsizer.v
	@mkdir -p $(@D) && touch $@
$(B)/signoff/libcheck.ok: $(B)/signoff/libs.ok $(B)/cells.ok char/libcheck.tcl char/char.tcl char/corners.tcl char/libread.tcl sim/bench.tcl sim/function.tcl
	$(TCLSH) char/libcheck.tcl -out $(CURDIR)/$(B)/signoff/libcheck signoff
	@touch $@
# the drive a converter's input needs (series resistance, our inverters at
# 1.26 V): one job per converter and corner
$(B)/sim/lsdrive/%.tcl: $(B)/cells.ok sim/lsdrive.tcl sim/bench.tcl
	@$(TCLSH) sim/lsdrive.tcl -cell $(subst /, ,$*)
$(B)/sim/lsdrive.ok: $(DRIVE_RES)
	$(TCLSH) sim/lsdrive.tcl -collect tt ss
	@touch $@
reports/signoff.md: $(B)/signoff/checks.ok $(B)/signoff/libcheck.ok $(B)/sim/lsdrive.ok reports/vddl.md reports/signoff.tcl checks/signoff.tcl
	$(TCLSH) reports/signoff.tcl > $@.tmp && mv $@.tmp $@
	$(TCLSH) checks/signoff.tcl check

# 10b. the VDDL sweep (make signoff; not part of `make`): every converter and
#      the kit's level shifter, extracted, at each VDDL point and corner of
#      sim/vddl.tcl, one ngspice session per point (parallel under make -j);
#      reports/vddl.md and its plot (gnuplot, installed here when missing)
VDDL_RES = $(foreach k,$(shell $(TCLSH) sim/vddl.tcl -corners),$(foreach v,$(shell $(TCLSH) sim/vddl.tcl -points),$(B)/vddl/$(k)_$(v).tcl))
.PHONY: vddl
vddl: reports/vddl.md
$(B)/vddl/%.tcl: $(B)/cells.ok $(B)/kitls/kitls.ok sim/vddl.tcl sim/bench.tcl sim/function.tcl
	p=$*; $(TCLSH) sim/vddl.tcl $${p%_*} $${p##*_}
reports/vddl.md: $(VDDL_RES) reports/vddl.tcl $(B)/tools/gnuplot.ok
	$(TCLSH) reports/vddl.tcl reports/vddl.png > $@
$(B)/tools/gnuplot.ok:
	@mkdir -p $(B)/tools
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	@touch $@

# 11. the list of figures not yet met, from the goals (reports/goals.tcl)
#     evaluated on this build's measurements
shortfalls: sim views orfs reports
	$(TCLSH) reports/shortfalls.tcl > SHORTFALLS.md.tmp && mv SHORTFALLS.md.tmp SHORTFALLS.md
	@$(TCLSH) reports/shortfalls.tcl -check | tail -n 1 || true

# 12. a release: tag v$(VERSION) only when the list of figures not yet met is
#     empty and `make test` passed on this very commit (a clean tree)
release:
	@$(TCLSH) checks/release.tcl

# the flow stage by stage (a failed stage fails its tests, it does not stop
# the run), then every test, the time of each stage, and the line
# "N passed, N failed"
# the tests plant the faults of tests/faults/*.patch with patch (Debian's
# package, installed here when missing)
test: $(B)/tools/patch.ok
	@$(TCLSH) tests/flow.tcl
$(B)/tools/patch.ok:
	@mkdir -p $(B)/tools
	command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch; }
	@touch $@

clean:
	rm -rf $(B)
