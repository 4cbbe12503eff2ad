PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vierec.toml
BENCHES := ac noise lna thd cmrr power stab startup tone
MAIN := ac noise tone power

.PHONY: test pytest signoff main headroom $(BENCHES)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# one bench at the typical corner
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# the main benches at the typical corner, then their table
main:
	@for b in $(MAIN); do $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done
	@cat build/signoff/vierec.sim.power/spec/table.md 2>/dev/null || true

headroom:
	$(PYTHON) -m vierec.headroom --corners tt ss_cold ff_hot
