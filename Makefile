PYTHON := /usr/bin/python3
CONFIG := signoff/rimec.toml
CORNER ?= tt

.PHONY: all setup test pytest lock signoff loop bench pending clean logic wire2x crossings

all: test

setup:
	tools/setup.sh

# TESTS
test: setup pytest lock signoff pending

pytest:
	$(PYTHON) -B -m pytest -q -p no:cacheprovider tests

lock:
	signoff lock

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# MAIN JOB
# The transistor loop at one corner, with its lock transient drawn into doc/.
loop: setup
	RIMEC_PLOT=$(CURDIR)/doc/lock_transient.png signoff sim $(CONFIG) loop --corner $(CORNER)

# One bench at one corner while designing (make bench BENCH=vcdl CORNER=ss).
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The control logic by hand: lint, synthesis check, and the logic bench on the
# hand-written tt parameters (sign-off runs it on block runs instead).
logic:
	verilator --lint-only -Wall --top-module rimec_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top rimec_ctrl; synth -top rimec_ctrl"
	$(PYTHON) -B benches/logic.py --params tests/cases/model_params_tt.txt

# Every row's bench at each of its corners with the wire loads doubled, beside the
# figures of the last `make signoff`, into doc/wire_loads.md (make wire2x JOBS=8
# LABEL="the run named"). It costs about as much as the whole sign-off run.
JOBS ?= 1
wire2x: setup
	$(PYTHON) -B tools/wire_loads.py --nominal build/signoff/rimec --label "$(LABEL)" --jobs $(JOBS)

# Each block's shortest bench once at the crossings of the ranges, into doc/crossings.md.
crossings: setup
	$(PYTHON) -B tools/crossings.py --jobs $(JOBS)

clean:
	rm -rf build
