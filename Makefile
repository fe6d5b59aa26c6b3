# COIR: the read path of an LPDDR-style DRAM interface, one byte at 1.6 Gb/s per pin, IHP SG13G2.
#
#   make lane [CORNER=tt|ss|ff]   one DQ bit and its strobe in transistors, PRBS7 through the channel
#   make test                     the project's tests, then the whole sign-off (`signoff run`)
#   make deps                     the Python packages of requirements.txt (both targets above call it)
#
#   make budget [CORNER=ss]       the model's eye and its voltage and timing budget (bench budget)
#   make train  [CORNER=ss]       the RTL's training (seq) against the model at the corner, each step's codes
#   make idle   [CORNER=ss]       wake from idle: rx_bias and rx_amp settling in transistors, then the RTL's
#                                 idle exit against the model (bench wake)
#
# The specification's other targets (drift, dfe-layout, datasheet) come with the issues that build them;
# until then they stop with a message, and signoff/pending lists what is missing.

SHELL   := /bin/bash
CORNER  ?= tt
CORNERS := tt ss ff
PYTHON  ?= python3
CONFIG  := signoff/coir.toml
STAMP   := build/.deps

.PHONY: lane test deps tools corner pytest signoff budget train idle drift dfe-layout datasheet clean

deps: $(STAMP)
$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	@touch $@

tools:
	@for t in ngspice iverilog yosys signoff; do \
	  command -v $$t >/dev/null || { echo "make: $$t is not on PATH; the machine's tools are needed (README.md)" >&2; exit 1; }; \
	done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "make: the kit ihp-sg13g2 is not under PDK_ROOT" >&2; exit 1; }

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are tt, ss and ff" >&2; exit 2;; esac

lane: deps tools corner
	signoff sim $(CONFIG) lane --corner $(CORNER)

budget: deps tools corner
	signoff sim $(CONFIG) budget --corner $(CORNER)

train: deps tools corner
	$(PYTHON) tb/train.py --corner $(CORNER)

idle: deps tools corner
	signoff sim $(CONFIG) wake --corner $(CORNER)

pytest: deps tools
	$(PYTHON) -m pytest -q tests

signoff: deps tools
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "---- signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make test: sign-off failed" >&2; exit 1; }

test: pytest signoff

drift dfe-layout datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build spec
