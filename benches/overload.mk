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
	@awk -v want=$(words $(subst $(comma), ,$(OVERLOAD_LFP_MVPP))) ' \
	/^overload tt lfp_mvpp=/ { \
		lfp = $$3; sub(/^lfp_mvpp=/, "", lfp); sub(/:$$/, "", lfp); \
		delete f; \
		for (i = 4; i <= NF; i++) { split($$i, kv, "="); v = kv[2]; sub(/,$$/, "", v); f[kv[1]] = v } \
		if (!("spike_gain_db" in f)) { print "overload: no spike gain at " lfp " mVpp"; bad = 1; next } \
		n++; x[n] = lfp + 0; g[n] = f["spike_gain_db"] + 0; p[n] = f["swing_p_mvpp"]; m[n] = f["swing_n_mvpp"] \
	} \
	END { \
		if (bad || n != want) { print "overload: " n " of " want " runs gave a spike gain; see $(OVERLOAD_LOG)"; exit 1 } \
		for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (x[j] < x[i]) { \
			t = x[i]; x[i] = x[j]; x[j] = t; t = g[i]; g[i] = g[j]; g[j] = t; \
			t = p[i]; p[i] = p[j]; p[j] = t; t = m[i]; m[i] = m[j]; m[j] = t } \
		if (x[1] != 0) { print "overload: no run without lfp (lfp_mvpp=0)"; exit 1 } \
		printf "%10s %16s %16s %12s %12s\n", "lfp mVpp", "spike gain dB", "change dB", "outp mVpp", "outn mVpp"; \
		held = 1; last = 0; \
		for (i = 1; i <= n; i++) { \
			d = g[i] - g[1]; if (held && d >= -1 && d <= 1) last = x[i]; else held = 0; \
			printf "%10g %16.3f %16.3f %12.1f %12.1f\n", x[i], g[i], d, p[i], m[i] } \
		printf "largest lfp with the spike gain within 1 dB of %.3f dB: %g mVpp\n", g[1], last \
	}' $(OVERLOAD_LOG)
