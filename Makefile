PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all layout layout-png trim test signoff sim review split point kick crossings steps model-fit records plots clean

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

all: layout test signoff

# the drawn core, from the script
layout: build/layout/biquad.gds

build/layout/biquad.gds: layout/biquad.py
	$(KLAYOUT) -r layout/biquad.py

# the picture of the core in doc/
layout-png: build/layout/biquad.gds
	$(KLAYOUT) -r layout/snapshot.py

# one trim at one corner on the extracted core, each pass shown as it ends; FCODE and QCODE
# set the codes it starts from
START := $(if $(FCODE),--fcode $(FCODE)) $(if $(QCODE),--qcode $(QCODE))

trim: layout
	@case "$(FCODE)" in ''|[0-9]|[1-5][0-9]|6[0-3]) ;; *) echo "make trim: FCODE must be 0 to 63, not $(FCODE)" >&2; exit 2 ;; esac
	@case "$(QCODE)" in ''|[0-9]|[12][0-9]|3[01]) ;; *) echo "make trim: QCODE must be 0 to 31, not $(QCODE)" >&2; exit 2 ;; esac
	@rm -rf build/trim build/trim.out; \
	signoff sim signoff/pistune.toml trim --corner $(CORNER) --samples 0 --out build/trim \
		-D start="$(strip $(START))" > build/trim.out 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && ! ls build/trim/spec/trim/*/command.log >/dev/null 2>&1; do sleep 1; done; \
	if ls build/trim/spec/trim/*/command.log >/dev/null 2>&1; then \
		tail -n +1 -F --pid=$$sim build/trim/spec/trim/*/command.log 2>/dev/null | grep --line-buffered '^pass [0-9]'; \
	fi; \
	wait $$sim; status=$$?; cat build/trim.out; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# one bench at one corner while designing, e.g. make sim BENCH=tones CORNER=ss
sim:
	signoff sim signoff/pistune.toml $(BENCH) --corner $(CORNER)

# review sweep outside CI: f0 and steps at every eighth code, signed 1/Q, coupling and the design point, at 27 C
review:
	@for corner in tt ss ff; do signoff sim signoff/pistune.toml review --corner $$corner || exit 1; done

# IM3 of the trimmed filter split by device role, and the output buffer alone, at tt, outside CI
split: layout
	signoff sim signoff/pistune.toml im3_split buffer_tones --corner tt --out build/split -j 2

# overdrive of the core's devices and the output node's conductance against offset at the trimmed
# codes and 27 C, at tt and ss, and the feedback element's fit at tt, outside CI
point: layout
	signoff sim signoff/pistune.toml core_point --corner tt,ss --out build/point -j 2
	signoff sim signoff/pistune.toml rf_fit --corner tt --out build/rf_fit

# large input kicks with the 27 C codes at slow and cold, slow at 0 C and fast and cold, outside CI
kick: layout
	signoff sim signoff/pistune.toml kick --corner ss --at temp=-40,0 --out build/kick/ss -j 2
	signoff sim signoff/pistune.toml kick --corner ff --at temp=-40 --out build/kick/ff

# shortest benches at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives sf fs
crossings: layout
	@status=0; for corner in $(CROSSINGS); do for bench in rail startup; do \
		signoff sim runs/crossings.toml $$bench --corner $$corner || status=1; \
	done; done; exit $$status

# f0 steps at every process and supply corner at -40, 27 and 85 C, each with the Q code of its own
# trim at 27 C, on the schematic core and on the extracted one, outside CI
STEP_CORNERS := tt_108,tt_120,tt_132,ss_108,ss_120,ss_132,ff_108,ff_120,ff_132
steps: layout
	signoff sim runs/steps.toml steps --corner $(STEP_CORNERS) --at temp=-40,27,85 --schematic --out build/steps/schematic -j $(JOBS)
	signoff sim runs/steps.toml steps --corner $(STEP_CORNERS) --at temp=-40,27,85 --out build/steps/extracted -j $(JOBS)

# the model library's cards, outside CI: f0 sweeps on the extracted core at every process and supply
# corner at -40, 27 and 85 C, and the Q codes at the locked corners; MODEL_RUN names the run
MODEL_FIT := build/model_fit
MODEL_RUN ?= make model-fit on $(shell git rev-parse --short HEAD)
model-fit: layout
	signoff sim runs/steps.toml steps --corner $(STEP_CORNERS) --at temp=-40,27,85 --out $(MODEL_FIT)/grid -j $(JOBS)
	signoff sim signoff/pistune.toml q_codes --corner tt,ss,ff --out $(MODEL_FIT)/q -j $(JOBS)
	$(PYTHON) runs/model_fit.py $(MODEL_FIT)/grid $(MODEL_FIT)/q model/pistune_bq.lib doc/records/model_grid.csv "$(MODEL_RUN)"

# long records outside CI: the code map and the trim yield on the model fitted at each corner,
# and Q against vdd on the transistors at tt
RECORDS := build/records
records: layout
	signoff sim signoff/pistune.toml model trim --corner tt,ss,ff --out $(RECORDS)/signoff -j $(JOBS)
	$(PYTHON) runs/code_map.py $(RECORDS)/signoff doc/records
	$(PYTHON) runs/trim_yield.py $(RECORDS)/signoff doc/records
	signoff sim signoff/pistune.toml q_vdd --corner tt --out $(RECORDS)/q_vdd

# the datasheet's plots from a sign-off run, e.g. make plots RUN="CI of abc1234"
PLOTS_FROM ?= build/signoff/pistune
RUN ?= $(PLOTS_FROM)
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) runs/plots.py $(PLOTS_FROM) doc/plots "$(RUN)"

clean:
	rm -rf build
