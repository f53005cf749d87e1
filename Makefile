# binzero: build, main job and tests

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test devices clean

all: cosim

include mk/logic.mk

# MAIN JOB
# The whole channel at the typical corner: wake-up, trim search, tester copy, reset, 1 nA and a 1% step.
sim: cosim
	$(SIGNOFF) sim signoff/binzero.toml channel --corner tt

# TESTS
test: cosim test-logic
	@status=0; for config in $(RUNS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# DEVICE BENCHES
devices:
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/binzero.toml dev_buffer --corner $$corner --out build/devices/buffer_$$corner; \
		$(SIGNOFF) sim signoff/binzero.toml dev_select --corner $$corner --out build/devices/select_$$corner; \
	done

clean:
	rm -rf build
