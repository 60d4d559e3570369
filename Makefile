TCLSH ?= tclsh
SIGNOFF ?= signoff
CORNER ?= tt
TEMP ?= 27
SEED ?= 1
JOBS ?= 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out lenmux,$(patsubst signoff/%.toml,%,$(CONFIGS)))
CORES ?= 8
BLOCK_CORES ?= 1
MACRO_CORES := $(shell expr $(CORES) - $(BLOCK_CORES))
PROBES := build/probes/vce_max.inc
PATTERNS := tests/cases/pam4_28g.txt tests/cases/pam4_32g.txt
DRAWN := $(patsubst layout/lenmux_%.tcl,%,$(wildcard layout/lenmux_*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/lenmux_%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/lenmux_%.spice)
MODEL := build/model/lenmux_tb
export PYTHON_EXE ?= python3
MAGIC ?= magic

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all test check typ trim offsets drift crossings phase patterns layout extract pex layout-png model eye plots clean

all: $(PROBES) $(LAYOUTS) $(MODEL)

$(PROBES): tools/probes.tcl $(wildcard cells/*.spice)
	$(TCLSH) tools/probes.tcl build/probes

layout: $(LAYOUTS)

# magic exits 0 even when the script stops early, so the gds must be new
build/layout/lenmux_%.gds: layout/lenmux_%.tcl layout/common.tcl layout/pcell.py
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/lenmux_$*.tcl > build/layout/lenmux_$*.log 2>&1 < /dev/null
	test -s $@ || { tail -20 build/layout/lenmux_$*.log; exit 1; }

build/extracted/lenmux_%.spice: build/layout/lenmux_%.gds cells/lenmux_%.spice
	$(SIGNOFF) extract signoff/$*.toml lenmux_$*

extract: $(EXTRACTED)

pex: $(EXTRACTED) $(PROBES)
	$(TCLSH) tools/pex.tcl $(CORNER)

# doc/lenmux_BLOCK_layout.png are committed; this remakes them from the layouts
layout-png: $(LAYOUTS)
	for block in $(DRAWN); do \
		$(PYTHON_EXE) layout/layout_png.py build/layout/lenmux_$$block.gds doc/lenmux_$${block}_layout.png || exit 1; \
	done

model: $(MODEL)

# verilator's default -Os makes a long run about three times slower
$(MODEL): model/lenmux.sv model/lenmux_tb.sv
	mkdir -p build/model
	verilator --binary -O2 -CFLAGS -O2 --top-module lenmux_tb -Mdir build/model/obj -o ../lenmux_tb \
		model/lenmux.sv model/lenmux_tb.sv

# the committed patterns, remade from their seed
patterns:
	$(TCLSH) tools/pattern.tcl pam4_28g 28e9 48 1
	$(TCLSH) tools/pattern.tcl pam4_32g 32e9 48 1
	$(TCLSH) tools/pattern.tcl pam4_28g_160 28e9 160 2
	$(TCLSH) tools/pattern.tcl pam4_28g_384 28e9 384 1

test: $(MODEL)
	$(TCLSH) tests/all.tcl

# The macro's configuration runs beside the blocks' ones, which run one after another
# on the remaining cores. Every configuration is judged, and the worst exit status is
# returned.
check: test $(PROBES) $(LAYOUTS) $(EXTRACTED) $(MODEL)
	@rm -rf build/check && mkdir -p build/check
	@$(call judge,lenmux,$(MACRO_CORES)) & \
	for config in $(BLOCK_CONFIGS); do $(call judge,$$config,$(BLOCK_CORES)); done; \
	wait; \
	echo; \
	worst=0; \
	for config in lenmux $(BLOCK_CONFIGS); do \
		status=$$(cat build/check/$$config.status 2>/dev/null || echo 2); \
		echo "signoff/$$config.toml: $$(tail -n 1 build/check/$$config.log 2>/dev/null), exit $$status"; \
		if [ "$$status" -gt "$$worst" ]; then worst=$$status; fi; \
	done; \
	exit $$worst

judge = { $(SIGNOFF) run signoff/$(1).toml -j $(2) > build/check/$(1).log 2>&1; echo $$? > build/check/$(1).status; \
	echo; echo "signoff run signoff/$(1).toml -j $(2)"; cat build/check/$(1).log; }

typ: $(PROBES) $(EXTRACTED)
	$(SIGNOFF) sim signoff/lenmux.toml pam4 --corner tt -j 1 > build/typ.log 2>&1 || { tail -20 build/typ.log; exit 1; }
	@echo "pam4 at tt (signoff sim signoff/lenmux.toml pam4 --corner tt)"
	@$(TCLSH) tools/typ.tcl build/signoff/lenmux.sim.pam4/spec/pam4/tt

trim: $(PROBES) $(EXTRACTED)
	$(TCLSH) tools/trim.tcl $(CORNER) $(TEMP) $(SEED)

offsets: $(PROBES) $(EXTRACTED)
	$(TCLSH) tools/records.tcl offsets records/offsets.txt $(or $(SAMPLES),30) $(JOBS)

drift: $(PROBES) $(EXTRACTED)
	$(TCLSH) tools/records.tcl drift records/drift.txt $(or $(SAMPLES),20) $(JOBS)

crossings: $(PROBES) $(EXTRACTED)
	$(TCLSH) tools/crossings.tcl records/crossings.txt $(JOBS)

# the datasheet's curves from the transistors; the model's eye comes from make eye
plots: $(PROBES) $(EXTRACTED)
	command -v gnuplot > /dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	$(TCLSH) tools/plots.tcl datasheet

# the model's eye over a long PRBS, the part trimmed at its seed first
eye: $(PROBES) $(EXTRACTED) $(MODEL)
	command -v gnuplot > /dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	$(TCLSH) tools/model_bench.tcl eye $(CORNER) $(TEMP) $(SEED)

phase: $(PROBES) $(EXTRACTED)
	$(TCLSH) tools/records.tcl phase records/phase.txt $(or $(STEPS),6) $(JOBS)

clean:
	rm -rf build
