# ---------------------------------------------------------------
# Makefile   THURS benches, sign-off and tests
# ---------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: test signoff pytest stage bench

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
