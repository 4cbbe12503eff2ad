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
	@status=0; \
	for b in $(MAIN); do $(SIGNOFF) sim $(CONFIG) $$b --corner tt || status=1; done; \
	for b in $(MAIN); do cat build/signoff/vierec.sim.$$b/spec/table.md || status=1; done; \
	exit $$status

headroom:
	$(PYTHON) -m vierec.headroom --corners tt ss_cold ff_hot

# the spike-under-lfp sweep
include benches/overload.mk
