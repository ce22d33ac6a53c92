SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/petfold.toml
CORE_CONFIG := signoff/core.toml
BENCHES := gain offset op startup modes noise lobuf twotone
LEVELS := -40,-30,-25,-20,-17,-14,-11,-8
COMPRESSION_CORNERS := tt ss_cold fs_cold
CROSSINGS := ss_cold_typres,ff_hot_lowvdd,ss_passives_low,ff_passives_high
CROSSING_BENCHES := op startup modes gain
MODEL_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_hot
MODEL_FIGURES := a1_v_per_v a3_per_v2 ulim_v iip3_fit_dbm iip3_dbm transistor_short_iip3_dbm model_gain_db transistor_gain_db gain_err_db fit_rms_db bench_s
MODEL_RUNS := build/model-params
# each corner's model bench runs four simulations at once
MODEL_JOBS ?= 1

.PHONY: results test unit signoff compression crossings layout picture model-test model-params

# signoff sim exits non-zero when a row misses, so every bench is run and the status comes last
results:
	@status=0; \
	for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || status=1; done; \
	exit $$status

test: layout unit model-test signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	exit $$status

layout:
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "make layout: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py build/gds/petfold_core.gds

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/petfold_core.gds doc/core_layout.png

comma := ,
RUNS := build/signoff/petfold.sim.gain/spec/gain

# the gain bench at each rf level, then the input 1 dB point of each corner. a sim
# that misses a row still leaves its figure; a missing figure makes the table garbled and fails here.
compression:
	@mkdir -p build/compression
	@echo "# written by make compression: gain bench on transistors (extracted core, other blocks schematic), $(LEVELS) dBm" > results/compression.txt
	@for corner in $(COMPRESSION_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) gain --corner $$corner --at prf_dbm=$(LEVELS) > /dev/null; \
	  table=build/compression/$$corner.txt; \
	  echo "prf_dbm gain_db" > $$table; \
	  for level in $(subst $(comma), ,$(LEVELS)); do \
	    echo "$$level $$(sed -n 's/^gain_db = //p' $(RUNS)/$${corner}_prf_dbm_$$level.0/post.log)" >> $$table; \
	  done; \
	  figures=$$($(PYTHON) benches/compression.py $$table); status=$$?; \
	  echo "$$corner $$(echo $$figures) $$(tr '\n' ' ' < $$table)" | tee -a results/compression.txt; \
	  if [ $$status -ne 0 ] && [ $$status -ne 3 ]; then exit 1; fi; \
	done

# each block's shortest bench once at the crossings of the ranges. a missed row is recorded in
# the file like a met one and makes the target fail.
crossings:
	@echo "# written by make crossings: signoff sim benches/crossings.toml BENCH --corner $(CROSSINGS), for $(CROSSING_BENCHES)" > results/crossings.txt
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench 2>&1 | tee -a results/crossings.txt; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	exit $$status

MODEL_BUILD := build/model
MODEL_PASS := $(sort $(wildcard tests/cases/model_pass_*.txt model/params/*.txt))
MODEL_FAIL := $(sort $(wildcard tests/cases/model_fail_*.txt))
VERILATOR_FLAGS := --binary --timing -Wall -j 1

# the testbench in both simulators on every parameter file meant to pass, then every broken file,
# which must stop the model with the words on its "# expect:" line. the driver's record is read
# back once in each simulator.
model-test:
	@for tool in iverilog vvp verilator; do \
	  command -v $$tool > /dev/null || { echo "make model-test: $$tool is missing" >&2; exit 1; }; \
	done
	@mkdir -p $(MODEL_BUILD)/log
	iverilog -g2012 -o $(MODEL_BUILD)/tb_petfold.vvp model/petfold.sv model/tb_petfold.sv
	iverilog -g2012 -o $(MODEL_BUILD)/petfold_drive.vvp model/petfold.sv model/drive.sv
	verilator $(VERILATOR_FLAGS) --top-module tb_petfold -Mdir $(MODEL_BUILD)/verilator_tb -o tb_petfold \
	  model/petfold.sv model/tb_petfold.sv > $(MODEL_BUILD)/log/verilator_tb.log
	verilator $(VERILATOR_FLAGS) --top-module petfold_drive -Mdir $(MODEL_BUILD)/verilator_drive -o petfold_drive \
	  model/petfold.sv model/drive.sv > $(MODEL_BUILD)/log/verilator_drive.log
	@status=0; \
	icarus_tb="vvp -n $(MODEL_BUILD)/tb_petfold.vvp"; verilator_tb=$(MODEL_BUILD)/verilator_tb/tb_petfold; \
	icarus_drive="vvp -n $(MODEL_BUILD)/petfold_drive.vvp"; verilator_drive=$(MODEL_BUILD)/verilator_drive/petfold_drive; \
	for params in $(MODEL_PASS); do \
	  for sim in icarus verilator; do \
	    log=$(MODEL_BUILD)/log/$$sim.$$(echo $$params | tr / _); run=$${sim}_tb; \
	    if $${!run} +petfold_params=$$params > $$log 2>&1 && grep -q '^tb_petfold: PASS' $$log; then \
	      echo "$$sim $$params: pass"; \
	    else \
	      echo "$$sim $$params: FAIL, see $$log"; grep -m 20 -e FAIL -e atal $$log; status=1; \
	    fi; \
	  done; \
	done; \
	for params in $(MODEL_FAIL) $(MODEL_BUILD)/absent.txt; do \
	  expect=$$(sed -n 's/^# expect: //p' $$params 2> /dev/null); \
	  [ -e $$params ] || expect="cannot open parameter file"; \
	  if [ -z "$$expect" ]; then echo "$$params has no '# expect:' line"; status=1; continue; fi; \
	  for sim in icarus verilator; do \
	    log=$(MODEL_BUILD)/log/$$sim.$$(echo $$params | tr / _); run=$${sim}_tb; \
	    if ( $${!run} +petfold_params=$$params > $$log 2>&1 ) 2> /dev/null; then \
	      echo "$$sim $$params: ran to the end, must stop"; status=1; \
	    elif grep -qF "$$expect" $$log; then \
	      echo "$$sim $$params: stopped as it must ($$expect)"; \
	    else \
	      echo "$$sim $$params: stopped without \"$$expect\", see $$log"; status=1; \
	    fi; \
	  done; \
	done; \
	for sim in icarus verilator; do \
	  record=$(MODEL_BUILD)/$$sim.gain.txt; run=$${sim}_drive; rm -f $$record; \
	  if $${!run} +params=tests/cases/model_pass_typical.txt +record=$$record > $(MODEL_BUILD)/log/$$sim.drive.log 2>&1 \
	    && figures=$$($(PYTHON) benches/spectrum.py gain --file $$record); then \
	    echo "$$sim driver record, -40 dBm:" $$figures; \
	  else \
	    echo "$$sim driver record: FAIL, see $(MODEL_BUILD)/log/$$sim.drive.log"; status=1; \
	  fi; \
	done; \
	exit $$status

# the model bench at every corner, then each corner's parameter file into model/params and the
# figures into results/model.txt. a missed row still leaves the files and makes the target fail.
model-params:
	@mkdir -p model/params
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) --out $(MODEL_RUNS) || status=1; \
	echo "# written by make model-params: $(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS), on transistors (extracted core, other blocks schematic) and the model in Icarus; generated, do not edit" > results/model.txt; \
	echo "corner $(MODEL_FIGURES)" >> results/model.txt; \
	for corner in $(subst $(comma), ,$(MODEL_CORNERS)); do \
	  run=$(MODEL_RUNS)/spec/model/$$corner; \
	  cp $$run/params.txt model/params/$$corner.txt || exit 1; \
	  row=$$corner; \
	  for figure in $(MODEL_FIGURES); do \
	    value=$$(sed -n "s/^$$figure = //p" $$run/command.log); \
	    [ -n "$$value" ] || { echo "make model-params: $$run/command.log gives no $$figure" >&2; exit 1; }; \
	    row="$$row $$value"; \
	  done; \
	  echo "$$row" | tee -a results/model.txt; \
	done; \
	exit $$status
