# ascent-bridge

CONFIG := signoff/ascent_bridge.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

.PHONY: link test coupler-test measure-test layout signoff pending crossed carrier-start mismatch-100 mismatch-hot \
	kp-sweep comparator-thresholds

link: layout
	signoff sim $(CONFIG) link --corner tt

# mismatch records, kept out of make test for their run time
mismatch-100: layout
	signoff sim $(CONFIG) rx_mismatch --corner ss_cold --samples 100 -j 3 --out build/signoff/mismatch_100

mismatch-hot: layout
	signoff sim $(CONFIG) rx_mismatch --corner ss_hot --samples 40 -j 3 --out build/signoff/mismatch_hot

# run every part even when one fails, then report them together
test:
	@passed=0; failed=0; \
	for target in coupler-test measure-test signoff; do \
	  if $(MAKE) --no-print-directory $$target; then passed=$$((passed + 1)); \
	  else failed=$$((failed + 1)); echo "make $$target failed"; fi; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "make test: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

coupler-test:
	bash tests/coupler_test.sh

measure-test:
	bash tests/measure_test.sh

# the drawn RX core and its picture; sign-off reads the GDS
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/rx_core.py --gds build/rx_core.gds --png doc/rx_core_layout.png

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# rerun the carrier start at the link's integration settings and at 10 ps
carrier-start: layout
	@mkdir -p build; signoff sim $(CONFIG) carrier --corner tt,ss_hot --at link_steps=0,1 -j 3 \
	  --out build/signoff/carrier_start >build/carrier_start.log 2>&1; status=$$?; \
	grep -E '^carrier ' build/carrier_start.log | \
	  sed -E 's/^(carrier [^:]*):.*(time_points=[^,]*).*(start_1_ns=[^,]*).*(start_2_ns=[^,]*).*/\1: \2 \3 \4/'; \
	exit $$status

# run each block's shortest bench at the crossed corners, outside CI
CROSSED := ss_cold_high,ff_hot_low,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot

crossed: layout
	@mkdir -p build
	signoff sim records/crossed.toml carrier startup bias_loop --corner $(CROSSED) -j 4 --out build/signoff/crossed | tee build/crossed.log
	signoff sim records/crossed_core.toml core --corner $(CROSSED) -j 4 --out build/signoff/crossed_core | tee -a build/crossed.log

# sweep the coupling between neighbouring TX coils; the outer pair stays at its design value
KP_VALUES := -0.03,-0.02,-0.01,0,0.01,0.02,0.03

kp-sweep: layout
	@echo "kp-sweep: carrier at ff_hot and ss_hot for seven values of coil_kp (about an hour on two cores)"
	@mkdir -p build
	signoff sim $(CONFIG) carrier --corner ff_hot,ss_hot --at coil_kp=$(KP_VALUES) -j 2 --out build/signoff/kp_sweep | tee build/kp_sweep.log

# comparator thresholds at ss_cold, nominal and over 40 mismatch samples
comparator-thresholds:
	@echo "comparator-thresholds: comparator_dc at ss_cold, nominal and 40 samples (about 15 minutes on two cores)"
	@mkdir -p build
	signoff sim records/comparator.toml comparator_dc --corner ss_cold --out build/signoff/comparator_nominal | tee build/comparator_thresholds.log
	signoff sim records/comparator.toml comparator_dc --corner ss_cold --samples 40 -j 2 --out build/signoff/comparator_samples | tee -a build/comparator_thresholds.log
