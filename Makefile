# GURPA: build, check and sign off the residue stages. `make` sets up and builds; `make test` is what CI runs.
# Run from the project root. Tools on the machine: klayout (with the kit's PCells), ngspice, signoff.

PYTHON     ?= python3
KLAYOUT    ?= klayout
KLAYOUT_PATH_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SPEC       ?= specs/stage1.toml
DESIGN     ?= designs/stage1.toml
BUILD      := build
PREDICT    := $(BUILD)/predict/stage1.csv

SPICE := $(BUILD)/spice/cfcs_caparray.spice $(BUILD)/spice/cfcs_opamp.spice $(BUILD)/spice/cfcs_network.spice \
         $(BUILD)/spice/cfcs_stage1.spice
GDS_ARRAY := $(BUILD)/gds/cfcs_caparray.gds
GDS_OPAMP := $(BUILD)/gds/cfcs_opamp.gds
GDS_STAGE := $(BUILD)/gds/cfcs_stage1.gds
GDS   := $(GDS_ARRAY) $(GDS_OPAMP) $(BUILD)/gds/cfcs_network.gds $(GDS_STAGE)
PICTURE := doc/figures/cfcs_stage1.png
PY_SRC := $(wildcard gurpa/*.py gurpa/*/*.py)

.PHONY: all install tools tables design predict check-design bench spice layout check-layout check-antenna picture \
        characterise characterise-mc \
        test pytest signoff signoff-cfcs_stage1 lock clean

all: install tables design predict spice layout

# Python dependencies (numpy, klayout) and pytest, into the running python3; the EDA tools must be on PATH.
install: tools
	@$(PYTHON) -c "import gurpa, numpy, klayout.db, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet -e ".[test]"

tools:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must name the folder of the process kits"; exit 1; }
	@for t in $(KLAYOUT) ngspice signoff rsync patch git; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t (see README.md)"; exit 1; }; done
	@test -d $(KLAYOUT_PATH_KIT) || { echo "missing kit: $(KLAYOUT_PATH_KIT)"; exit 1; }

# Device tables (gurpa/tables.py): 108 ngspice decks, one run folder and one thread each, in parallel on the cores.
# The stamp is written only when the build succeeds; a failed build removes it first.
tables: $(BUILD)/tables/.done
$(BUILD)/tables/.done: gurpa/tables.py
	@rm -f $@
	$(PYTHON) -m gurpa.tables build --out $(BUILD)/tables
	@touch $@

# The sizer (gurpa/sizing/): designs/stage1.toml is generated from the specification and the tables, and committed.
SIZE_SRC := $(wildcard gurpa/sizing/*.py gurpa/circuits/*.py gurpa/geometry/*.py) gurpa/spec.py gurpa/design.py gurpa/tables.py
design: $(DESIGN)
$(DESIGN): $(SPEC) $(BUILD)/tables/.done $(SIZE_SRC)
	$(PYTHON) -m gurpa size $(SPEC) --tables $(BUILD)/tables --out $@

# Per-corner predictions of the sized design, before any layout.
predict: $(PREDICT)
$(PREDICT): $(DESIGN) $(SPEC) $(BUILD)/tables/.done $(SIZE_SRC)
	$(PYTHON) -m gurpa predict $(DESIGN) --spec $(SPEC) --tables $(BUILD)/tables --out $@

# CPU time of the sizer with the tables built: whole-process user + sys time of BENCH_RUNS runs, each into a
# scratch file.
BENCH_RUNS ?= 3
MC_RUN ?= mc-1
bench: $(BUILD)/tables/.done
	@mkdir -p $(BUILD)/bench
	@for k in $$(seq $(BENCH_RUNS)); do \
	  /usr/bin/time -f "%U %S" -o $(BUILD)/bench/time_$$k.txt \
	    $(PYTHON) -m gurpa size $(SPEC) --tables $(BUILD)/tables --out $(BUILD)/bench/stage1.toml > /dev/null || exit 1; \
	done
	@cat $(BUILD)/bench/time_*.txt | awk '{ s = $$1 + $$2; t += s; if (s > m) m = s; n++ } \
	  END { printf "bench: gurpa size, %d runs, CPU per run %.2f s mean, %.2f s largest\n", n, t / n, m }'

# The committed design must be what the sizer writes from the committed specification.
check-design: design
	@git diff --exit-code -- $(DESIGN) || { echo "check-design: $(DESIGN) differs from what gurpa size writes"; exit 1; }

# Every cell's netlist comes from one command; the stamp stands for them all.
spice: $(BUILD)/spice/.done
$(BUILD)/spice/.done: $(DESIGN) $(PY_SRC)
	@rm -f $@
	$(PYTHON) -m gurpa build $(DESIGN) --spice-dir $(BUILD)/spice
	@for f in $(SPICE); do test -s $$f || { echo "spice: $$f was not written"; exit 1; }; done
	@touch $@

# Every cell's layout comes from one KLayout run; the stamp stands for them all.
layout: $(BUILD)/gds/.done
$(BUILD)/gds/.done: $(DESIGN) $(PY_SRC)
	@rm -f $@
	@mkdir -p $(BUILD)/gds/tmp
	TMPDIR=$(abspath $(BUILD)/gds/tmp) KLAYOUT_PATH=$(KLAYOUT_PATH_KIT) $(KLAYOUT) -zz -rd design=$(DESIGN) -rd out=$(BUILD)/gds \
	  -r gurpa/layout/build.py
	@for f in $(GDS); do test -s $$f || { echo "layout: $$f was not written"; exit 1; }; done
	@touch $@

# The project's own layout checks; both run, and any failure fails the target.
check-layout: layout
	@rc=0; \
	$(PYTHON) -m gurpa.checks.guard_ring $(GDS_ARRAY) || rc=1; \
	$(PYTHON) -m gurpa.checks.guard_ring --protect input-pair $(GDS_OPAMP) || rc=1; \
	$(PYTHON) -m gurpa.checks.common_centroid $(GDS_ARRAY) || rc=1; \
	exit $$rc

# The kit's antenna rules on every built cell, each in its own run folder under build/antenna.
check-antenna: layout
	$(PYTHON) -m gurpa.checks.antenna --out $(BUILD)/antenna $(GDS)

# A picture of the stage's layout for the documents, drawn from its GDS.
picture: $(PICTURE)
$(PICTURE): $(BUILD)/gds/.done doc/figures/stage1_layout.py
	$(KLAYOUT) -zz -rd gds=$(GDS_STAGE) -rd out=$@ -r doc/figures/stage1_layout.py

pytest: install tables
	$(PYTHON) -m pytest -q

signoff-cfcs_stage1: spice layout $(PREDICT)
	signoff run signoff/cfcs_stage1.toml

signoff: signoff-cfcs_stage1

# The long forms outside CI: the settle and settle_offset benches with every conversion from both predecessors, on
# the extracted stage at every corner, into build/characterise.
characterise: spice layout $(PREDICT)
	GURPA_FORM=full signoff sim signoff/cfcs_stage1.toml settle settle_offset --out $(BUILD)/characterise

# The mc bench's full form over its 30 samples, and the tables of its samples for the documents. signoff sim exits
# non-zero on a missed row (settle_mc), while the report fails on any sample without all its figures.
characterise-mc: spice layout $(PREDICT)
	-GURPA_FORM=full signoff sim signoff/cfcs_stage1.toml mc --samples 30 --out $(BUILD)/characterise-mc
	$(PYTHON) -m gurpa.measure.mc_report $(BUILD)/characterise-mc/spec/mc --run $(MC_RUN) > $(BUILD)/mc-samples.md
	cp $(BUILD)/mc-samples.md doc/mc-samples.md

# What .ci/run runs: unit tests, every build from source, the own checks, signoff, and the open items.
test: install tables
	$(PYTHON) -m pytest -q
	$(MAKE) all
	$(MAKE) check-design
	$(MAKE) check-layout
	$(MAKE) check-antenna
	$(MAKE) signoff
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

# Copy the locked corners and rows from the shared lock (never edited here).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
