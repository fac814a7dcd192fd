# zamreg: top-level targets
SIGNOFF ?= signoff
CONFIG := signoff/zamreg.toml

.PHONY: typ corners test cal clean

-include mk/*.mk

typ: cal
	$(SIGNOFF) sim $(CONFIG) regulate --corner tt

# every bench at every corner, with the fixed-seed mismatch samples
corners: cal
	$(SIGNOFF) run $(CONFIG) -j $(shell nproc)

test: cal
	bash tests/run

clean:
	rm -rf build spec
