# ascent-bridge

CONFIG := signoff/ascent_bridge.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
MODEL_SOURCES := $(wildcard model/*.sv)
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
comma := ,
ALL_CORNERS := $(subst $() ,$(comma),$(CORNERS))

.PHONY: link model test coupler-test measure-test devices-test fit-test model-test model-records layout signoff pending crossed \
	carrier-start mismatch-100 mismatch-hot chatter plots kp-sweep comparator-thresholds link-reference carrier-phase \
	readiness link-steady

link: layout
	@echo "link: simulating the whole link at tt (about 19 minutes on one core, silent until it ends)"
	@echo "link: it prints each row's figure, and make exits 1 if a row is missed"
	signoff sim $(CONFIG) link --corner tt

# the model bench at one corner: block fits, the model in Icarus, one transistor period
model: layout
	@echo "model: fitting the model at tt and comparing it with one transistor period (about 8 minutes)"
	signoff sim $(CONFIG) model --corner tt

# mismatch records, kept out of make test for their run time
mismatch-100: layout
	signoff sim $(CONFIG) rx_mismatch --corner ss_cold --samples 100 -j 3 --out build/signoff/mismatch_100

mismatch-hot: layout
	signoff sim $(CONFIG) rx_mismatch --corner ss_hot --samples 40 -j 3 --out build/signoff/mismatch_hot

# ten seeded noise draws on a slow carrier ramp at tt and ss_hot, kept out of make test
chatter:
	@echo "chatter: ten ramps with seeded noise at tt and ss_hot (about 15 CPU minutes a corner)"
	signoff sim records/chatter.toml chatter --corner tt,ss_hot -j 2 --out build/signoff/chatter | tee build/chatter.log

# the receiver's delays after a 100 ns power-up against its settled delays, kept out of make test
READY_JOBS ?= 3

readiness: layout
	@mkdir -p build
	@echo "readiness: a burst 0.5 to 5 us after a power-up, and the settled case, at five corners (about 45 CPU minutes)"
	signoff sim records/readiness.toml readiness --corner $(ALL_CORNERS) --at burst_us=0.5,1,1.5,2,2.5,3,4,5 -j $(READY_JOBS) \
	  --out build/signoff/readiness | tee build/readiness.log
	signoff sim records/readiness.toml readiness --corner $(ALL_CORNERS) --at power_up=0 -j $(READY_JOBS) \
	  --out build/signoff/readiness_settled | tee -a build/readiness.log

# three periods of steady PWM at 30, 50 and 80% duty on the whole link, kept out of make test
link-steady: layout
	@mkdir -p build
	@echo "link-steady: the link bench with all three periods at one duty, 15 runs (about 2.6 CPU hours)"
	signoff sim $(CONFIG) link --corner $(ALL_CORNERS) --at steady_duty=30,50,80 -j 5 \
	  --out build/signoff/link_steady | tee build/link_steady.log

# run every part even when one fails, then report them together
test:
	@passed=0; failed=0; \
	for target in coupler-test measure-test devices-test fit-test model-test signoff; do \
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

devices-test:
	bash tests/tx_devices_test.sh

fit-test:
	python3 tests/model_fit_test.py

model-test:
	bash tests/model_test.sh

build/model/link_model_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

# records on the link model from each corner's fitted parameters, kept out of make test
model-records: build/model/link_model_tb.vvp
	@if [ -z "$(MODEL_RUN)" ]; then echo "usage: make model-records MODEL_RUN=build/signoff/NAME (a run of the model bench)"; exit 1; fi
	@for corner in $(CORNERS); do \
	  echo "model-records: $$corner"; \
	  $(PYTHON_EXE) tools/model_records.py --params $(MODEL_RUN)/spec/model/$$corner/model_params.txt --vvp $< \
	    --out doc/model_records_$$corner.rst --csv build/model/duty_records_$$corner.csv || exit 1; \
	done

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

# the link deck with a 25 ps maximum step, beside its own settings, at tt and ss_cold
link-reference: layout
	@echo "link-reference: link at tt and ss_cold, with a 25 ps maximum step and as in CI (about 105 CPU minutes, four runs)"
	@mkdir -p build
	signoff sim records/link_reference.toml link_reference --corner tt,ss_cold --at link_max_step=25p -j 2 \
	  --out build/signoff/link_reference | tee build/link_reference.log
	signoff sim $(CONFIG) link --corner tt,ss_cold -j 2 --out build/signoff/link_paced | tee -a build/link_reference.log

# rerun the carrier start paced, at a fixed 10 ps step and at the link's integration settings
carrier-start: layout
	@mkdir -p build; status=0; \
	signoff sim $(CONFIG) carrier --corner tt,ss_hot --at link_steps=0,1 -j 3 \
	  --out build/signoff/carrier_start >build/carrier_start.log 2>&1 || status=1; \
	signoff sim $(CONFIG) carrier --corner tt,ss_hot --at fixed_step=1 -j 2 \
	  --out build/signoff/carrier_start_fixed >>build/carrier_start.log 2>&1 || status=1; \
	grep -E '^carrier ' build/carrier_start.log | \
	  sed -E 's/^(carrier [^:]*):.*(time_points=[^,]*).*(start_1_ns=[^,]*).*(start_2_ns=[^,]*).*/\1: \2 \3 \4/'; \
	exit $$status

# sweep the carrier's phase at the first stop, where the stop peaks depend on it
carrier-phase: layout
	signoff sim $(CONFIG) carrier --corner ff_cold,ff_hot --at fall_shift=0,1.25e-10,2.5e-10,3.75e-10 -j 2 \
	  --out build/signoff/carrier_phase | tee build/carrier_phase.log

# run each block's shortest bench at the crossed corners, outside CI
CROSSED := ss_cold_high,ff_hot_low,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot

crossed: layout
	@mkdir -p build
	signoff sim records/crossed.toml carrier startup bias_loop --corner $(CROSSED) -j 4 --out build/signoff/crossed | tee build/crossed.log
	signoff sim records/crossed_core.toml core --corner $(CROSSED) -j 4 --out build/signoff/crossed_core | tee -a build/crossed.log

# datasheet plots from named runs, outside CI
LINK_RUN ?= build/signoff/main_link
MISMATCH_RUN ?= build/signoff/main_mm40
MODEL_CSV ?= build/model/duty_records_tt.csv

plots: layout
	signoff sim records/plots.toml carrier_wave --corner tt --out build/signoff/plots
	python3 tools/plots.py --wave build/signoff/plots/spec/carrier_wave/tt/carrier_wave.txt \
	  --link $(LINK_RUN)/spec/values.csv --mismatch $(MISMATCH_RUN)/spec/values.csv \
	  --model $(MODEL_CSV) --out doc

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
