# Crossings and overload, outside CI

CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS_DIR     := $(BUILD)/crossings
CROSSINGS_CORNERS := slow_hot_low,fast_hot_low,fast_cold,slow_bcs,fast_wcs
CROSSINGS_SIM     := signoff sim $(CROSSINGS_CONFIG) --samples 0

# whole-filter runs: the 45 % clock at the slow crossing, the filter deck at the others
CROSSINGS_FILTER  := filter_duty45@slow_hot_low filter@fast_hot_low filter@fast_cold \
                     filter@slow_bcs filter@fast_wcs

.PHONY: crossings crossings-blocks crossings-filter overload overload-clear

crossings: crossings-blocks crossings-filter

# shortest bench of each block at every crossing, and the settling at 45 % duty
crossings-blocks: all
	signoff validate $(CROSSINGS_CONFIG)
	$(CROSSINGS_SIM) -j 2 ota stb1 stb2 tg clkgen ovdet --corner $(CROSSINGS_CORNERS) --out $(CROSSINGS_DIR)/blocks
	$(CROSSINGS_SIM) -j 2 ota_duty45 ota_loop --corner slow_hot_low --out $(CROSSINGS_DIR)/settling

# Run the whole-filter cases side by side, each with the CPU time of its
# own process. A failed run is printed and the others still run, and make
# fails at the end.
crossings-filter: all
	signoff validate $(CROSSINGS_CONFIG)
	@mkdir -p $(CROSSINGS_DIR)
	@for run in $(CROSSINGS_FILTER); do \
	  bench=$${run%@*}; corner=$${run#*@}; out=$(CROSSINGS_DIR)/$$bench.$$corner; \
	  echo "$(CROSSINGS_SIM) $$bench --corner $$corner --out $$out"; \
	  { /usr/bin/time -f "$$bench $$corner: %U s of CPU" -o $$out.cpu \
	      $(CROSSINGS_SIM) $$bench --corner $$corner --out $$out > $$out.log 2>&1; \
	    echo $$? > $$out.status; } & \
	done; \
	wait; \
	status=0; \
	for run in $(CROSSINGS_FILTER); do \
	  bench=$${run%@*}; corner=$${run#*@}; out=$(CROSSINGS_DIR)/$$bench.$$corner; \
	  cat $$out.log $$out.cpu; \
	  test "$$(cat $$out.status)" = 0 || status=1; \
	done; \
	exit $$status

# 0.1 Vpp at fp for 100 us at typical, then the recovery
overload: all
	signoff validate $(CROSSINGS_CONFIG)
	@mkdir -p $(CROSSINGS_DIR)
	/usr/bin/time -f "overload tt: %U s of CPU" -o $(CROSSINGS_DIR)/overload.cpu \
	  $(CROSSINGS_SIM) overload --corner tt --out $(CROSSINGS_DIR)/overload; \
	  status=$$?; cat $(CROSSINGS_DIR)/overload.cpu; exit $$status

# the same overload with en pulled low for 5 us, 250 us after the burst
overload-clear: all
	signoff validate $(CROSSINGS_CONFIG)
	@mkdir -p $(CROSSINGS_DIR)
	/usr/bin/time -f "overload with a clear: %U s of CPU" -o $(CROSSINGS_DIR)/overload_clear.cpu \
	  $(CROSSINGS_SIM) overload --corner tt --at tclear=4.0132e-4 --out $(CROSSINGS_DIR)/overload_clear; \
	  status=$$?; cat $(CROSSINGS_DIR)/overload_clear.cpu; exit $$status
