# ------------------------------------------------------------------------------
# Makefile  characterise, merge, check and sign off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
BUILD   ?= build
WT       = $(PYTHON) -m wiretrip --build $(BUILD)

# CI sample
CORNERS ?= tt_0p70v_25c
CELLS_tt_0p70v_25c ?= AOI22xp5_ASAP7_75t_R BUFx8_ASAP7_75t_R INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R
FLAVOURS = $(sort $(foreach c,$(CORNERS),$(foreach n,$(CELLS_$(c)),$(lastword $(subst _, ,$(n))))))

export TMPDIR = /tmp
export TERM ?= dumb

.PHONY: all lib netlist test unit check-heldout check-map signoff pending report clean

all: lib check-map

# ---------------------------------------------------------------- characterise
netlist:
	$(WT) netlist --flavours $(FLAVOURS)

lib: netlist
	$(foreach c,$(CORNERS),$(WT) char --corner $(c) --cells $(CELLS_$(c)) -j $(JOBS) && \
	  $(WT) write --corner $(c) && $(WT) merge --corner $(c) && ) true

# ---------------------------------------------------------------- own checks
unit:
	$(PYTHON) -m pytest -q tests

check-heldout:
	$(WT) check heldout --corners $(CORNERS)

check-map:
	@set -e; for corner in $(CORNERS); do \
	  mkdir -p $(BUILD)/map/$$corner; \
	  yosys -q -l $(BUILD)/map/$$corner/yosys.log \
	    -p "read_liberty -lib $(BUILD)/lib/wiretrip_$$corner.lib; read_verilog tests/cases/map/adder.v; synth -top adder; dfflibmap -liberty $(BUILD)/lib/wiretrip_$$corner.lib; abc -liberty $(BUILD)/lib/wiretrip_$$corner.lib; opt_clean; stat -liberty $(BUILD)/lib/wiretrip_$$corner.lib; write_verilog -noattr $(BUILD)/map/$$corner/adder.v"; \
	  $(PYTHON) -m wiretrip.mapcheck $(BUILD)/map/$$corner/adder.v $(BUILD)/lib/wiretrip_$$corner.lib $(BUILD)/map/$$corner; \
	done

# ---------------------------------------------------------------- sign-off
signoff:
	signoff run signoff/wiretrip.toml

pending:
	@echo "---- signoff/pending ----"; cat signoff/pending
	$(WT) check pending

report:
	$(WT) report --corners $(CORNERS)

test: lib unit check-heldout check-map signoff pending

clean:
	rm -rf $(BUILD)
