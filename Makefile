CONFIG := signoff/keawideband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf p1db power pdown wake startup bias_gen
CORNER ?= tt

.PHONY: all benches test unit signoff layout $(BENCHES)

# BENCHES AT ONE CORNER
all: benches

benches: $(BENCHES)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# TESTS AND SIGN-OFF
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# DRAWN CORE
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl </dev/null
