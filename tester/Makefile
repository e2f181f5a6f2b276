# Trim tester on the real-number model

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

SIM = verilator
TOPLEVEL_LANG = verilog
VERILOG_SOURCES = $(ROOT)/model/kowsig_model.sv $(ROOT)/rtl/stimgen.sv
COCOTB_TOPLEVEL = kowsig_model
COCOTB_TEST_MODULES ?= trim_tester
COCOTB_HDL_TIMEUNIT = 1ns
COCOTB_HDL_TIMEPRECISION = 1ps
SIM_BUILD ?= $(ROOT)/build/tester/sim_build

# PARAMS is the model's parameter file, TESTER the folder of the test module
PARAMS ?= $(ROOT)/tester/ideal.params
TESTER ?= $(ROOT)/tester
COCOTB_PLUSARGS = +params=$(PARAMS)
export COCOTB_RANDOM_SEED = 1
export PYTHONPATH := $(TESTER)$(if $(PYTHONPATH),:$(PYTHONPATH))

include $(shell cocotb-config --makefiles)/Makefile.sim
