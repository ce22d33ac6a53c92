SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/petfold.toml
BENCHES := gain offset op startup modes noise lobuf
LEVELS := -40,-30,-25,-20,-17,-14,-11,-8
COMPRESSION_CORNERS := tt ss_cold fs_cold

.PHONY: results test unit signoff compression

# signoff sim exits non-zero when a row misses, so every bench is run and the status comes last
results:
	@status=0; \
	for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || status=1; done; \
	exit $$status

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

comma := ,
RUNS := build/signoff/petfold.sim.gain/spec/gain

# the gain bench at each rf level on transistors, then the input 1 dB point of each corner. a sim
# that misses a row still leaves its figure; a missing figure makes the table garbled and fails here.
compression:
	@mkdir -p build/compression
	@echo "# written by make compression: gain bench on transistors (schematic), $(LEVELS) dBm" > results/compression.txt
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
