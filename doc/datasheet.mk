# datasheet plots and tables (included by the Makefile)
PYTHON ?= python3
JOBS ?= 2
# sign-off benches and the plot-only bench of benches/plots.toml
DATASHEET_BENCHES := drift ladder noise psrr loop startup startup_slow model noise_spectrum
# the sign-off run whose figures fill the tables
DATASHEET_RUN ?= build/signoff/lizard_vref

.PHONY: datasheet datasheet_tables

# plot runs without mismatch, the model's records from their model cards, then the
# PNGs and the tables; the error budget's plot comes from make budget
datasheet: setup netlist model layout own_extract build/budget/budget.csv
	rm -rf build/datasheet/runs
	signoff sim benches/plots.toml $(DATASHEET_BENCHES) --corner tt,slow,fast --samples 0 -j $(JOBS) \
	    --out build/datasheet/runs
	$(PYTHON) scripts/model_records.py --run build/datasheet/runs --budget build/budget/budget.csv \
	    --out build/model_records
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN) --plots build/datasheet/runs --budget build/budget/budget.csv \
	    --records build/model_records

# the tables alone, from the last sign-off run
datasheet_tables:
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN)
