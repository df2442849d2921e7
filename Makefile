# VARIABLES
ROOT       := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD      := $(ROOT)/build
PDK_ROOT   ?= /opt/pdk
NGSPICE    ?= ngspice
IVERILOG   ?= iverilog
VVP        ?= vvp
YOSYS      ?= yosys

LOGIC_BUILD := $(BUILD)/logic
LOGIC_RTL   := $(ROOT)/rtl/morpeak_logic.sv
COSIM_RTL   := $(ROOT)/rtl/morpeak_cosim.sv
LOGIC_SO    := $(LOGIC_BUILD)/morpeak_cosim.so
LOGIC_NET   := $(LOGIC_BUILD)/morpeak_logic.v
LOGIC_TESTS := $(ROOT)/tests/logic
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: logic test-logic logic-reset logic-synth logic-power flow sta clean-logic

# LOGIC
logic: $(LOGIC_SO)

# vlnggen names its output after the first argument ending in .v, so the wrapper enters through a .v link.
# The library is renamed into place, so that a simulation still running keeps the copy it loaded.
$(LOGIC_SO): $(LOGIC_RTL) $(COSIM_RTL)
	rm -rf $(LOGIC_BUILD)/cosim
	mkdir -p $(LOGIC_BUILD)/cosim
	ln -s $(COSIM_RTL) $(LOGIC_BUILD)/cosim/morpeak_cosim.v
	cd $(LOGIC_BUILD)/cosim && HOME=$(LOGIC_BUILD)/cosim $(NGSPICE) -- vlnggen -j 2 --top-module morpeak_cosim \
		$(LOGIC_RTL) morpeak_cosim.v < /dev/null > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(LOGIC_BUILD)/cosim/morpeak_cosim.so || (cat $(LOGIC_BUILD)/cosim/vlnggen.log; false)
	cp $(LOGIC_BUILD)/cosim/morpeak_cosim.so $@.new
	mv -f $@.new $@

test-logic: logic-reset
	mkdir -p $(LOGIC_BUILD)/tests
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I $(LOGIC_TESTS) -o $(LOGIC_BUILD)/tests/tb_logic.vvp $(LOGIC_TESTS)/tb_logic.sv $(LOGIC_RTL)
	$(VVP) -n $(LOGIC_BUILD)/tests/tb_logic.vvp

# The reset bench of the sign-off runs this target and reads its unknown_outputs line.
logic-reset:
	mkdir -p $(LOGIC_BUILD)/tests
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I $(LOGIC_TESTS) -o $(LOGIC_BUILD)/tests/tb_reset.vvp $(LOGIC_TESTS)/tb_reset.sv $(LOGIC_RTL)
	$(VVP) -n $(LOGIC_BUILD)/tests/tb_reset.vvp

logic-synth: $(LOGIC_NET)

# The script cannot read PDK_ROOT, so the Liberty enters through a link in the build folder.
$(LOGIC_NET): $(LOGIC_RTL) $(ROOT)/flow/logic_synth.ys
	mkdir -p $(LOGIC_BUILD)
	test -f $(LOGIC_LIB)
	ln -sf $(LOGIC_LIB) $(LOGIC_BUILD)/sg13g2_stdcell_typ.lib
	cd $(ROOT) && TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -s flow/logic_synth.ys

logic-power: $(LOGIC_NET)
	bash $(ROOT)/flow/logic_power.sh

# The flow bench of the sign-off runs this target and reads its three figures.
flow:
	bash $(ROOT)/flow/logic_flow.sh

# The routed netlist is timed at each corner, and the flow runs first only when there is none.
sta:
	bash $(ROOT)/flow/logic_flow.sh sta

clean-logic:
	rm -rf $(LOGIC_BUILD)

# CHANNEL
CORNER  ?= typical
BENCH   ?= tran
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/morpeak.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard $(ROOT)/signoff/*.toml))

.PHONY: all tran cal sim unit test layout pex model

all: logic logic-synth layout-gds

tran: logic
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER)

cal: logic
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER)

sim: logic
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
unit:
	cd $(ROOT) && $(PYTHON) -m pytest -q tests

# Every configuration is run to its verdict before the status is taken, so one failure hides no other.
test: all unit test-logic
	@cd $(ROOT) && status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $${config#$(ROOT)/} || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# LAYOUT
CORE_CONFIG := signoff/core.toml
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout-gds layout-plot

layout-gds:
	cd $(ROOT) && KLAYOUT_PATH=$(KLAYOUT_PATH) PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/core.py

layout: layout-gds
	cd $(ROOT) && $(SIGNOFF) run $(CORE_CONFIG) --only drc,lvs

# The extracted netlist holds capacitance only, which is the configuration's default.
pex: layout-gds
	cd $(ROOT) && $(SIGNOFF) extract $(CORE_CONFIG) core
	cd $(ROOT) && $(SIGNOFF) sim $(CORE_CONFIG) decision --corner $(CORNER)

layout-plot:
	cd $(ROOT) && $(PYTHON_EXE) layout/plot.py

# MODEL
model: logic
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# MODEL RECORDS
# The untrimmed sigma is the trim bench's at typical, from the clean-clone CI run of 2026-12-24 on 1d2d765.
MODEL_PARAMS       ?= model/typical_fit.params
UNTRIMMED_SIGMA_MV ?= 4.9

.PHONY: records record-linearity record-phases record-pileup record-trim

records: record-linearity record-phases record-pileup record-trim

record-linearity record-phases record-pileup:
	cd $(ROOT) && $(PYTHON) model/records.py $(@:record-%=%) $(MODEL_PARAMS)

record-trim:
	cd $(ROOT) && $(PYTHON) model/records.py trim $(MODEL_PARAMS) $(UNTRIMMED_SIGMA_MV)
