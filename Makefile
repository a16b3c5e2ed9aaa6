CONFIG := signoff/keawideband.toml
BUDGETS := signoff/budgets.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_BENCHES := rf p1db power pdown wake startup ringdown rf_lp p1db_lp wake_lp lpswitch ringdown_lp
BENCHES := $(CROSSING_BENCHES) model
BUDGET_BENCHES := stack bias_gen
CORNER ?= tt
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold
GDS := build/layout/lna_core.gds
LAYOUT := layout/primitives.tcl layout/bias_pd.tcl layout/rf_row.tcl layout/lna_core.tcl
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all benches test unit signoff layout layout-plot crossings coil-search records iip3 admittance wiring plots $(BENCHES) $(BUDGET_BENCHES)

# BENCHES AT ONE CORNER
all: benches

benches: $(BENCHES) $(BUDGET_BENCHES)

$(BENCHES): $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

$(BUDGET_BENCHES): $(GDS)
	signoff sim $(BUDGETS) $@ --corner $(CORNER)

# TESTS AND SIGN-OFF
test: $(GDS) unit signoff

unit:
	tclsh tests/all.tcl

signoff: $(GDS)
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# DRAWN CORE
# The GDS is rebuilt when a layout script or a block file is newer, and make
# layout always rebuilds it.
$(GDS): $(LAYOUT) $(wildcard circuits/*.spice)
	$(MAGIC) layout/lna_core.tcl </dev/null

layout:
	$(MAGIC) layout/lna_core.tcl </dev/null

# Magic draws every layer only on a real display, so the plot runs under Xvfb
# (Debian packages xvfb and netpbm).
layout-plot: $(GDS)
	xvfb-run -a magic -d XR -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/plot.tcl </dev/null
	pnmtopng build/layout/lna_core.pnm > doc/lna_core_layout.png

# CROSSINGS
# Outside CI. Each bench runs once at the added corners only, without mismatch samples.
crossings: $(GDS)
	@status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings/keawideband || status=1; \
	signoff sim crossings/crossings.toml power startup --at lp=1 --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/keawideband_lp || status=1; \
	signoff sim crossings/budgets.toml $(BUDGET_BENCHES) --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings/budgets || status=1; \
	tclsh crossings/table.tcl build/crossings > build/crossings/table.rst || status=1; \
	exit $$status

# DESIGN SWEEPS
# Run outside CI; results are recorded in doc/design_notes.rst.
coil-search:
	signoff sim sweeps/coils.toml coil_search --corner tt

# RECORDS
# Too long for CI. Each writes its results, failures too, into a section of
# the datasheet, with the command and the date of the run.
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
IIP3_CORNERS := tt,ss_hot,ss_cold
PEAK_CORNERS := tt,ss_hot,ss_cold

# signoff sim judges the tt-only row model_peak_compression at every corner
# that it is asked for and reports it not measured, so the model run's status
# is not taken; records/model_records.tcl fails on any figure that it misses.
records: $(GDS)
	@status=0; \
	signoff sim $(CONFIG) model --corner $(RECORD_CORNERS) --samples 0 -j 5 --out build/records/model || true; \
	signoff sim records/records.toml p1db_peak --corner $(PEAK_CORNERS) --samples 0 -j 3 --out build/records/peak || status=1; \
	signoff sim $(CONFIG) p1db p1db_lp --corner $(PEAK_CORNERS) --samples 0 -j 3 --out build/records/p1db || status=1; \
	tclsh records/model_records.tcl build/records/model build/records/peak build/records/p1db "make records" > doc/records_model.rst || status=1; \
	exit $$status

iip3: $(GDS)
	@status=0; \
	signoff sim records/records.toml iip3 --corner $(IIP3_CORNERS) --samples 0 -j 3 --out build/records/iip3 || status=1; \
	signoff sim $(CONFIG) p1db --corner $(IIP3_CORNERS) --samples 0 -j 3 --out build/records/iip3_p1db || status=1; \
	tclsh records/iip3_table.tcl build/records/iip3 build/records/iip3_p1db "make iip3" > doc/records_iip3.rst || status=1; \
	exit $$status

# NODE ADMITTANCE
# Outside CI. The admittance of G2 and BUFIN from 0.1 to 40 GHz, written into
# the datasheet like the other records.
ADMITTANCE_CORNERS := tt,ff_hot,ff_cold

admittance: $(GDS)
	@status=0; \
	signoff sim records/records.toml admittance --corner $(ADMITTANCE_CORNERS) --samples 0 -j 2 --out build/records/admittance || status=1; \
	tclsh records/admittance_table.tcl build/records/admittance "make admittance" > doc/records_admittance.rst || status=1; \
	exit $$status

# WIRING
# Outside CI. Capacitance of the RF nets and the layout's cost, S21 at 10.6 GHz
# on code 0 against the extraction without its wiring capacitors, in all and
# for each budget net alone.
wiring: $(GDS)
	signoff sim records/records.toml wiring --corner tt --samples 0 -j 1 --out build/records/wiring

# DATASHEET PLOTS
# From a whole sign-off run of keawideband and the model records (Debian
# package gnuplot-nox).
SIGNOFF_RUN ?= build/signoff/keawideband
plots:
	gnuplot -e "run='$(SIGNOFF_RUN)'; records='build/records/model'" doc/plots.gp
