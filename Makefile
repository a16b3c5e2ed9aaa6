CONFIG := signoff/keawideband.toml
BUDGETS := signoff/budgets.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf p1db power pdown wake startup
BUDGET_BENCHES := stack bias_gen
CORNER ?= tt
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold

.PHONY: all benches test unit signoff layout layout-plot crossings coil-search $(BENCHES) $(BUDGET_BENCHES)

# BENCHES AT ONE CORNER
all: benches

benches: $(BENCHES) $(BUDGET_BENCHES)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

$(BUDGET_BENCHES):
	signoff sim $(BUDGETS) $@ --corner $(CORNER)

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

# Magic draws every layer only on a real display, so the plot runs under Xvfb
# (Debian packages xvfb and netpbm).
layout-plot: layout
	xvfb-run -a magic -d XR -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/plot.tcl </dev/null
	pnmtopng build/layout/lna_core.pnm > doc/lna_core_layout.png

# CROSSINGS
# Outside CI. Each bench runs once at the added corners only, without mismatch samples.
crossings:
	@status=0; \
	signoff sim crossings/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings/keawideband || status=1; \
	signoff sim crossings/budgets.toml $(BUDGET_BENCHES) --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings/budgets || status=1; \
	tclsh crossings/table.tcl build/crossings > build/crossings/table.rst || status=1; \
	exit $$status

# DESIGN SWEEPS
# Run outside CI; results are recorded in doc/design_notes.rst.
coil-search:
	signoff sim sweeps/coils.toml coil_search --corner tt
