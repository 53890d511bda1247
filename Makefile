# Outlay make targets

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIZES ?= rfia/sizes.tcl
CELLS := rfia_pair rfia_res
HELPERS := outlay/sizefile.tcl outlay/number.tcl outlay/layout.tcl outlay/run_magic.tcl outlay/magic.sh
JOBS ?= $(shell nproc)
export JOBS

# Header of each step, which .ci/run times; the checks run their parts side
# by side and mark them with -- instead
MARK ?= ==

# Device tables, one for each set, corner and temperature
TABLE_SETS := $(shell tclsh bin/outlay table-sets)
CORNERS := $(shell echo 'source outlay/sweep.tcl; puts $$outlay::sweep::corners' | tclsh)
TEMPS := $(shell echo 'source outlay/sweep.tcl; puts $$outlay::sweep::temps' | tclsh)
TABLES := $(foreach set,$(TABLE_SETS),$(foreach corner,$(CORNERS),$(foreach temp,$(TEMPS),build/tables/$(set)/$(corner)_$(temp).tbl)))
TABLE_CODE := outlay/sweep.tcl outlay/raw.tcl

.PHONY: all layout tables tables-bench charts lookup-error cap-check size size-check netlist netlist-check proof checks signoff test guard-ring probe-pair probe-length probe-load-noise probe-mismatch cell-figures clean

# Everything that the sign-off reads is built and checked first
all: layout tables checks signoff

# Run the size, netlist, proof, review and capacitance checks side by side.
# The size check is one process, so on two cores it would otherwise leave
# one idle. Each part's lines are printed together when it ends.
checks: tables
	@echo "$(MARK) checks"
	@echo "checks: size-check, netlist-check, proof, check-load-shift, check-card-tc and cap-check at once on $(JOBS) cores"
	@$(MAKE) --no-print-directory -j6 -Otarget MARK=-- size-check netlist-check proof check-load-shift check-card-tc \
		cap-check

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: rfia/layout/%.tcl $(SIZES) $(HELPERS)
	@mkdir -p build/gds build/mag
	@echo "layout: drawing $* from $(SIZES)"
	@bash outlay/magic.sh build/runs/layout_$* $< OUTLAY_SIZES=$(SIZES)

tables:
	@echo "$(MARK) tables"
	@test -n "$(TABLE_SETS)" || { echo "tables: bin/outlay table-sets gave no table set"; exit 1; }
	@test -n "$(CORNERS)" -a -n "$(TEMPS)" || { echo "tables: outlay/sweep.tcl gave no corners or temperatures"; exit 1; }
	@echo "tables: $(words $(TABLES)) tables of $(TABLE_SETS) on $(JOBS) jobs"
	@$(MAKE) --no-print-directory -j$(JOBS) $(TABLES)

tables-bench:
	bash outlay/tables_bench.sh $(JOBS)

# gm/ID charts of every table set at one length
L ?= 1
VDS ?= 0.9
VSB ?= 0

charts: $(TABLES) outlay/charts.tcl outlay/table.tcl
	tclsh outlay/charts.tcl -l $(L) -vds $(VDS) -vsb $(VSB)

# Lookup error of the tables against a direct .op with the whole library.
# The status file carries the script's exit code past tee.
lookup-error: tables
	@mkdir -p build doc/runs
	@(tclsh outlay/lookup_error.tcl build/runs/lookup_error; echo $$? > build/lookup_error.status) \
		| tee build/lookup_error.txt
	@test "$$(cat build/lookup_error.status)" = 0
	@cp build/lookup_error.txt doc/runs/lookup_error.txt

# Gate capacitances of the tables against an AC run between grid points
cap-check: tables
	@echo "$(MARK) cap-check"
	@mkdir -p build
	@date +%s > build/cap_check.start
	@(tclsh outlay/cap_check.tcl build/runs/cap_check; echo $$? > build/cap_check.status) \
		| tee build/cap_check.txt
	@test "$$(cat build/cap_check.status)" = 0
	@echo "cap-check: done in $$(( $$(date +%s) - $$(cat build/cap_check.start) )) s"

build/tables/%.tbl build/tables/%.noise: $(TABLE_CODE)
	@tclsh outlay/sweep.tcl $(patsubst %/,%,$(dir $*)) $(subst _, ,$(notdir $*))

# Sizes from the tables, with the sizer's log in doc/runs/size.txt and the
# sizing report in doc/sizing.rst
SIZE_CODE := bin/outlay rfia/sizing.tcl rfia/network.tcl outlay/sizer.tcl outlay/table.tcl \
	outlay/limits.tcl outlay/resistor.tcl outlay/capacitor.tcl outlay/network.tcl \
	outlay/sizefile.tcl signoff/rfia.limits.toml

size: tables
	@mkdir -p build doc/runs
	@(tclsh bin/outlay size; echo $$? > build/size.status) | tee build/size.txt
	@test "$$(cat build/size.status)" = 0
	@cp build/size.txt doc/runs/size.txt

# Size into build/ and compare with the committed sizes and sizing report
size-check: tables
	@echo "$(MARK) size-check"
	@mkdir -p build/size
	@date +%s > build/size/start
	tclsh bin/outlay size -out build/size/sizes.tcl -report build/size/sizing.rst > build/size/report.txt
	diff rfia/sizes.tcl build/size/sizes.tcl
	diff doc/sizing.rst build/size/sizing.rst
	@echo "size-check: rfia/sizes.tcl and doc/sizing.rst are what the sizer writes ($$(( $$(date +%s) - $$(cat build/size/start) )) s)"

# Measured rows against the model, doc/measured.rst, from the values that
# signoff leaves in its run folder. LABEL names the run, for example
# "signoff run of DATE at commit HASH". CARD and CARD_LABEL give the supply
# measured on the netlist with the card's resistor coefficient.
.PHONY: measured
VALUES ?= build/signoff/rfia/spec/values.csv
MEASURED_ROWS ?= gain supply_current noise cmrr phase_margin cm_phase_margin startup
NOISE_RUNS ?= build/signoff/rfia/spec/noise

measured: tables
	@test -n "$(LABEL)" || { echo "measured: give LABEL, the run that wrote $(VALUES)"; exit 1; }
	tclsh rfia/measured.tcl -label "$(LABEL)" -rows "$(MEASURED_ROWS)" \
		$(if $(CARD),-card $(CARD) -card-label "$(CARD_LABEL)") \
		$(if $(filter noise,$(MEASURED_ROWS)),-noise-runs $(NOISE_RUNS)) $(VALUES)

# Schematics of the cells from the sizes
netlist:
	tclsh rfia/schematic/netlist.tcl $(SIZES) rfia/schematic

netlist-check:
	@echo "$(MARK) netlist-check"
	tclsh rfia/schematic/netlist.tcl rfia/sizes.tcl build/netlist
	diff -r -x templates rfia/schematic build/netlist -x netlist.tcl
	@echo "netlist-check: the schematics are what rfia/sizes.tcl gives"

# Direct .op of every sized device against its prediction. It reads the
# tables that make tables builds and does not rebuild them.
proof:
	@echo "$(MARK) proof"
	@mkdir -p build
	@date +%s > build/proof.start
	@(tclsh bin/outlay proof -jobs $(JOBS); echo $$? > build/proof.status) | tee build/proof.txt
	@test "$$(cat build/proof.status)" = 0
	@echo "proof: done in $$(( $$(date +%s) - $$(cat build/proof.start) )) s"

guard-ring: build/gds/rfia_pair.gds
	@bash outlay/magic.sh build/runs/guard_ring rfia/layout/guard_ring_rule.tcl OUTLAY_GDS=$<

probe-pair:
	tclsh rfia/benches/pair_probe.tcl build/probe/pair

probe-length:
	@mkdir -p build/probe
	tclsh rfia/benches/length_probe.tcl build/probe/length > build/probe/length.txt
	cp build/probe/length.txt doc/runs/length_probe.txt
	cat doc/runs/length_probe.txt

probe-load-noise:
	@mkdir -p build/probe
	tclsh rfia/benches/load_noise.tcl build/probe/load_noise > build/probe/load_noise.txt
	cp build/probe/load_noise.txt doc/runs/load_noise.txt
	cat doc/runs/load_noise.txt

probe-mismatch:
	@mkdir -p build/probe
	tclsh rfia/benches/mismatch_probe.tcl build/probe/mismatch > build/probe/mismatch.txt
	cp build/probe/mismatch.txt doc/runs/mismatch_probe.txt
	cat doc/runs/mismatch_probe.txt

# The loop bench at every point on the schematic, with each run's log
.PHONY: loop-run
loop-run:
	@mkdir -p build/probe doc/runs
	@(echo "# signoff sim signoff/rfia.toml loop --schematic (make loop-run) of $$(date +%F)"; \
		signoff sim signoff/rfia.toml loop --schematic; \
		echo; echo "# Each run's command.log, in build/signoff/rfia.sim.loop/spec/loop/"; \
		for run in build/signoff/rfia.sim.loop/spec/loop/*/; do \
			echo; echo "## $$(basename $$run)"; cat $$run/command.log; \
		done) > build/probe/loop.txt
	cp build/probe/loop.txt doc/runs/loop.txt

# Item 5 of the noise bench: every point within 0.5 dB of the committed
# doc/sizing.rst, never of a model recomputed from the sizes
.PHONY: check-noise-prediction
check-noise-prediction:
	@mkdir -p build/review
	signoff sim signoff/rfia.toml noise --schematic > build/review/noise_sim.txt
	tclsh rfia/prediction.tcl -row noise -db 0.5 build/signoff/rfia.sim.noise/spec/values.csv

# The noise bench at every point on the schematic, with each run's log.
# Run it under taskset to bound the cores that signoff takes.
.PHONY: noise-run
noise-run:
	@mkdir -p build/probe doc/runs
	@(echo "# signoff sim signoff/rfia.toml noise --schematic (make noise-run) of $$(date -u +%F) at commit $$(git rev-parse --short HEAD)"; \
		start=$$(date +%s); \
		signoff sim signoff/rfia.toml noise --schematic || { echo "# signoff sim failed"; exit 1; }; \
		echo; echo "# $$(ls -d build/signoff/rfia.sim.noise/spec/noise/*/ | wc -l) points in $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
		echo; echo "# Each run's command.log, in build/signoff/rfia.sim.noise/spec/noise/"; \
		for run in build/signoff/rfia.sim.noise/spec/noise/*/; do \
			echo; echo "## $$(basename $$run)"; cat $$run/command.log; \
		done) > build/probe/noise.txt
	cp build/probe/noise.txt doc/runs/noise_schematic.txt

# Distortion bench: the step study, and the run of both rows on the
# schematic, each kept in doc/runs. Each point is {corner temp vdd step_ns
# settle_us ?print_ns? ?sample?}. STUDY_CORES (for example 6,7) pins each
# study run to a core of its own, so its time is that of one idle core.
THD_STEP_POINTS := "tt 27 1.8 50 100" "tt 27 1.8 62.5 100" "tt 27 1.8 75 100" \
	"tt 27 1.8 87.5 100" "tt 27 1.8 200 100" "tt 27 1.8 250 100" "tt 27 1.8 300 100" \
	"tt 27 1.8 350 100" "ss_hot -40 1.62 50 100" "ss_hot -40 1.62 62.5 100" \
	"ss_hot -40 1.62 75 100" "ss_hot -40 1.62 87.5 100" "ss_hot -40 1.62 200 100" \
	"ss_hot -40 1.62 250 100" "ss_hot -40 1.62 300 100" "ss_hot -40 1.62 350 100" \
	"tt 27 1.98 50 100" "tt 27 1.98 62.5 100" "tt 27 1.98 75 100" "tt 27 1.98 87.5 100" \
	"tt 27 1.98 200 100" "tt 27 1.98 250 100" "tt 27 1.98 300 100" "tt 27 1.98 350 100" \
	"tt 27 1.8 50 100 10 9" "tt 27 1.8 62.5 100 10 9" "tt 27 1.8 75 100 10 9" \
	"tt 27 1.8 87.5 100 10 9" "tt 27 1.8 200 100 10 9" "tt 27 1.8 250 100 10 9" \
	"tt 27 1.8 300 100 10 9" "tt 27 1.8 350 100 10 9"
THD_PRINT_POINTS := "tt 27 1.8 300 100 75" "tt 27 1.8 300 100 300" "tt 27 1.8 300 100 1200" \
	"ss_hot -40 1.62 300 100 75" "ss_hot -40 1.62 300 100 300" "ss_hot -40 1.62 300 100 1200" \
	"tt 27 1.98 300 100 75" "tt 27 1.98 300 100 300" "tt 27 1.98 300 100 1200" \
	"tt 27 1.8 300 100 75 9" "tt 27 1.8 300 100 300 9" "tt 27 1.8 300 100 1200 9" \
	"ss_hot -40 1.62 300 200"
STUDY_CORES ?=

# Run a bench's step study into build/probe/NAME.txt and keep it as
# doc/runs/NAME.txt: $(call study,BENCH,NAME,POINTS)
define study
@mkdir -p build/probe doc/runs
@(echo "# tclsh rfia/benches/$(1).tcl study build/probe/$(2) $(or $(STUDY_CORES),$(JOBS))$(if $(3), ...) (make $@)"; \
	echo "# of $$(date -u '+%F %H:%M UTC') at commit $$(git rev-parse --short HEAD)"; \
	tclsh rfia/benches/$(1).tcl study build/probe/$(2) $(or $(STUDY_CORES),$(JOBS)) $(3); \
	echo $$? > build/probe/$(2).status) > build/probe/$(2).txt
@cat build/probe/$(2).txt
@test "$$(cat build/probe/$(2).status)" = 0
cp build/probe/$(2).txt doc/runs/$(2).txt
endef

# Start-up bench: the step study at tt and at the row's worst point, which
# a survey of every point finds first
STARTUP_STEPS := 50 100 200 400 800 1600 3200 6400
STARTUP_STEP_POINTS := $(foreach step,$(STARTUP_STEPS),"tt 27 1.8 $(step) 20" "worst $(step) 20")
STARTUP_PRINT_POINTS := $(foreach print,80 320 1280 5120,"tt 27 1.8 6400 $(print)" "worst 6400 $(print)")

.PHONY: startup-step supply-op
startup-step:
	$(call study,startup,startup_step,$(STARTUP_STEP_POINTS) $(STARTUP_PRINT_POINTS))

# Supply bench: the held phases against the running chopper at every corner
# at 27 degC
supply-op:
	$(call study,supply,supply_op)

.PHONY: thd-step thd-run thd-fund
thd-step:
	$(call study,thd,thd_step,$(THD_STEP_POINTS) $(THD_PRINT_POINTS))

thd-run:
	@mkdir -p build/probe doc/runs
	@(echo "# signoff sim signoff/rfia.toml thd --schematic (make thd-run)"; \
		echo "# of $$(date +%F) at commit $$(git rev-parse --short HEAD)"; \
		signoff sim signoff/rfia.toml thd --schematic; echo $$? > build/probe/thd_run.status; \
		echo; echo "# spec/values.csv"; cat build/signoff/rfia.sim.thd/spec/values.csv) > build/probe/thd_run.txt
	@test "$$(cat build/probe/thd_run.status)" = 0
	cp build/probe/thd_run.txt doc/runs/thd_schematic.txt

# The fundamental of every corner point of the kept run against 2/pi of the
# tone times the gain that the ac bench reads at the same point
thd-fund:
	@mkdir -p build/probe doc/runs
	signoff sim signoff/rfia.toml ac --schematic > build/probe/thd_ac.txt
	@(echo "# tclsh rfia/benches/thd.tcl fundamental doc/runs/thd_schematic.txt build/probe/thd_ac.txt"; \
		echo "# (make thd-fund) of $$(date +%F) at commit $$(git rev-parse --short HEAD), the gain from"; \
		echo "# signoff sim signoff/rfia.toml ac --schematic"; \
		tclsh rfia/benches/thd.tcl fundamental doc/runs/thd_schematic.txt build/probe/thd_ac.txt; \
		echo $$? > build/probe/thd_fund.status) > build/probe/thd_fund.txt
	@cat build/probe/thd_fund.txt
	@test "$$(cat build/probe/thd_fund.status)" = 0
	cp build/probe/thd_fund.txt doc/runs/thd_fund.txt

# A latched first solution: outside the rails, and left from a physical start
.PHONY: check-latch
check-latch:
	@mkdir -p build/probe doc/runs
	@(echo "# make check-latch of $$(date -u +%F) at commit $$(git rev-parse --short HEAD)"; \
		tclsh rfia/benches/latch.tcl build/probe/latch; echo $$? > build/probe/latch.status) \
		| tee build/probe/latch.txt
	cp build/probe/latch.txt doc/runs/latch.txt
	@test "$$(cat build/probe/latch.status)" = 0

.PHONY: review check-load-shift check-card-tc record-review

# Both design-review checks into build/review; CI runs them with make
review: check-load-shift check-card-tc

# Finding 1: the first-stage loads 5 % wider and narrower at every corner
check-load-shift: tables
	@echo "$(MARK) check-load-shift"
	@mkdir -p build/review
	@date +%s > build/review/load_shift.start
	@(tclsh rfia/benches/load_shift.tcl build/review/load_shift $(JOBS); echo $$? > build/review/load_shift.status) \
		| tee build/review/load_shift.txt
	@test "$$(cat build/review/load_shift.status)" = 0
	@echo "check-load-shift: done in $$(( $$(date +%s) - $$(cat build/review/load_shift.start) )) s"

# Finding 4: the supply bench with the card's resistor coefficient
check-card-tc: tables
	@echo "$(MARK) check-card-tc"
	@mkdir -p build/review
	@date +%s > build/review/card_tc.start
	@(tclsh rfia/benches/card_tc.tcl build/review/card_tc build/review/card_tc_supply.csv $(JOBS); \
		echo $$? > build/review/card_tc.status) | tee build/review/card_tc_supply.txt
	@test "$$(cat build/review/card_tc.status)" = 0
	@echo "check-card-tc: done in $$(( $$(date +%s) - $$(cat build/review/card_tc.start) )) s"

# Keep both runs in doc/runs
record-review: review
	@mkdir -p doc/runs
	cp build/review/load_shift.txt doc/runs/load_shift.txt
	cp build/review/card_tc_supply.txt doc/runs/card_tc_supply.txt
	cp build/review/card_tc_supply.csv doc/runs/card_tc_supply.csv

cell-figures: layout
	signoff extract signoff/rfia.toml $(CELLS)
	tclsh rfia/benches/pair_cin.tcl build/extracted/rfia_pair.spice build/probe/cin
	tclsh rfia/benches/pair_cin.tcl rfia/schematic/rfia_pair.spice build/probe/cin
	tclsh rfia/benches/res_values.tcl build/extracted/rfia_res.spice build/probe/res

signoff: layout tables
	@echo "$(MARK) signoff"
	@echo "signoff: prints each check as it ends; the faults check runs the proof twice and takes minutes"
	signoff run signoff/rfia.toml

# The sizer and network tests read every corner and temperature. The test
# files are dealt to JOBS processes.
test: layout tables
	@echo "$(MARK) own tests"
	tclsh tests/run.tcl -jobs $(JOBS)

clean:
	rm -rf build

# The cmrr row on the schematic at every corner and sample, with the table
# of its runs in doc/runs/cmrr_schematic.txt
.PHONY: cmrr-schematic
cmrr-schematic:
	@mkdir -p build/probe doc/runs
	@(echo "# signoff sim signoff/rfia.toml cmrr --schematic (make cmrr-schematic) of $$(date -u '+%F %H:%M UTC') at commit $$(git rev-parse --short HEAD)"; \
		start=$$(date +%s); signoff sim signoff/rfia.toml cmrr --schematic; \
		echo "# signoff sim took $$(( $$(date +%s) - start )) s"; \
		echo; echo "# Each run's figures, from build/signoff/rfia.sim.cmrr/spec/cmrr/*/command.log"; \
		tclsh rfia/benches/cmrr.tcl -table build/signoff/rfia.sim.cmrr/spec/cmrr; \
		echo $$? > build/probe/cmrr_schematic.status) | tee build/probe/cmrr_schematic.txt
	@test "$$(cat build/probe/cmrr_schematic.status)" = 0
	cp build/probe/cmrr_schematic.txt doc/runs/cmrr_schematic.txt

# In-band CMRR with the chopper running, on the tt mismatch samples of the
# cmrr row. It compares its held-phase figures with signoff's runs of the
# cmrr bench, so run signoff sim signoff/rfia.toml cmrr --schematic first.
.PHONY: cmrr-inband
CMRR_SAMPLES ?= auto
CMRR_SIGNOFF ?= build/signoff/rfia.sim.cmrr/spec/cmrr

cmrr-inband:
	@mkdir -p build/probe doc/runs
	@(echo "# tclsh rfia/benches/cmrr_inband.tcl build/probe/cmrr_inband $(CMRR_SAMPLES) $(JOBS) $(CMRR_SIGNOFF) (make cmrr-inband) of $$(date -u '+%F %H:%M UTC') at commit $$(git rev-parse --short HEAD)"; \
		tclsh rfia/benches/cmrr_inband.tcl build/probe/cmrr_inband $(CMRR_SAMPLES) $(JOBS) $(CMRR_SIGNOFF); \
		echo $$? > build/probe/cmrr_inband.status) | tee build/probe/cmrr_inband.txt
	@test "$$(cat build/probe/cmrr_inband.status)" = 0
	cp build/probe/cmrr_inband.txt doc/runs/cmrr_inband.txt

# Time budget of the sign-off: one run of every bench alone on core CORE,
# at tt and at the slowest point of the full run in RUNS, with the step
# times of the .ci/run log CI_LOG and the stand-in STANDIN, kept in
# doc/runs/budget.txt. RUNS_FROM says which run left RUNS.
# budget-table writes its table into doc/benches.rst.
.PHONY: budget budget-table
CORE ?= 1
RUNS ?= build/signoff/rfia/spec
RUNS_FROM ?= signoff run signoff/rfia.toml in this clone
CI_LOG ?=
STANDIN ?= build/standin/rfia.toml

budget:
	@mkdir -p build/budget doc/runs
	tclsh rfia/budget.tcl measure -core $(CORE) -runs $(RUNS) -ci-log "$(CI_LOG)" -standin $(STANDIN) \
		-out build/budget/budget.txt -runs-from "$(RUNS_FROM)" \
		-command "make budget CORE=$(CORE) RUNS=$(RUNS) CI_LOG=$(CI_LOG) STANDIN=$(STANDIN)"
	cp build/budget/budget.txt doc/runs/budget.txt

budget-table:
	tclsh rfia/budget.tcl table doc/runs/budget.txt doc/benches.rst

# The extracted stand-in of rfia: the drawn cells as signoff extracts them
# and the other cells finger by finger, for signoff sim build/standin/rfia.toml
.PHONY: standin
standin: layout
	tclsh rfia/standin.tcl build/standin
