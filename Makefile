# ------------------------------------------------------------------------------
# Makefile  characterise, merge, check and sign off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
BUILD   ?= build
WT       = $(PYTHON) -m wiretrip --build $(BUILD)

# kit description of kits/KIT.toml: asap7 or sky130hd
KIT ?= asap7

ifeq ($(KIT),sky130hd)
# ---------------------------------------------------------------- sky130_fd_sc_hd
# CI sample at tt_025C_1v80, slowest first. fa_1 and a22oi_1 take 960 and 580
# CPU s and are characterised outside CI with the rest of the library, at the
# nine corners (make lib KIT=sky130hd CORNERS=all).
SKY130_CI = sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__o21ai_1 \
            sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1
SKY130 = sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__a22oi_1 $(SKY130_CI)

# mission-temperature part of the CI sample
SKY130_EXTREMES = sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__inv_1
CORNERS ?= tt_025C_1v80 ss_n55C_1v60 ff_125C_1v95
CELLS_ss_n55C_1v60 ?= $(SKY130_EXTREMES)
CELLS_ff_125C_1v95 ?= $(SKY130_EXTREMES)

# kit corners first, then the mission corners at 125 C and -55 C
ALL_CORNERS = tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_125C_1v80 ss_125C_1v60 ff_125C_1v95 \
              tt_n55C_1v80 ss_n55C_1v60 ff_n55C_1v95
ifeq ($(CORNERS),all)
override CORNERS := $(ALL_CORNERS)
$(foreach c,$(ALL_CORNERS),$(eval CELLS_$(c) := $(SKY130)))
endif
CELLS_tt_025C_1v80 ?= $(SKY130_CI)
$(foreach c,$(ALL_CORNERS),$(eval CELLS_$(c) ?= $(SKY130)))
MAP_CORNERS ?= tt_025C_1v80
LIMIT_CORNERS = tt_025C_1v80
FLAVOURS = hd
NETLISTS = extract
# xor2_1 at ss_n55C_1v60 is the longest cell-corner of the CI sample, so the
# cell goes first at every corner
SLOW = sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__xor2_1
else
# ---------------------------------------------------------------- ASAP7
# CI sample, slowest cells first so that two workers finish together. FAx1,
# AOI22xp5 and MAJIxp5 in L and SL are characterised outside CI (make lib
# CELLS_tt_0p70v_25c="$(TT_ALL)"). They left CI heaviest first, as the L and
# SL cells that CI also holds in R: AOI22xp5 L when two two-core runs took
# 3374 s and 3358 s, then AOI22xp5 SL, MAJIxp5 L and MAJIxp5 SL when the
# sky130 chains took them to 3422 s and 3427 s.
CORNERS ?= tt_0p70v_25c ss_0p63v_m55c ff_0p77v_125c
TT_R  = FAx1_ASAP7_75t_R AOI22xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R BUFx8_ASAP7_75t_R \
        OAI21xp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_R NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R
TT_L  = BUFx8_ASAP7_75t_L OAI21xp5_ASAP7_75t_L \
        XOR2xp5_ASAP7_75t_L NAND2xp5_ASAP7_75t_L INVx1_ASAP7_75t_L
TT_SL = BUFx8_ASAP7_75t_SL OAI21xp5_ASAP7_75t_SL \
        XOR2xp5_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL INVx1_ASAP7_75t_SL
OUTSIDE_CI = FAx1_ASAP7_75t_L FAx1_ASAP7_75t_SL AOI22xp5_ASAP7_75t_L AOI22xp5_ASAP7_75t_SL \
             MAJIxp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_SL
TT_ALL = $(OUTSIDE_CI) $(TT_R) $(TT_L) $(TT_SL)
CELLS_tt_0p70v_25c ?= $(TT_R) $(TT_L) $(TT_SL)

# mission-temperature part of the CI sample
EXTREMES = MAJIxp5_ASAP7_75t_R BUFx8_ASAP7_75t_R XOR2xp5_ASAP7_75t_R
CELLS_ss_0p63v_m55c ?= $(EXTREMES)
CELLS_ff_0p77v_125c ?= $(EXTREMES)

# the full library: every cell at every corner, outside CI
ALL_CORNERS = tt_0p70v_25c ff_0p77v_0c ss_0p63v_100c tt_0p70v_125c ff_0p77v_125c ss_0p63v_125c \
              tt_0p70v_m55c ff_0p77v_m55c ss_0p63v_m55c
ifeq ($(CORNERS),all)
override CORNERS := $(ALL_CORNERS)
$(foreach c,$(ALL_CORNERS),$(eval CELLS_$(c) := $(TT_ALL)))
endif
$(foreach c,$(ALL_CORNERS),$(eval CELLS_$(c) ?= $(TT_ALL)))

# ABC needs INVx1 and NAND2xp5, which only the typical corner carries.
MAP_CORNERS ?= tt_0p70v_25c
LIMIT_CORNERS = tt_0p70v_25c
FLAVOURS = R L SL

NETLISTS = netlist

# FAx1 of every corner goes first, because it takes the longest
SLOW = FAx1_ASAP7_75t_L FAx1_ASAP7_75t_SL FAx1_ASAP7_75t_R
endif

# cells whose pins carry max_transition and max_capacitance, by corner
LIMIT_CELLS_tt_0p70v_25c = INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R
LIMIT_CELLS_tt_025C_1v80 = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
limited = $(filter $(CELLS_$(1)),$(LIMIT_CELLS_$(1)))

export TMPDIR = /tmp
export TERM ?= dumb

.PHONY: all lib netlist extract test unit check-heldout check-limits check-map thresholds paths paths-report generate-chains audit audit-report check-paths check-dcalc check-formats signoff pending report char-report mission-signoff library-signoff step-study bench \
        print-tt-all clean

all: lib check-map

# ---------------------------------------------------------------- characterise
netlist:
	$(WT) netlist --kit $(KIT) --flavours $(FLAVOURS)

# the project's own Magic extraction of every cell of the kit into build/extracted/
extract:
	$(WT) extract --kit $(KIT)

# one pool for every corner, so that no worker idles between corners; the
# slowest cells of every corner go first
TASKS = $(foreach c,$(CORNERS),$(foreach n,$(filter $(SLOW),$(CELLS_$(c))),$(c):$(n))) \
        $(foreach c,$(CORNERS),$(foreach n,$(filter-out $(SLOW),$(CELLS_$(c))),$(c):$(n)))

# A cell that fails is left out of its corner's library and the target fails
# after every corner is written. The limits are derived from the written
# tables, so the corner is written a second time with the limits that could be
# derived.
lib: $(NETLISTS)
	@status=0; \
	$(WT) char --tasks $(TASKS) -j $(JOBS) || status=$$?; \
	$(foreach c,$(CORNERS),$(WT) write --corner $(c) \
	  $(if $(call limited,$(c)),&& { $(WT) limits --corner $(c) --cells $(call limited,$(c)) -j $(JOBS) || status=1; } \
	    && $(WT) write --corner $(c)) \
	  && $(WT) merge --corner $(c) --cells $(CELLS_$(c)) || status=1; ) \
	exit $$status

# ---------------------------------------------------------------- own checks
# test files share out over the workers whole, so that a module's fixtures run once
unit:
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile tests

check-heldout:
	$(foreach c,$(CORNERS),$(WT) check heldout --corners $(c) --cells $(CELLS_$(c)) && ) true

# held-out points of the limits at the corners that carry them
check-limits:
	$(foreach c,$(LIMIT_CORNERS),$(WT) check limits --corners $(c) --cells $(LIMIT_CELLS_$(c)) -j $(JOBS) && ) true

check-map:
	@set -e; for corner in $(MAP_CORNERS); do \
	  mkdir -p $(BUILD)/map/$$corner; \
	  yosys -q -l $(BUILD)/map/$$corner/yosys.log \
	    -p "read_liberty -lib $(BUILD)/lib/wiretrip_$$corner.lib; read_verilog tests/cases/map/adder.v; synth -top adder; dfflibmap -liberty $(BUILD)/lib/wiretrip_$$corner.lib; abc -liberty $(BUILD)/lib/wiretrip_$$corner.lib; opt_clean; stat -liberty $(BUILD)/lib/wiretrip_$$corner.lib; write_verilog -noattr $(BUILD)/map/$$corner/adder.v"; \
	  $(PYTHON) -m wiretrip.mapcheck $(BUILD)/map/$$corner/adder.v $(BUILD)/lib/wiretrip_$$corner.lib $(BUILD)/map/$$corner; \
	done

# trip points per arc of the merged library of every corner, documented and as
# OpenSTA applies them; THRESHOLD_LIBS (in link order) and THRESHOLD_CELLS
# take other libraries and cells instead
THRESHOLD_LIBS  ?=
THRESHOLD_CELLS ?=
thresholds:
	@set -e; mkdir -p $(BUILD)/thresholds; \
	if [ -n "$(THRESHOLD_LIBS)" ]; then \
	  $(WT) thresholds $(foreach l,$(THRESHOLD_LIBS),--lib $(l)) $(foreach c,$(THRESHOLD_CELLS),--cell $(c)); \
	else for corner in $(CORNERS); do \
	  $(WT) thresholds --lib $(BUILD)/lib/wiretrip_$$corner.lib $(foreach c,$(THRESHOLD_CELLS),--cell $(c)) \
	    > $(BUILD)/thresholds/$$corner.txt; \
	  echo "$$corner: $$(tail -n 1 $(BUILD)/thresholds/$$corner.txt) ($(BUILD)/thresholds/$$corner.txt)"; \
	done; fi

# ---------------------------------------------------------------- chains
# every chain of chains/chains.toml, timed tied and sensitised, its sensitised
# paths exported with write_path_spice and simulated (PATHS_ARGS=--ci for the
# CI list, --chain NAME for one, --no-spice to time only)
PATHS_ARGS ?=
paths: netlist
	$(WT) paths -j $(JOBS) $(PATHS_ARGS)

# chains/generated.toml from the merged libraries of the nine-corner build
SEED ?= 1
generate-chains:
	$(WT) chains generate --kit $(KIT) --seed $(SEED)

# reports/paths.md, a section per kit; PATHS_COMMAND and PATHS_COMMIT name the
# run that made the chains (the commit defaults to HEAD), PATHS_REPORT is the
# file written, and the signoff reports of SIGNOFF_NAMES give the kit medians
PATHS_COMMAND ?= make paths
PATHS_COMMIT  ?=
PATHS_REPORT  ?= reports/paths.md
paths-report:
	$(WT) report-paths --command "$(PATHS_COMMAND)" --output $(PATHS_REPORT) $(if $(PATHS_COMMIT),--commit $(PATHS_COMMIT)) \
	  --signoff $(foreach n,$(SIGNOFF_NAMES),$(BUILD)/signoff/$(n)/report.json)

# the whole-path gate on build/paths/chains.csv
check-paths:
	$(WT) check paths

check-dcalc:
	$(WT) check dcalc

# range flags, the earliest stage and its re-run on every timed run of build/paths
audit:
	$(WT) audit -j $(JOBS)

# AUDIT_COMMAND and AUDIT_COMMIT name the run that made the audit (the commit
# defaults to HEAD); AUDIT_REPORT is the file written
AUDIT_COMMAND ?= make audit
AUDIT_COMMIT  ?=
AUDIT_REPORT  ?= reports/audit.md
audit-report:
	$(WT) report-audit --command "$(AUDIT_COMMAND)" --output $(AUDIT_REPORT) $(if $(AUDIT_COMMIT),--commit $(AUDIT_COMMIT))

check-formats:
	$(WT) check formats

# ---------------------------------------------------------------- sign-off
signoff:
	signoff run signoff/wiretrip.toml
	$(WT) record-signoff --report $(BUILD)/signoff/wiretrip/report.json --command "signoff run signoff/wiretrip.toml"
	signoff run signoff/wiretrip_extremes.toml
	$(WT) record-signoff --report $(BUILD)/signoff/wiretrip_extremes/report.json \
	  --command "signoff run signoff/wiretrip_extremes.toml"
	signoff run signoff/sky130hd.toml
	$(WT) record-signoff --report $(BUILD)/signoff/sky130hd/report.json --command "signoff run signoff/sky130hd.toml"
	signoff run signoff/sky130hd_extremes.toml
	$(WT) record-signoff --report $(BUILD)/signoff/sky130hd_extremes/report.json \
	  --command "signoff run signoff/sky130hd_extremes.toml"

pending:
	@echo "---- signoff/pending ----"; cat signoff/pending
	$(WT) check pending

# reports/summary.md and reports/figures/ from the build's chains, audit and
# signoff reports, a section per kit (SIGNOFF_NAMES="asap7_mission
# sky130hd_library sky130hd_measure" for the full builds of both kits)
SIGNOFF_NAMES  ?= wiretrip wiretrip_extremes sky130hd sky130hd_extremes
REPORT_DIR     ?= reports
SUMMARY_COMMAND ?= make report
report:
	$(WT) summary --output $(REPORT_DIR) --command "$(SUMMARY_COMMAND)" \
	  --signoff $(foreach n,$(SIGNOFF_NAMES),$(BUILD)/signoff/$(n)/report.json)

# REPORT_COMMAND names the run that made the build; OUTSIDE_BUILD, when set,
# adds the section on the cells outside CI from a full-library build.
REPORT_COMMAND ?= make
BENCH_BEFORE   ?= d6339d3=reports/bench/bench-d6339d3.txt
BENCH          ?= reports/bench/bench.txt
OUTSIDE_BUILD  ?=
char-report:
	$(WT) report --corners $(CORNERS) --command "$(REPORT_COMMAND)" \
	  --signoff $(BUILD)/signoff/wiretrip/report.json $(BUILD)/signoff/wiretrip_extremes/report.json \
	  --bench $(BENCH) --bench-before $(BENCH_BEFORE) \
	  $(if $(OUTSIDE_BUILD),--outside-build $(OUTSIDE_BUILD) --outside-cells $(OUTSIDE_CI) \
	    --outside-signoff $(OUTSIDE_BUILD)/signoff/asap7_mission/report.json)

# ---------------------------------------------------------------- full library
# signoff's verdict is recorded in the report whatever it is, and the target
# fails after the report is written when signoff failed.
mission-signoff:
	signoff run signoff/asap7_mission.toml --only logic
	cp $(BUILD)/signoff/asap7_mission/report.json $(BUILD)/signoff/asap7_mission_logic.json
	@status=0; signoff run signoff/asap7_mission.toml || status=$$?; \
	$(WT) record-signoff --report $(BUILD)/signoff/asap7_mission/report.json \
	  --command "signoff run signoff/asap7_mission.toml"; \
	$(WT) report-mission --corners $(ALL_CORNERS) --command "make mission-signoff" \
	  --logic-signoff $(BUILD)/signoff/asap7_mission_logic.json; exit $$status

# A kit's library at its kit corners, outside CI, after make lib KIT=sky130hd
# CORNERS=all: signoff's verdict is recorded in reports/KIT-library.md whatever
# it is, and the target fails after the report is written when signoff failed.
# KIT_measure.toml gives the kit median and arcs items of the corners that the
# library configuration leaves out; its FAIL on those corners is what it
# measures, and only its ERROR (a run that could not be read) fails the target.
library-signoff:
	@status=0; signoff run signoff/$(KIT)_library.toml || status=$$?; \
	$(WT) record-signoff --report $(BUILD)/signoff/$(KIT)_library/report.json \
	  --command "signoff run signoff/$(KIT)_library.toml"; \
	signoff run signoff/$(KIT)_measure.toml --only reference,arcs; measured=$$?; [ $$measured -le 1 ] || status=1; \
	$(WT) record-signoff --report $(BUILD)/signoff/$(KIT)_measure/report.json \
	  --command "signoff run signoff/$(KIT)_measure.toml --only reference,arcs"; \
	$(WT) report-library --kit $(KIT) --corners $(ALL_CORNERS) --output reports/$(KIT)-library.md \
	  --command "make library-signoff KIT=$(KIT)" --signoff $(BUILD)/signoff/$(KIT)_library/report.json \
	  --config signoff/$(KIT)_library.toml --measure-signoff $(BUILD)/signoff/$(KIT)_measure/report.json \
	  --measure-config signoff/$(KIT)_measure.toml || status=1; exit $$status

# maximum-step study: the kit's CI-corner cells characterised afresh at each
# step of STEPS (ps) into BUILD/step/PS on a cold cache, held-out errors
# against the finest
STEPS ?= 2 5 10 20
STEP_CORNER ?= $(firstword $(CORNERS))
step-study: $(NETLISTS)
	@set -e; for step in $(STEPS); do \
	  rm -rf $(BUILD)/step/$$step; mkdir -p $(BUILD)/step/$$step; \
	  ln -sfn $(abspath $(BUILD))/extracted $(BUILD)/step/$$step/extracted; \
	  ln -sfn $(abspath $(BUILD))/netlist $(BUILD)/step/$$step/netlist; \
	  $(PYTHON) -m wiretrip --build $(BUILD)/step/$$step char --corner $(STEP_CORNER) \
	    --cells $(CELLS_$(STEP_CORNER)) -j $(JOBS) --max-step $$step; \
	  $(PYTHON) -m wiretrip --build $(BUILD)/step/$$step write --corner $(STEP_CORNER) > /dev/null; \
	done
	$(WT) step-study --corner $(STEP_CORNER) --cells $(CELLS_$(STEP_CORNER)) \
	  --output reports/$(KIT)-step-study.txt $(foreach s,$(STEPS),$(BUILD)/step/$(s))

bench: netlist
	$(WT) bench --corner tt_0p70v_25c --cells $(TT_R) -j $(JOBS)

# The sky130_fd_sc_hd sample is built ahead of the unit tests, which read it.
test: lib
	$(MAKE) KIT=sky130hd lib
	$(MAKE) unit check-heldout check-limits check-map thresholds
	$(MAKE) KIT=sky130hd check-heldout check-limits check-map
	$(MAKE) paths PATHS_ARGS=--ci
	$(MAKE) audit check-paths check-dcalc check-formats signoff pending
	$(MAKE) paths-report PATHS_COMMAND="make test" PATHS_REPORT=$(BUILD)/paths/paths.md
	$(MAKE) audit-report AUDIT_COMMAND="make test" AUDIT_REPORT=$(BUILD)/audit/audit.md
	$(MAKE) report REPORT_DIR=$(BUILD)/report SUMMARY_COMMAND="make test"

print-tt-all:
	@echo $(TT_ALL)

clean:
	rm -rf $(BUILD)
