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
LOGIC_REFERENCE ?= main

.PHONY: logic trim-search test-logic logic-reset logic-equiv logic-bench test-model-params logic-synth logic-power flow sta clean-logic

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

# The trim bench's own search, built the same way as the logic but linked again with only its entry
# point exported. Both libraries hold the same Verilator class names, and ngspice loads the logic's
# first, so without that the search's calls land in the logic's model.
TRIM_BUILD := $(BUILD)/trim
TRIM_RTL   := $(ROOT)/benches/trim_search.sv
TRIM_SO    := $(TRIM_BUILD)/trim_search.so

trim-search: $(TRIM_SO)

$(TRIM_SO): $(TRIM_RTL)
	rm -rf $(TRIM_BUILD)/cosim
	mkdir -p $(TRIM_BUILD)/cosim
	ln -s $(TRIM_RTL) $(TRIM_BUILD)/cosim/trim_search.v
	cd $(TRIM_BUILD)/cosim && HOME=$(TRIM_BUILD)/cosim $(NGSPICE) -- vlnggen -j 2 --top-module trim_search \
		trim_search.v < /dev/null > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(TRIM_BUILD)/cosim/trim_search.so || (cat $(TRIM_BUILD)/cosim/vlnggen.log; false)
	printf '{ global: Cosim_setup; local: *; };\n' > $(TRIM_BUILD)/cosim/exports.map
	cd $(TRIM_BUILD)/cosim/trim_search_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a \
		-pthread -lpthread -Wl,--version-script=../exports.map -o $@.new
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

# The logic must behave exactly as the logic of LOGIC_REFERENCE, a branch or commit.
logic-equiv:
	bash $(ROOT)/tests/logic/logic_equiv.sh $(LOGIC_REFERENCE)

# The logic bench of the sign-off runs this target and reads its failures line.
MODEL_RTL    := $(ROOT)/model/morpeak_channel.sv
MODEL_PARAMS ?= $(ROOT)/model/typical.params
MODEL_BENCH  := $(LOGIC_BUILD)/tests/tb_model

logic-bench:
	mkdir -p $(LOGIC_BUILD)/tests
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(MODEL_BENCH).vvp $(LOGIC_TESTS)/tb_model.sv $(MODEL_RTL) $(LOGIC_RTL)
	status=0; $(VVP) -n $(MODEL_BENCH).vvp +params=$(MODEL_PARAMS) > $(MODEL_BENCH).log || status=$$?; \
	cat $(MODEL_BENCH).log; test $$status -eq 0
	grep -q '^failures = [0-9]' $(MODEL_BENCH).log

# Each malformed parameter file must stop the model before the bench starts.
test-model-params: logic-bench
	mkdir -p $(LOGIC_BUILD)/tests/params
	grep -v '^noise_mv' $(MODEL_PARAMS) > $(LOGIC_BUILD)/tests/params/missing.params
	{ cat $(MODEL_PARAMS); echo 'noise_rms_mv 0.3'; } > $(LOGIC_BUILD)/tests/params/unknown.params
	{ cat $(MODEL_PARAMS); echo 'offset_mv 1.0'; } > $(LOGIC_BUILD)/tests/params/twice.params
	sed 's/^\(dac_lsb_mv *[0-9.]*\)/\1 mV/' $(MODEL_PARAMS) > $(LOGIC_BUILD)/tests/params/unparsed.params
	sed 's/^\(arming_mv *\)[0-9.]*/\1two/' $(MODEL_PARAMS) > $(LOGIC_BUILD)/tests/params/garbled.params
	for name in missing unknown twice unparsed garbled absent; do \
		if $(VVP) -n $(MODEL_BENCH).vvp +params=$(LOGIC_BUILD)/tests/params/$$name.params 2>&1 | grep -q 'FATAL.*morpeak_channel:'; \
		then echo "parameter file $$name: stopped"; else echo "parameter file $$name: not stopped"; exit 1; fi; \
	done

logic-synth: $(LOGIC_NET)

# The script cannot read PDK_ROOT, so the Liberty enters through a link in the build folder.
$(LOGIC_NET): $(LOGIC_RTL) $(ROOT)/flow/logic_synth.ys
	mkdir -p $(LOGIC_BUILD)
	test -f $(LOGIC_LIB)
	ln -sf $(LOGIC_LIB) $(LOGIC_BUILD)/sg13g2_stdcell_typ.lib
	cd $(ROOT) && TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -s flow/logic_synth.ys

logic-power:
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

all: logic trim-search logic-synth layout-gds

tran: logic
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER)

cal: logic trim-search
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER)

sim: logic trim-search
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
unit:
	cd $(ROOT) && $(PYTHON) -m pytest -q tests

# Every configuration is run to its verdict before the status is taken, so one failure hides no other.
# The others run beside the channel's, whose output streams, each into a log of its own under
# build/test that is printed after it: the core's took about 7 minutes beside it in the CI run on
# 4b063da.
SIDE_CONFIGS := $(filter-out $(ROOT)/$(CONFIG),$(CONFIGS))

test: all unit test-logic test-model-params
	@cd $(ROOT) && mkdir -p build/test && status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		$(SIGNOFF) run $${config#$(ROOT)/} > build/test/$$(basename $$config .toml).log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
		echo "== $${config#$(ROOT)/}"; cat build/test/$$(basename $$config .toml).log; \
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

# RECORDS
# Records too long for CI run the model in Icarus on one core each and write their own sections of
# doc/model_records.rst and their plots. A record fails only when its run fails, and a compile error
# is written into its section too.
RECORDS_DIR     := $(ROOT)/records
RECORDS_BUILD   := $(BUILD)/records
RECORDS_PYTHON  ?= $(BUILD)/venv/bin/python3
RECORD_NAMES    := linearity capture pileup trim fall
CASE_RECORDS    := trim fall
PILEUP_SEED     ?= 1
PILEUP_ARRIVALS ?= 10000
TRIM_SIGMA_MV   ?= 4.9
TRIM_SEED       ?= 1
TRIM_DRAWS      ?= 300
RECORD_PARAMS   := $(patsubst $(ROOT)/%,%,$(abspath $(MODEL_PARAMS)))

RECORD_ARGS_pileup := +seed=$(PILEUP_SEED) +arrivals=$(PILEUP_ARRIVALS)
RECORD_VARS_pileup := PILEUP_SEED=$(PILEUP_SEED) PILEUP_ARRIVALS=$(PILEUP_ARRIVALS)
RECORD_ARGS_trim   := +seed=$(TRIM_SEED) +draws=$(TRIM_DRAWS) +sigma_mv=$(TRIM_SIGMA_MV)
RECORD_VARS_trim   := TRIM_SIGMA_MV=$(TRIM_SIGMA_MV) TRIM_SEED=$(TRIM_SEED) TRIM_DRAWS=$(TRIM_DRAWS)
RECORD_ARGS_fall   := $(RECORD_ARGS_trim)
RECORD_VARS_fall   := $(RECORD_VARS_trim)

# CASES
# A case is a parameter file, the parity bias in mV and the boost's end step in %, each from the trim
# bench. Each corner runs at the upper end of its measured bias and at the 0.1 mV target, with both
# ends of the measured boost step. The fall record runs the same draws at slow_cold.
TRIM_CASES ?= $(foreach corner,typical_fit:0.50 slow_cold:0.17 fast_hot:1.00,\
                $(foreach bias,$(word 2,$(subst :, ,$(corner))) 0.10,\
                  $(foreach step,-2.8 2.6,model/$(word 1,$(subst :, ,$(corner))).params:$(bias):$(step))))
FALL_CASES ?= $(foreach bias,0.17 0.10 0.00,$(foreach step,-2.8 2.6,model/slow_cold.params:$(bias):$(step)))
RECORD_CASES_trim := $(TRIM_CASES)
RECORD_CASES_fall := $(FALL_CASES)

.PHONY: records $(addprefix record-,$(RECORD_NAMES))

# Every record runs to its end before the status is taken, so one failure hides no other.
records:
	@status=0; \
	for name in $(RECORD_NAMES); do $(MAKE) --no-print-directory record-$$name || status=1; done; \
	exit $$status

$(addprefix record-,$(RECORD_NAMES)): record-%:
	@$(RECORDS_PYTHON) -c 'import matplotlib' 2>/dev/null || { \
		echo "records: $(RECORDS_PYTHON) has no matplotlib; make it with" \
			"python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib numpy pytest" >&2; exit 1; }
	@$(MAKE) --no-print-directory $(if $(filter $*,$(CASE_RECORDS)),record-cases,record-one) RECORD=$*

.PHONY: record-one record-cases

record-one:
	@mkdir -p $(RECORDS_BUILD)
	@cd $(ROOT) && start=$$(date +%s); status=0; \
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I $(RECORDS_DIR) -o $(RECORDS_BUILD)/$(RECORD).vvp $(RECORDS_DIR)/$(RECORD).sv \
		$(MODEL_RTL) $(LOGIC_RTL) > $(RECORDS_BUILD)/$(RECORD).log 2>&1 || status=$$?; \
	if [ $$status -eq 0 ]; then \
		$(VVP) -n $(RECORDS_BUILD)/$(RECORD).vvp +params=$(MODEL_PARAMS) $(RECORD_ARGS_$(RECORD)) \
			>> $(RECORDS_BUILD)/$(RECORD).log 2>&1 || status=$$?; \
	fi; \
	$(RECORDS_PYTHON) records/records.py $(RECORD) $(RECORDS_BUILD)/$(RECORD).log --params $(MODEL_PARAMS) \
		--command "$(strip make record-$(RECORD) MODEL_PARAMS=$(RECORD_PARAMS) $(RECORD_VARS_$(RECORD)))" \
		--status $$status --seconds $$(( $$(date +%s) - start )) --plot doc/record_$(RECORD).png

# Each case runs in a simulation and a log of its own, and the record's section holds every case.
record-cases:
	@mkdir -p $(RECORDS_BUILD)
	@cd $(ROOT) && start=$$(date +%s); status=0; logs=; params=; number=0; \
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I $(RECORDS_DIR) -o $(RECORDS_BUILD)/$(RECORD).vvp $(RECORDS_DIR)/$(RECORD).sv \
		$(MODEL_RTL) $(LOGIC_RTL) > $(RECORDS_BUILD)/$(RECORD).log 2>&1 || status=$$?; \
	for case in $(RECORD_CASES_$(RECORD)); do \
		number=$$((number + 1)); file=$${case%%:*}; rest=$${case#*:}; \
		log=$(RECORDS_BUILD)/$(RECORD)_$$number.log; cp $(RECORDS_BUILD)/$(RECORD).log $$log; \
		logs="$$logs $$log"; params="$$params --params $$file"; \
		if [ $$status -eq 0 ]; then \
			$(VVP) -n $(RECORDS_BUILD)/$(RECORD).vvp +params=$$file $(RECORD_ARGS_$(RECORD)) \
				+bias_mv=$${rest%%:*} +boost_step_pct=$${rest#*:} >> $$log 2>&1 || status=$$?; \
		fi; \
	done; \
	$(RECORDS_PYTHON) records/records.py $(RECORD) $$logs $$params \
		--command "$(strip make record-$(RECORD) $(RECORD_VARS_$(RECORD)))" \
		--status $$status --seconds $$(( $$(date +%s) - start )) --plot doc/record_$(RECORD).png
