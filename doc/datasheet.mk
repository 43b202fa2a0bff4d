# datasheet plots and tables (included by the Makefile)
PYTHON ?= python3
JOBS ?= 2
# sign-off benches and the plot-only bench of benches/plots.toml
DATASHEET_BENCHES := drift ladder noise psrr loop startup startup_slow model noise_spectrum
# the sign-off run whose figures fill the tables
DATASHEET_RUN ?= build/signoff/lizard_vref

.PHONY: datasheet datasheet_plot datasheet_tables first_release_drift

# The first release, before the curvature correction, for the drift plot's comparison:
# its drift bench at the three corners, run once in a worktree of that commit. The
# worktree borrows this tree's virtual environment, which -o keeps it from remaking.
FIRST_RELEASE := 91820a5
FIRST_RELEASE_TREE := build/first_release
FIRST_RELEASE_DONE := build/datasheet/first_release.done
first_release_drift: $(FIRST_RELEASE_DONE)

$(FIRST_RELEASE_DONE): | $(VENV_STAMP)
	rm -rf $(FIRST_RELEASE_TREE) build/datasheet/first_release
	git worktree prune
	git worktree add --force --detach $(FIRST_RELEASE_TREE) $(FIRST_RELEASE)
	mkdir -p $(FIRST_RELEASE_TREE)/build
	ln -s $(CURDIR)/$(VENV) $(FIRST_RELEASE_TREE)/build/venv
	$(MAKE) -C $(FIRST_RELEASE_TREE) -o $(VENV_STAMP) netlist layout own_extract
	cd $(FIRST_RELEASE_TREE) && signoff sim signoff/lizard_vref.toml drift --corner tt,slow,fast --samples 0 \
	    -j $(JOBS) --out $(CURDIR)/build/datasheet/first_release
	git worktree remove --force $(FIRST_RELEASE_TREE)
	touch $@

# plot runs without mismatch, the model's records from their model cards, then the
# PNGs and the tables; the error budget's plot comes from make budget. The plot runs
# keep each row's own corners, so that a typical-corner row is not judged at slow and fast.
datasheet: setup netlist model layout own_extract build/budget/budget.csv $(FIRST_RELEASE_DONE)
	rm -rf build/datasheet/runs
	signoff sim benches/plots.toml $(DATASHEET_BENCHES) --samples 0 -j $(JOBS) \
	    --out build/datasheet/runs
	$(PYTHON) scripts/model_records.py --run build/datasheet/runs --budget build/budget/budget.csv \
	    --out build/model_records
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN) --plots build/datasheet/runs --budget build/budget/budget.csv \
	    --records build/model_records --first-release build/datasheet/first_release

# some plots alone, from plot runs of their benches: make datasheet_plot PLOTS=startup BENCHES="startup startup_slow"
datasheet_plot: setup netlist model layout own_extract
	rm -rf build/datasheet/plot_runs
	signoff sim benches/plots.toml $(BENCHES) --samples 0 -j $(JOBS) --out build/datasheet/plot_runs
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN) --plots build/datasheet/plot_runs --only $(PLOTS)

# the tables alone, from the last sign-off run
datasheet_tables:
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN)
