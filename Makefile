# twilight-lib: ageing-aware Liberty for the SG13G2 sequential cells

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

VENV := .venv
PY := $(VENV)/bin/python
TWILIGHT := $(PY) -m twilight.cli
STAGE := scripts/stage
JOBS ?= $(shell nproc)

# cells built so far, and the corners of the full library; `make lib CELLS=...` builds some of them.
# PART_CELLS are the cells whose parts libs/parts holds, merged by `make merge`.
PART_CELLS := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1
CELLS := $(PART_CELLS)
# flip-flops that share the constraint indexes, and those with indexes of their own
SHARED_INDEX_CELLS := sg13g2_dfrbp_1 sg13g2_dfrbp_2
OWN_INDEX_CELLS := sg13g2_dfrbpq_1
AGES := 1 5 10
CORNERS := tt $(foreach y,$(AGES),aged_$(y)y)

# CI sample: every table on the window of cells/ci_window.toml, fresh and at five years, under
# library names and folders of the window's own (build/ci_window)
SAMPLE_CELLS := sg13g2_dfrbp_1
SAMPLE_CORNERS := tt aged_5y
WINDOW := ci_window
SAMPLE_LIBS := build/$(WINDOW)/lib

# folders of the libraries make lib wrote, read where a sub-make starts after the library
# stage; an age at which no cell works has none
LIB_FOLDERS = $(patsubst %/,%,$(dir $(wildcard build/lib/*/*.lib)))

# the full libraries of `make merge`, and every Liberty file we write: the libraries, their fastest
# twins and the per-cell parts they merge
MERGED = build/lib/*/*.lib build/lib/*/fastest/*.lib
WRITTEN = build/lib/*/*.lib build/lib/*/fastest/*.lib build/lib/*/cells/*.lib build/lib/*/fastest/cells/*.lib
WINDOW_WRITTEN = $(subst build/lib/,$(SAMPLE_LIBS)/,$(WRITTEN))

# flat margin of the margin report, against which the five-year tables are held
MARGIN := 1.1

# the build that the libraries, parts and report sections of make lib name: one identifier a
# make run, handed to its sub-makes
ifndef BUILD_ID
BUILD_ID := $(shell date -u +%Y%m%dT%H%M%SZ)-$(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
endif
export BUILD_ID
RUN = \`make lib\` build $(BUILD_ID)

.PHONY: lib index aged-vs-fresh fastest-twin sta-pair test unit unit-stage sample sample-stage signoff checks pending reports lock clean fault-pmos-sign fault-memory-nodes \
	fault-exponents fault-constraint-edges fault-liberty-writer fault-liberty-scale fault-clear-verdict \
	fault-part-hash parts merge

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# main job: every cell built so far, fresh and aged, into build/lib
lib: $(VENV)/installed
	$(STAGE) netlists $(MAKE) --no-print-directory netlists NETLIST_CELLS="$(CELLS)" NETLIST_AGES="$(AGES)"
	$(STAGE) characterise-fresh $(TWILIGHT) characterise --cells $(CELLS) --corners tt --jobs $(JOBS)
	$(STAGE) characterise-aged $(TWILIGHT) characterise --cells $(CELLS) --corners $(filter-out tt,$(CORNERS)) --jobs $(JOBS)
	$(STAGE) library $(MAKE) --no-print-directory libraries LIB_CELLS="$(CELLS)" LIB_CORNERS="$(CORNERS)" \
	  LIB_BUILD="--build $(BUILD_ID)"
	$(STAGE) release-index $(TWILIGHT) checks release-index $(WRITTEN)
	$(STAGE) round-trip $(TWILIGHT) liberty roundtrip --kit $(WRITTEN)
	$(STAGE) margin $(TWILIGHT) checks margin --fresh build/lib/tt --aged build/lib/aged_5y --cells $(CELLS) \
	  --factor $(MARGIN) --source "the libraries of $(RUN)" --out reports/margin.md
	$(STAGE) output-loading $(TWILIGHT) checks output-loading --cells $(CELLS) --corners $(CORNERS) \
	  --made-by "$(RUN)"
	$(STAGE) aged-vs-fresh $(MAKE) --no-print-directory aged-vs-fresh AGED_CELLS="$(CELLS)"
	$(STAGE) fastest-twin $(MAKE) --no-print-directory fastest-twin AGED_CELLS="$(CELLS)"
	$(STAGE) sta-pair $(MAKE) --no-print-directory sta-pair
	$(STAGE) reference-point $(TWILIGHT) checks reference-point --cells $(CELLS) --corners tt aged_1y aged_5y \
	  --jobs $(JOBS) --made-by "$(RUN)"
	$(STAGE) constraint-gate $(TWILIGHT) checks constraint-gate --cells $(CELLS) --corners $(CORNERS) \
	  --jobs $(JOBS) --out reports/constraint_gate.md --made-by "$(RUN)"
	$(STAGE) end-of-life $(TWILIGHT) checks end-of-life --cells $(CELLS) --jobs $(JOBS) \
	  --made-by "$(RUN)"
	$(STAGE) step-error $(TWILIGHT) checks step-error --cell $(firstword $(CELLS)) --corners tt aged_5y --jobs $(JOBS) \
	  --if-changed --made-by "$(RUN)"

# constraint index of the flip-flops from the fresh and five-year cells, into cells/constraint_index.toml (outside CI)
index: $(VENV)/installed
	$(STAGE) netlists $(MAKE) --no-print-directory netlists NETLIST_CELLS="$(CELLS)" NETLIST_AGES=5
	$(STAGE) constraint-index $(TWILIGHT) constraint-index --cells $(SHARED_INDEX_CELLS) --jobs $(JOBS)
	for cell in $(OWN_INDEX_CELLS); do \
	  $(STAGE) constraint-index-$$cell $(TWILIGHT) constraint-index --cells $$cell --own --jobs $(JOBS) || exit 1; done

netlists: $(VENV)/installed
	for cell in $(NETLIST_CELLS); do for y in $(NETLIST_AGES); do \
	  $(TWILIGHT) age $$cell --years $$y || exit 1; done; done

# each aged library against the fresh one: entries faster when aged and clear arcs left out
# must stand in signoff/pending
aged-vs-fresh: $(VENV)/installed
	for folder in $(filter-out build/lib/tt,$(LIB_FOLDERS)); do \
	  $(TWILIGHT) checks aged-vs-fresh --fresh build/lib/tt --aged $$folder --cells $(AGED_CELLS) || exit 1; done

# each main library with its fastest twin: no entry of the twin slower, and OpenSTA reads both silently
fastest-twin: $(VENV)/installed
	$(TWILIGHT) checks fastest-twin --libs $(LIB_FOLDERS) --cells $(AGED_CELLS)

sta-pair: $(VENV)/installed
	$(TWILIGHT) checks sta-pair --libs $(LIB_FOLDERS)
	$(TWILIGHT) checks sta-edges $(foreach folder,$(LIB_FOLDERS),$(wildcard $(folder)/*.lib $(folder)/fastest/*.lib))

libraries: $(VENV)/installed
	for corner in $(LIB_CORNERS); do \
	  $(TWILIGHT) library --corner $$corner --cells $(LIB_CELLS) $(LIB_WINDOW) $(LIB_BUILD) || exit 1; \
	  $(TWILIGHT) library --corner $$corner --cells $(LIB_CELLS) $(LIB_WINDOW) $(LIB_BUILD) --fastest || exit 1; done

# tests: unit tests, the CI sample characterised afresh, sign-off and our own checks. The unit
# tests run one process, so the sample shares the machine with them.
test: $(VENV)/installed
	$(MAKE) --no-print-directory -j2 unit-stage sample-stage
	$(STAGE) signoff-fresh signoff run signoff/ci-fresh.toml
	$(STAGE) signoff-aged signoff run signoff/ci-aged.toml
	$(STAGE) round-trip $(TWILIGHT) liberty roundtrip --kit $(WINDOW_WRITTEN)
	$(STAGE) checks $(MAKE) --no-print-directory checks
	$(STAGE) merge $(MAKE) --no-print-directory merge
	$(STAGE) signoff-full-fresh signoff run signoff/full-fresh.toml
	$(STAGE) signoff-full-aged signoff run signoff/full-aged.toml
	$(STAGE) pending $(TWILIGHT) checks pending signoff/pending

unit: $(VENV)/installed
	$(PY) -m pytest -q tests

unit-stage: $(VENV)/installed
	$(STAGE) unit $(PY) -m pytest -q tests

sample-stage: $(VENV)/installed
	$(STAGE) sample $(MAKE) --no-print-directory sample

# the fresh corner first, whose setup and hold seed the aged searches
sample: $(VENV)/installed
	$(MAKE) --no-print-directory netlists NETLIST_CELLS="$(SAMPLE_CELLS)" NETLIST_AGES=5
	$(TWILIGHT) characterise --cells $(SAMPLE_CELLS) --corners tt --jobs $(JOBS) --window $(WINDOW)
	$(TWILIGHT) characterise --cells $(SAMPLE_CELLS) --corners $(filter-out tt,$(SAMPLE_CORNERS)) --jobs $(JOBS) \
	  --window $(WINDOW)
	$(MAKE) --no-print-directory libraries LIB_CELLS="$(SAMPLE_CELLS)" LIB_CORNERS="$(SAMPLE_CORNERS)" \
	  LIB_WINDOW="--window $(WINDOW)"

checks: $(VENV)/installed
	$(TWILIGHT) checks aged-vs-fresh --fresh $(SAMPLE_LIBS)/tt --aged $(SAMPLE_LIBS)/aged_5y --cells $(SAMPLE_CELLS) \
	  --window
	$(TWILIGHT) checks fastest-twin --libs $(SAMPLE_LIBS)/tt $(SAMPLE_LIBS)/aged_5y --cells $(SAMPLE_CELLS)
	$(TWILIGHT) checks sta-pair --libs $(SAMPLE_LIBS)/tt $(SAMPLE_LIBS)/aged_5y
	$(TWILIGHT) checks sta-edges $(SAMPLE_LIBS)/tt/*.lib $(SAMPLE_LIBS)/aged_5y/*.lib $(SAMPLE_LIBS)/tt/fastest/*.lib \
	  $(SAMPLE_LIBS)/aged_5y/fastest/*.lib
	$(TWILIGHT) checks yosys-map --libs $(SAMPLE_LIBS)/tt $(SAMPLE_LIBS)/aged_5y $(SAMPLE_LIBS)/tt/fastest \
	  $(SAMPLE_LIBS)/aged_5y/fastest
	$(TWILIGHT) checks output-loading --cells $(SAMPLE_CELLS) --corners $(SAMPLE_CORNERS) --window $(WINDOW) \
	  --out build/output_loading.md
	$(TWILIGHT) checks constraint-gate --cells $(SAMPLE_CELLS) --corners $(SAMPLE_CORNERS) --window $(WINDOW) \
	  --jobs $(JOBS) --out build/constraint_gate.md

# own tests that sign-off runs on copies with a planted fault (tests/faults)
fault-pmos-sign: $(VENV)/installed
	$(PY) -m pytest -q tests/test_ageing.py tests/test_characterise.py \
	  -k "writer_on_stub or carries_less_current or pmos_sign_point"

fault-memory-nodes: $(VENV)/installed
	$(PY) -m pytest -q tests/test_stress.py

fault-exponents: $(VENV)/installed
	$(PY) -m pytest -q tests/test_ageing.py -k "exponents or calibration"

fault-constraint-edges: $(VENV)/installed
	$(PY) -m pytest -q tests/test_constraint.py -k "hand_deck"

fault-liberty-writer: $(VENV)/installed
	$(PY) -m pytest -q tests/test_liberty.py tests/test_toolkit.py -k "round_trip"

fault-liberty-scale: $(VENV)/installed
	$(PY) -m pytest -q tests/test_toolkit.py -k "scale"

fault-clear-verdict: $(VENV)/installed
	$(PY) -m pytest -q tests/test_library.py -k "faster_than_fresh or worst_of_unequal"

fault-part-hash: $(VENV)/installed
	$(PY) -m pytest -q tests/test_parts.py -k "aged_netlist_alone"

# a build's parts of CELLS into libs/parts, after `make lib CELLS=...`
parts: $(VENV)/installed
	$(TWILIGHT) parts copy --cells $(CELLS)

# the full libraries and their fastest twins from the current parts of libs/parts, with no
# ngspice run: the aged netlists of every cell first, which the parts' inputs sha256 reads
merge: $(VENV)/installed
	$(MAKE) --no-print-directory netlists NETLIST_CELLS="$(PART_CELLS)" NETLIST_AGES="$(AGES)"
	$(TWILIGHT) parts merge --corners $(CORNERS)
	$(TWILIGHT) checks release-index $(MERGED)
	$(MAKE) --no-print-directory sta-pair

# full sign-off after `make lib CELLS=...`: the merged libraries, and each built cell's parts
# against the committed ones
signoff: merge
	for cell in $(CELLS); do \
	  signoff run signoff/fresh.toml -D cell=$$cell || exit 1; \
	  signoff run signoff/aged.toml -D cell=$$cell || exit 1; done

# generated reports, committed
reports: $(VENV)/installed
	for cell in $(CELLS); do $(TWILIGHT) stress $$cell --report reports/stress/$$cell.md || exit 1; done
	$(TWILIGHT) exponents --report reports/exponents.md

# locked sign-off limits, copied from the specification (outside CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
