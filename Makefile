PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all trim test signoff sim review clean

all: test signoff

# trim at typical on the schematic
trim:
	signoff sim signoff/pistune.toml trim --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# one bench at one corner while designing, e.g. make sim BENCH=tones CORNER=ss
sim:
	signoff sim signoff/pistune.toml $(BENCH) --corner $(CORNER)

# first-cut sweeps outside CI: f0 at every eighth code, INV1 gm and signed 1/Q, at 27 C
review:
	@for corner in tt ss ff; do signoff sim signoff/pistune.toml review --corner $$corner || exit 1; done

clean:
	rm -rf build
