# ---------------------------------------------------------------
# Makefile   THURS benches, sign-off and tests
# ---------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: test signoff pytest stage bench review

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# One bench at one corner, e.g. make bench BENCH=stability CORNER=ss_hot
bench:
	signoff sim signoff/thurs.toml $(BENCH) --corner $(CORNER)

stage:
	signoff sim signoff/thurs.toml stage --corner $(CORNER) --samples 0

# Design-review benches, recorded in doc/design_review.rst
REVIEW := benches/review.toml

review:
	signoff sim $(REVIEW) sequence --corner ss_cold --out build/review/sequence_ss_cold
	signoff sim $(REVIEW) sequence --corner ff_hot --out build/review/sequence_ff_hot
	signoff sim $(REVIEW) trim_change --corner tt --out build/review/trim_change_tt
	for corner in tt ss_cold ss_hot ff_hot; do \
	    for bench in switch ota_op clockgen subdac; do \
	        signoff sim $(REVIEW) $$bench --corner $$corner --out build/review/$${bench}_$$corner || exit 1; \
	    done; \
	done
