# ==============================================================================================
# layout.mk  builds the drawn core's GDS and its picture
# ==============================================================================================
PYTHON     ?= python3
PYTHON_EXE ?= python3
CORE_GDS   := build/gds/rbs_core.gds

.PHONY: core-gds core-png

core-gds: $(CORE_GDS)

$(CORE_GDS): layout/rbs_core.py
	$(PYTHON) layout/rbs_core.py $@

# the committed picture: make core-png, then commit doc/rbs_core_layout.png
core-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot_core.py $(CORE_GDS) doc/rbs_core_layout.png
