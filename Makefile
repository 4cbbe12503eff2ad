PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vierec.toml
BENCHES := ac noise lna thd cmrr power stab startup tone
MAIN := ac noise tone power

.PHONY: test pytest signoff main headroom crossings mismatch drift results $(BENCHES)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the verdict is each run's last line
signoff:
	@status=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$c || status=1; done; exit $$status

# one bench at the typical corner
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# the main benches at the typical corner, then their tables; exits 1 when a row is unmet
main:
	@status=0; \
	for b in $(MAIN); do $(SIGNOFF) sim $(CONFIG) $$b --corner tt || status=1; done; \
	for b in $(MAIN); do cat build/signoff/vierec.sim.$$b/spec/table.md || status=1; done; \
	if [ $$status -ne 0 ]; then echo "make main: a row above is unmet or a bench failed at tt"; fi; \
	exit $$status

# least Vds - Vdsat of each device group at the three corners
headroom:
	@test -f benches/headroom.sp || { echo "make headroom: benches/headroom.sp is not written yet (signoff/pending: headroom_bench)"; exit 1; }
	$(SIGNOFF) sim $(CONFIG) headroom --corner tt,ss_cold,ff_hot -j 3 --out build/headroom

# records too long for CI, failures too: crossings, mismatch spreads, the 10 s drift
CROSSINGS := ss_cold_high,ff_hot_low,ss_passive_low,ff_passive_high
CROSSING_BENCHES := ac lna startup

crossings:
	@status=0; for b in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$b --corner $(CROSSINGS) -j 4 --out build/crossings/$$b || status=1; \
	  cat build/crossings/$$b/spec/values.csv; done; exit $$status

mismatch:
	@status=0; for b in ac thd; do \
	  $(SIGNOFF) sim sweeps/mismatch.toml $$b --corner tt --samples 20 -j 4 --out build/mismatch/$$b || status=1; \
	  cat build/mismatch/$$b/spec/values.csv; done; exit $$status

drift:
	$(SIGNOFF) sim sweeps/long.toml drift --corner ss_cold --out build/drift

# the spike-under-lfp sweep
include benches/overload.mk

# the results table of the last whole sign-off run of the channel
results:
	$(PYTHON) -m vierec.results $(CONFIG) --values build/signoff/vierec/spec/values.csv \
		--report build/signoff/vierec/report.json
