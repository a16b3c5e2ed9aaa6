CONFIG := signoff/keawideband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf p1db power pdown wake startup bias_gen
CORNER ?= tt

.PHONY: all benches test unit signoff coil-search $(BENCHES)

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

# DESIGN SWEEPS
# Run outside CI; results are recorded in doc/design_notes.rst.
coil-search:
	signoff sim sweeps/coils.toml coil_search --corner tt
