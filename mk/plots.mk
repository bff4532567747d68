GNUPLOT ?= gnuplot

# run folders of the last `signoff run signoff/isslume.toml`
PLOTS_RUNS ?= build/signoff/isslume/spec
# run folders of the last `make crossings`, for the fine-skew plot
CROSSING_RUNS ?= build/crossings/runs

BENCH_PLOTS := fine_skew wake noise

.PHONY: plots plots-bench plots-model plots-force

# the model's plot comes last, so the others are drawn before a missing model run stops it
plots: plots-bench layout-png plots-model

plots-bench: $(BENCH_PLOTS:%=doc/plots/%.png)

plots-model: doc/plots/model.png

# Extraction runs every time, so a run folder that is gone or replaced is
# never hidden behind an old .dat. It leaves an unchanged .dat alone.
build/plots/%.dat: scripts/plots.tcl plots-force
	$(TCLSH) scripts/plots.tcl $* $(PLOTS_RUNS) $@ $(if $(filter fine_skew,$*),$(CROSSING_RUNS))

doc/plots/%.png: doc/plots/%.gp build/plots/%.dat
	$(GNUPLOT) -e 'data = "build/plots/$*.dat"; output = "$@.tmp"' $< || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

plots-force:

.SECONDARY: $(patsubst %,build/plots/%.dat,$(BENCH_PLOTS) model)
