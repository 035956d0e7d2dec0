# ==============================================================================================
# energy.mk  energy breakdown and leakage model targets
# ==============================================================================================
.PHONY: energy-breakdown leakage-models

# --- read energy by block family (tt, recorded in runs/energy_breakdown/) ----------------------
energy-breakdown: build
	$(PYTHON) scripts/energy_breakdown.py

# --- rbs_cell hold leakage on both model sets (ff_hot, recorded in runs/leakage_models/) -------
leakage-models:
	$(PYTHON) scripts/leakage_models.py
