# spike gain in the ap range under a 100 Hz lfp, one run per lfp amplitude at tt, then the
# largest lfp at which the spike gain stays within 1 dB of its value without lfp
OVERLOAD_LFP_MVPP ?= 0,0.5,1,2,4,8
OVERLOAD_JOBS ?= 2
OVERLOAD_LOG ?= build/overload/sim.log
comma := ,

.PHONY: overload

overload:
	@mkdir -p $(dir $(OVERLOAD_LOG))
	$(SIGNOFF) sim $(CONFIG) overload --corner tt --at lfp_mvpp=$(OVERLOAD_LFP_MVPP) -j $(OVERLOAD_JOBS) \
		> $(OVERLOAD_LOG) 2>&1 || { cat $(OVERLOAD_LOG); exit 1; }
	$(PYTHON) -m vierec.overload $(OVERLOAD_LOG) --expect $(words $(subst $(comma), ,$(OVERLOAD_LFP_MVPP)))
