TCLSH ?= tclsh
SIGNOFF ?= signoff
CORNER ?= tt
TEMP ?= 27
SEED ?= 1
JOBS ?= 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PROBES := build/probes/vce_max.inc
PATTERNS := tests/cases/pam4_28g.txt tests/cases/pam4_32g.txt

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all test check typ trim offsets drift crossings phase patterns clean

all: $(PROBES)

$(PROBES): tools/probes.tcl $(wildcard cells/*.spice)
	$(TCLSH) tools/probes.tcl build/probes

# the committed patterns, remade from their seed
patterns:
	$(TCLSH) tools/pattern.tcl pam4_28g 28e9 48 1
	$(TCLSH) tools/pattern.tcl pam4_32g 32e9 48 1

test:
	$(TCLSH) tests/all.tcl

check: test $(PROBES)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

typ: $(PROBES)
	$(SIGNOFF) sim signoff/lenmux.toml pam4 --corner tt | grep -E '^pam4 tt'

trim: $(PROBES)
	$(TCLSH) tools/trim.tcl $(CORNER) $(TEMP) $(SEED)

offsets: $(PROBES)
	$(TCLSH) tools/records.tcl offsets records/offsets.txt $(or $(SAMPLES),30) $(JOBS)

drift: $(PROBES)
	$(TCLSH) tools/records.tcl drift records/drift.txt $(or $(SAMPLES),20) $(JOBS)

crossings: $(PROBES)
	$(TCLSH) tools/crossings.tcl records/crossings.txt $(JOBS)

phase: $(PROBES)
	$(TCLSH) tools/records.tcl phase records/phase.txt

clean:
	rm -rf build
