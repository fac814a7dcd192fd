# Layout: the drawn core, written by its klayout.db script from the kit's PCells

PYTHON_EXE ?= python3
CORE_GDS := build/gds/core.gds

.PHONY: layout

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py mk/layout.mk
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/core.py $@

# the picture in doc/, from the GDS that make layout writes
.PHONY: layout-plot
layout-plot: $(CORE_GDS)
	$(PYTHON_EXE) layout/core_plot.py $(CORE_GDS) doc/core_layout.png
