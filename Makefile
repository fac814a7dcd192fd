# zamreg: top-level targets
SIGNOFF ?= signoff
CONFIG := signoff/zamreg.toml

.PHONY: typ corners test cal clean
.DEFAULT_GOAL := typ

-include mk/*.mk

typ: cal layout
	$(SIGNOFF) sim $(CONFIG) regulate --corner tt

# every bench at every corner, with the fixed-seed mismatch samples
corners: cal layout
	$(SIGNOFF) run $(CONFIG) -j $(shell nproc)

test: cal layout
	bash tests/run

clean:
	rm -rf build spec
