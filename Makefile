# ============================================================================
# Makefile  -  builds the PGA controller for simulation
# ============================================================================

IVERILOG ?= iverilog
BUILD    ?= build

RTL_SOURCES := rtl/pga_ctrl.sv
RTL_VVP     := $(BUILD)/rtl/pga_ctrl.vvp

.PHONY: all rtl clean

all: rtl

# Controller for ngspice d_cosim (ivlng), which wants a single top module
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pga_ctrl -o $@ $(RTL_SOURCES)

clean:
	rm -rf $(BUILD)/rtl

# ---- layout ----------------------------------------------------------------
# Drawn OTA core from klayout.db and the kit's PCells; the GDS stays in build/
PYTHON_EXE ?= python3

.PHONY: layout layout-image

layout:
	$(PYTHON_EXE) layout/pga_core.py

layout-image: layout
	$(PYTHON_EXE) layout/core_image.py doc/pga_core_layout.png

# ---- tests and sign-off ----------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test signoff check main

test:
	python3 -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

check: test signoff

# Shortest bench of each block at the corner crossings, recorded in the notes
.PHONY: crossings
crossings: rtl layout
	python3 crossings/run.py

# Whole circuit at typical: settling of the 0 dB step and the five gains
main: rtl layout
	signoff sim signoff/pga.toml settle --corner tt
	signoff sim signoff/pga.toml function --corner tt
	@awk 'NR > 1 { printf "code %d  gain %8.4f dB\n", $$1, 20 * log($$3 / $$2) / log(10) }' \
	    build/signoff/pga.sim.function/spec/function/tt/function.dat
