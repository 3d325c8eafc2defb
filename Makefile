# ascent-bridge

CONFIG := signoff/ascent_bridge.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: link test coupler-test measure-test signoff pending carrier-start

link:
	signoff sim $(CONFIG) link --corner tt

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

signoff:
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
carrier-start:
	@mkdir -p build; signoff sim $(CONFIG) carrier --corner tt,ss_hot --at link_steps=0,1 -j 3 \
	  --out build/signoff/carrier_start >build/carrier_start.log 2>&1; status=$$?; \
	grep -E '^carrier ' build/carrier_start.log | \
	  sed -E 's/^(carrier [^:]*):.*(time_points=[^,]*).*(start_1_ns=[^,]*).*(start_2_ns=[^,]*).*/\1: \2 \3 \4/'; \
	exit $$status
