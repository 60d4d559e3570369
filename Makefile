TCLSH ?= tclsh
SIGNOFF ?= signoff
CORNER ?= tt
TEMP ?= 27
SEED ?= 1
JOBS ?= 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PROBES := build/probes/vce_max.inc
PATTERNS := tests/cases/pam4_28g.txt tests/cases/pam4_32g.txt
LAYOUT := build/layout/lenmux_core.gds
EXTRACTED := build/extracted/lenmux_core.spice
PYTHON_EXE ?= python3
MAGIC ?= magic

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all test check typ trim offsets drift crossings phase patterns layout extract pex layout-png clean

all: $(PROBES) $(LAYOUT)

$(PROBES): tools/probes.tcl $(wildcard cells/*.spice)
	$(TCLSH) tools/probes.tcl build/probes

layout: $(LAYOUT)

build/layout/npn13G2_nx4.gds: layout/npn13G2_nx4.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/npn13G2_nx4.py build/layout

# magic exits 0 even when the script stops early, so the gds must be new
$(LAYOUT): layout/lenmux_core.tcl build/layout/npn13G2_nx4.gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/lenmux_core.tcl > build/layout/lenmux_core.log 2>&1 < /dev/null
	test -s $@ || { tail -20 build/layout/lenmux_core.log; exit 1; }

$(EXTRACTED): $(LAYOUT) cells/lenmux_core.spice
	$(SIGNOFF) extract signoff/core.toml lenmux_core

extract: $(EXTRACTED)

pex: $(LAYOUT)
	$(TCLSH) tools/pex.tcl $(CORNER)

# doc/lenmux_core_layout.png is committed; this remakes it from the layout
layout-png: $(LAYOUT)
	$(PYTHON_EXE) layout/lenmux_core_png.py $(LAYOUT) doc/lenmux_core_layout.png

# the committed patterns, remade from their seed
patterns:
	$(TCLSH) tools/pattern.tcl pam4_28g 28e9 48 1
	$(TCLSH) tools/pattern.tcl pam4_32g 32e9 48 1
	$(TCLSH) tools/pattern.tcl pam4_28g_160 28e9 160 2

test:
	$(TCLSH) tests/all.tcl

check: test $(PROBES) $(LAYOUT)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

typ: $(PROBES) $(LAYOUT)
	$(SIGNOFF) sim signoff/lenmux.toml pam4 --corner tt | grep -E '^pam4 tt'

trim: $(PROBES) $(EXTRACTED)
	$(TCLSH) tools/trim.tcl $(CORNER) $(TEMP) $(SEED)

offsets: $(PROBES) $(EXTRACTED)
	$(TCLSH) tools/records.tcl offsets records/offsets.txt $(or $(SAMPLES),30) $(JOBS)

drift: $(PROBES) $(EXTRACTED)
	$(TCLSH) tools/records.tcl drift records/drift.txt $(or $(SAMPLES),20) $(JOBS)

crossings: $(PROBES) $(LAYOUT)
	$(TCLSH) tools/crossings.tcl records/crossings.txt $(JOBS)

phase: $(PROBES) $(LAYOUT)
	$(TCLSH) tools/records.tcl phase records/phase.txt

clean:
	rm -rf build
