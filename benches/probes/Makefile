# Probes for GURPA (see README.md in this folder).
#
#   make -C benches/probes caparray-mismatch [RUN=build/probes]
#   make -C benches/probes hv-nmos-offset    [RUN=build/probes]
#   make -C benches/probes settle-probe      [RUN=build/probes]
#
# RUN is taken relative to the project root. Each probe runs in its own folder
# $(RUN)/<probe>/ that holds the deck, the kit's .spiceinit and the log; the settle
# probe has one such folder per run, $(RUN)/settle_probe/<corner>/<run>/.
# PDK_ROOT must point at the kit installation (the folder that holds ihp-sg13g2).

SHELL    := bash
NGSPICE  ?= ngspice
PYTHON   ?= python3
RUN      ?= build/probes

PROBES   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(abspath $(PROBES)/../..)
SPICEINIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
ARRAY    := build/spice/cfcs_caparray.spice
DESIGN   ?= designs/stage1.toml
SPEC     ?= specs/stage1.toml
TABLES   ?= build/tables

export PDK := ihp-sg13g2
TIMEFORMAT := cpu %U s user, %S s sys, %R s wall
export TIMEFORMAT

.PHONY: caparray-mismatch hv-nmos-offset settle-probe all kit

all: caparray-mismatch hv-nmos-offset settle-probe

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f "$(SPICEINIT)" || { echo "missing $(SPICEINIT)"; exit 1; }

# Probe A: C2/C1 mismatch of the generated array, 30 samples, setseed k + mc_source.
caparray-mismatch: kit
	cd $(ROOT) && $(PYTHON) -m gurpa build $(DESIGN) --spice-dir build/spice
	cd $(ROOT) && d=$(RUN)/caparray_mismatch && mkdir -p $$d && \
	  cp $(SPICEINIT) $$d/.spiceinit && \
	  cp $(PROBES)/caparray_mismatch.sp $(ARRAY) $$d/ && \
	  cd $$d && { time $(NGSPICE) -b caparray_mismatch.sp > caparray_mismatch.log 2>&1 ; } 2> cpu.txt && \
	  sed -n '/^caparray_mismatch: tt/,$$p' caparray_mismatch.log > results.txt && \
	  cat results.txt cpu.txt && \
	  grep -q 'drawn twice): delta_P(2nd) - delta_P(1st) = 0$$' results.txt || \
	  { echo "caparray-mismatch: seed repeat check failed, see $$d/caparray_mismatch.log"; exit 1; }

# Probe B: sg13_hv_nmos pair offset, 10u/0.45u and 40u/1u, 30 samples, setseed k + mc_source.
hv-nmos-offset: kit
	cd $(ROOT) && d=$(RUN)/hv_nmos_offset && mkdir -p $$d && \
	  cp $(SPICEINIT) $$d/.spiceinit && \
	  cp $(PROBES)/hv_nmos_offset.sp $$d/ && \
	  cd $$d && { time $(NGSPICE) -b hv_nmos_offset.sp > hv_nmos_offset.log 2>&1 ; } 2> cpu.txt && \
	  sed -n '/^hv_nmos_offset: tt/,$$p' hv_nmos_offset.log > results.txt && \
	  cat results.txt cpu.txt && \
	  grep -q 'drawn twice): Vos_A(2nd) - Vos_A(1st) = 0 V$$' results.txt || \
	  { echo "hv-nmos-offset: seed repeat check failed, see $$d/hv_nmos_offset.log"; exit 1; }

# Settle probe: cfcs_opamp in a stage of ideal switches and capacitors, the four corners of SPEC.
# One ngspice thread per run, at most nproc runs at a time.
settle-probe: kit
	cd $(ROOT) && $(PYTHON) -m gurpa build $(DESIGN) --spice-dir build/spice
	cd $(ROOT) && $(PYTHON) -m gurpa.measure.settle_probe --design $(DESIGN) --spec $(SPEC) \
	  --tables $(TABLES) --opamp build/spice/cfcs_opamp.spice --out $(RUN)/settle_probe --jobs $$(nproc)
	cd $(ROOT) && $(PYTHON) -m gurpa.measure.settle_probe_post --out $(RUN)/settle_probe
