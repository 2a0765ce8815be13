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
