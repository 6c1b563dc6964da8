PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
JOBS ?= $(shell nproc)
export JOBS

BLOCKS := cmfb_amp gm_cell padbuf
LAYOUT_BLOCKS := cmfb_amp gm_cell
SECDA := tclsh bin/secda
SECDA_SOURCES := $(wildcard secda/*.tcl)
KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

DEVICES := sg13_hv_nmos sg13_hv_pmos
TEMPS := -40 27 125 175
TT_TABLES := $(foreach d,$(DEVICES),$(foreach t,$(TEMPS),build/tables/$(d)_tt_$(t).tbl))
OTHER_TABLES := $(foreach c,ss ff sf fs,$(foreach d,$(DEVICES),$(foreach t,$(TEMPS),build/tables/$(d)_$(c)_$(t).tbl)))

.PHONY: all tables tables-all noise-tables noise-tables-all size short schematic netlist benches layout corners check-prediction check-matching study mc test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: tables noise-tables size schematic netlist benches layout corners

# device tables
tables: build/tables/tt.stamp
tables-all: build/tables/tt.stamp build/tables/others.stamp

build/tables/tt.stamp: char/sweep.tcl
	tclsh char/sweep.tcl --device "$(DEVICES)" --corner tt --temp "$(TEMPS)" --out build/tables --jobs $(JOBS)
	touch $@

build/tables/others.stamp: char/sweep.tcl
	tclsh char/sweep.tcl --device "$(DEVICES)" --corner "ss ff sf fs" --temp "$(TEMPS)" --out build/tables --jobs $(JOBS)
	touch $@

# drain current noise tables
noise-tables: build/tables/noise-tt.stamp
noise-tables-all: build/tables/noise-tt.stamp build/tables/noise-others.stamp

build/tables/noise-tt.stamp: char/noise.tcl char/sweep.tcl
	tclsh char/noise.tcl --device "$(DEVICES)" --corner tt --temp "$(TEMPS)" --out build/tables --jobs $(JOBS)
	touch $@

build/tables/noise-others.stamp: char/noise.tcl char/sweep.tcl
	tclsh char/noise.tcl --device "$(DEVICES)" --corner "ss ff sf fs" --temp "$(TEMPS)" --out build/tables --jobs $(JOBS)
	touch $@

# sizing
size: $(foreach b,$(BLOCKS),build/secda/$(b)/sizes.tcl)

build/secda/%/sizes.tcl: blocks/$$*/$$*.spec blocks/$$*/size.tcl signoff/$$*.limits.toml $(SECDA_SOURCES) build/tables/tt.stamp
	$(SECDA) size $*

# The pad buffer is sized around its error amplifier at every locked corner, and chooses its
# cell among the transconductor's candidates. The transconductor then draws the chosen one. The
# short runs netlist the schematic and put each candidate's sizes, its cell's among them, in
# place of those drawn, so they need the error amplifier's schematic and not the cell's.
build/secda/padbuf/sizes.tcl: build/secda/cmfb_amp/sizes.tcl build/secda/cmfb_amp/schematic.stamp \
	build/tables/others.stamp build/tables/noise-tt.stamp build/tables/noise-others.stamp \
	blocks/gm_cell/gm_cell.spec blocks/gm_cell/cell.tcl signoff/gm_cell.limits.toml benches/netlist.sh \
	$(addprefix blocks/padbuf/,operating_point.tcl loops.tcl distortion.tcl search.tcl record.tcl short.tcl short_runs.txt)

build/secda/gm_cell/sizes.tcl: build/secda/padbuf/sizes.tcl blocks/gm_cell/cell.tcl signoff/padbuf.limits.toml \
	build/tables/others.stamp build/tables/noise-tt.stamp build/tables/noise-others.stamp

# Every short run of the pad buffer again: the committed figures are dropped and the sizing
# runs them all. make then builds what follows from the sizes.
short: build/secda/cmfb_amp/sizes.tcl build/secda/cmfb_amp/schematic.stamp build/tables/others.stamp \
	build/tables/noise-tt.stamp build/tables/noise-others.stamp
	rm -f blocks/padbuf/short_runs.txt
	$(SECDA) size padbuf

# schematics, written in place by xschem's setprop
schematic: $(foreach b,$(BLOCKS),build/secda/$(b)/schematic.stamp)

build/secda/%/schematic.stamp: build/secda/%/sizes.tcl xschem/setsizes.tcl
	$(SECDA) schematic $*
	touch $@

# netlists
netlist: $(foreach b,$(BLOCKS),build/xschem/$(b).spice)

build/xschem/%.spice: build/secda/%/schematic.stamp benches/netlist.sh
	bash benches/netlist.sh block $*

# The pad buffer's netlist and decks hold its transconductors and common-mode amplifier
build/xschem/padbuf.spice build/secda/padbuf/benches.stamp: build/secda/gm_cell/schematic.stamp \
	build/secda/cmfb_amp/schematic.stamp

benches: $(foreach b,$(BLOCKS),build/secda/$(b)/benches.stamp)

# A bench is netlisted again when its schematic or a measurement fragment changes, since the
# deck holds the fragment's text.
build/secda/%/benches.stamp: build/secda/%/schematic.stamp benches/netlist.sh $$(wildcard xschem/tb/$$*_*.sch) \
	$$(wildcard benches/measure/*.ctl)
	bash benches/netlist.sh benches $*
	touch $@

# layouts
layout: $(foreach b,$(LAYOUT_BLOCKS),build/layout/$(b).gds)

build/layout/%.gds: build/secda/%/sizes.tcl layout/%.tcl $(wildcard layout/lib/*.tcl) layout/fix_gds.py
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > $*.magic.log 2>&1 < /dev/null || (cat $*.magic.log; exit 1)
	$(PYTHON_EXE) layout/fix_gds.py build/layout/$*.gds

# sign-off corners of the transconductor cell, each with the cell's tail current there
corners: signoff/gm_cell.corners.toml

signoff/gm_cell.corners.toml: build/secda/gm_cell/sizes.tcl blocks/gm_cell/corners.tcl signoff/padbuf.limits.toml
	tclsh blocks/gm_cell/corners.tcl

# Mismatch samples of the pad buffer's thd and ac benches at one corner, on the schematic
SAMPLES ?= 30
CORNER ?= tt

mc: build/xschem/padbuf.spice build/secda/padbuf/benches.stamp
	signoff sim signoff/padbuf.toml thd ac --corner $(CORNER) --samples $(SAMPLES) --schematic -j $(JOBS)

# Transconductor study: every candidate at every locked corner, one process a candidate, then
# the generated tables of doc/study. It needs the tables of all corners.
STUDY := $(shell tclsh blocks/gm_cell/study.tcl list 2>/dev/null)
STUDY_RESULTS := $(foreach c,$(STUDY),build/study/transconductor/$(c).result)

study: $(STUDY_RESULTS)
	tclsh blocks/gm_cell/study.tcl report

build/study/transconductor/%.result: blocks/gm_cell/study.tcl secda/pair.tcl build/tables/tt.stamp build/tables/others.stamp \
		build/tables/noise-tt.stamp build/tables/noise-others.stamp
	tclsh blocks/gm_cell/study.tcl run $*

# The prediction check runs on what make built and remakes nothing, so a patched lookup is
# judged against the sizes and netlist of the clean build.
# padbuf's check runs in tests/padbuf.test, where its known miss is listed.
PREDICTION_BLOCKS := cmfb_amp gm_cell
CHECK_PREDICTION = status=0; for block in $(PREDICTION_BLOCKS); do $(SECDA) check $$block || status=1; done; exit $$status

check-prediction:
	@$(CHECK_PREDICTION)

# Matching check of each block's layout against layout/checks/BLOCK.toml
MATCHING_BLOCKS := cmfb_amp gm_cell

check-matching: $(foreach b,$(MATCHING_BLOCKS),build/layout/$(b).gds $(if $(wildcard xschem/$(b).sch),build/xschem/$(b).spice))
	@status=0; \
	for block in $(MATCHING_BLOCKS); do \
		$(PYTHON_EXE) layout/checks/matching.py layout/checks/$$block.toml || status=1; \
	done; \
	exit $$status

# The committed schematics, decks and sizing records must be the ones just built. After a
# retarget they differ, and the new ones are committed with the .spec that made them.
GENERATED := xschem benches doc/sizing signoff/gm_cell.corners.toml blocks/padbuf/short_runs.txt

test: all
	@changed=$$(git status --porcelain -- $(GENERATED)); \
	if [ -n "$$changed" ]; then \
		echo "make test: these generated files differ from the committed ones:"; \
		echo "$$changed"; \
		echo "make test: a retarget rewrites them; commit them together with the .spec that made them"; \
		exit 1; \
	fi
	@$(CHECK_PREDICTION)
	@$(MAKE) --no-print-directory check-matching
	tclsh tests/all.tcl

clean:
	rm -rf build
