# ==============================================================================================
# layout.mk  drawn core's GDS and pictures
# ==============================================================================================
PYTHON     ?= python3
PYTHON_EXE ?= python3
CORE_GDS   := build/gds/rbs_core.gds

.PHONY: core-gds core-png

core-gds: $(CORE_GDS)

$(CORE_GDS): layout/rbs_core.py
	$(PYTHON) layout/rbs_core.py $@

# --- committed pictures: the whole core and its top-left corner (replica column, column 0) -----
core-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot_core.py $(CORE_GDS) doc/rbs_core_layout.png
	$(PYTHON_EXE) layout/plot_core.py $(CORE_GDS) doc/rbs_core_corner.png -7.5 48.5 5.4 63.64
