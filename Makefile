# ============================================================================
# Makefile  -  builds the PGA controller for simulation
# ============================================================================

IVERILOG ?= iverilog
comma    := ,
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

# Whole circuit at typical, nominal devices: settling of the 0 dB step and
# the five gains
main: rtl layout
	signoff sim signoff/pga.toml settle --corner tt --samples 0
	signoff sim signoff/pga.toml function --corner tt --samples 0
	@awk 'NR > 1 { printf "code %d  gain %8.4f dB\n", $$1, 20 * log($$3 / $$2) / log(10) }' \
	    build/signoff/pga.sim.function/spec/function/tt/function.dat

# Sequencer bench around the model, and the controller's reset test
.PHONY: seq

seq:
	python3 -m measure.seq

# ---- digital flow ----------------------------------------------------------
# Controller through ORFS on ihp-sg13g2, with its results in build/flow
.PHONY: flow

flow:
	python3 flow/run.py

# ---- model parameters --------------------------------------------------------
# Parameters of the real-number model at each sign-off corner, written by the
# model bench into model/CORNER/; the sequencer bench and the records take tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: model-params

# A missed row (model_settling_24db is on the pending list) makes signoff sim
# exit non-zero, so its status is not used; a corner whose run failed leaves
# no parameter file in the emptied folder, and the copy fails on it.
model-params: rtl layout
	rm -rf build/signoff/pga.sim.model
	-signoff sim signoff/pga.toml model --corner $(subst $(eval) ,$(comma),$(CORNERS))
	@for corner in $(CORNERS); do \
	    mkdir -p model/$$corner; \
	    cp build/signoff/pga.sim.model/spec/model/$$corner/pga_model_params.svh model/$$corner/ || exit 1; \
	done

# ---- model records -----------------------------------------------------------
# Long runs of the model at typical, too slow for CI, each printing its figures
VVP           ?= vvp
MODEL_RECORDS := $(BUILD)/records

.PHONY: model-records model-linearity model-spectrum model-conversion

model-records: model-linearity model-spectrum model-conversion

$(MODEL_RECORDS)/%_tb.vvp: model/records/%_tb.sv model/pga_model.sv model/tt/pga_model_params.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I model/tt -s $*_tb -o $@ $< model/pga_model.sv

model-linearity: $(MODEL_RECORDS)/linearity_tb.vvp
	$(VVP) -n $< +out=$(MODEL_RECORDS)/linearity.dat
	python3 model/records/analyse.py linearity $(MODEL_RECORDS)/linearity.dat

model-spectrum: $(MODEL_RECORDS)/spectrum_tb.vvp
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	$(VVP) -n $< +out=$(MODEL_RECORDS)/spectrum.dat
	python3 model/records/analyse.py spectrum $(MODEL_RECORDS)/spectrum.dat \
	    --freq 10e3 --plot $(MODEL_RECORDS)/spectrum.png

model-conversion: $(MODEL_RECORDS)/conversion_tb.vvp
	$(VVP) -n $< +out=$(MODEL_RECORDS)/conversion.dat
	python3 model/records/analyse.py conversion $(MODEL_RECORDS)/conversion.dat

# ---- model settling record ---------------------------------------------------
# Full-scale step at each code, a code change each way and recovery from a
# twice full-scale input at 24 dB, on the typical-corner model
.PHONY: model-settling

model-settling:
	@mkdir -p $(MODEL_RECORDS)
	$(IVERILOG) -g2012 -Wall -I model/tt -s settle_tb -o $(MODEL_RECORDS)/settle.vvp \
	    model/pga_model.sv model/records/settle_tb.sv
	@for run in code0 code1 code2 code3 code4 up down; do \
	    $(VVP) -n $(MODEL_RECORDS)/settle.vvp +case=$$run +out=$(MODEL_RECORDS)/settle_$$run.dat > /dev/null \
	    && python3 -m measure.settle --file $(MODEL_RECORDS)/settle_$$run.dat --t-step 1.5u \
	        --prefix "$$run." || exit 1; \
	done
	@$(VVP) -n $(MODEL_RECORDS)/settle.vvp +case=overload +out=$(MODEL_RECORDS)/settle_overload.dat > /dev/null \
	    && python3 -m measure.settle --file $(MODEL_RECORDS)/settle_overload.dat --t-step 1.5u \
	        --band 1m --prefix overload.

# ---- datasheet plots ---------------------------------------------------------
# Pictures from the model, loop, noise and mismatch testmode runs at tt
.PHONY: plots plot-runs

plot-runs: rtl layout
	signoff sim signoff/pga.toml loop --corner tt
	signoff sim signoff/pga.toml noise --corner tt
	signoff sim signoff/pga.toml model --corner tt
	signoff sim signoff/pga.toml testmode --corner tt --samples 12

plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots.py

# ---- datasheet runs ------------------------------------------------------------
# Output swing, supply current and the open-input margins at the five corners,
# the input common-mode range at ss_cold, and the code change and overload
# recovery on the transistors at tt and ss_hot, beyond the sign-off rows
.PHONY: datasheet-runs

datasheet-runs: rtl layout
	signoff sim doc/datasheet.toml swing current openin --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
	signoff sim doc/datasheet.toml icmr --corner ss_cold
	signoff sim doc/datasheet.toml recover --corner tt,ss_hot
