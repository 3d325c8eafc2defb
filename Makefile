# ascent-bridge

CONFIG := signoff/ascent_bridge.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: link test coupler-test signoff pending

link:
	signoff sim $(CONFIG) link --corner tt

test: coupler-test signoff pending

coupler-test:
	bash tests/coupler_test.sh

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
