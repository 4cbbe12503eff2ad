# spike gain in the ap range under a 100 Hz lfp, one run per lfp amplitude and corner, then the
# largest lfp at which the spike gain stays within 1 dB of its value without lfp
OVERLOAD_LFP_MVPP ?= 0,0.5,1,2,4,8
OVERLOAD_CORNERS ?= tt,ss_cold,ff_hot
OVERLOAD_JOBS ?= 3
OVERLOAD_OUT ?= build/overload
comma := ,

.PHONY: overload

overload:
	@mkdir -p $(dir $(OVERLOAD_OUT))
	$(SIGNOFF) sim $(CONFIG) overload --corner $(OVERLOAD_CORNERS) --at lfp_mvpp=$(OVERLOAD_LFP_MVPP) \
		-j $(OVERLOAD_JOBS) --out $(OVERLOAD_OUT) > $(OVERLOAD_OUT).log 2>&1 || true
	$(PYTHON) -m vierec.overload $(OVERLOAD_OUT)/spec/values.csv \
		--expect $(words $(subst $(comma), ,$(OVERLOAD_LFP_MVPP))) --corners $(subst $(comma), ,$(OVERLOAD_CORNERS))
