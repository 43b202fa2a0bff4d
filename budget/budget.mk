# Error budget of VREF beside its 40-seed Monte Carlo, and the K_I study; outside sign-off.
# Every run lands in build/budget/: budget.txt and budget.csv, ki_study.txt.
.PHONY: budget ki_study

budget: setup netlist layout own_extract
	$(PYTHON) -m budget run --out build/budget

# each K_I as copies of the netlists under build/budget/ki_*/, simulated from the schematics
ki_study: setup netlist
	$(PYTHON) -m budget ki-study --out build/budget
