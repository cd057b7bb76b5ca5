PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CORNER ?= tt

.PHONY: all test unit signoff sim trim phases branches switch_ron array front_end edges connections clean

all: test

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

sim:
	signoff sim signoff/isehr10.toml receiver --corner tt

phases:
	signoff sim signoff/isehr10.toml phases --corner tt

# the tester procedure on the model, with the block parameters of CORNER
trim:
	signoff sim signoff/isehr10.toml trim --corner $(CORNER)

clean:
	rm -rf build .pytest_cache

branches switch_ron array front_end edges connections:
	signoff sim signoff/isehr10.toml $@ --corner tt
