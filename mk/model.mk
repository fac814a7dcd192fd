# The Verilog-A model (model/zamreg.va): fitted at the typical corner to block simulations of the cells,
# with the core extracted, then compared with the transistors on the locked load step (make model) and
# run through 1 ms of logic switching noise on the rail (make model-line). Results in build/model/spec.
MODEL_OUT := build/model

.PHONY: model model-line

model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_OUT)

model-line: layout
	$(SIGNOFF) sim $(CONFIG) model_line --corner tt --out $(MODEL_OUT)
