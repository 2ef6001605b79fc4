# apex-grid jobs. `make -j` runs one characterisation job per device x corner
# x temperature (60 targets); `make test` runs the test suite; `make default`
# the README's default job. Each brings what it needs (tools/deps.sh: the
# Debian packages when missing, the C build).
TCLSH    ?= tclsh
# Yosys's abc hangs where TMPDIR is long
export TMPDIR := /tmp
# the kit and the flow's platform (tests/sta_setup.test reads its setRC.tcl)
# where the chip machines keep them, unless set
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
DEVICES  := sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos
CORNERS  := tt ss ff sf fs
TEMPS    := m40 27 125
OUT      := tables
TABLES   := $(foreach d,$(DEVICES),$(foreach c,$(CORNERS),$(foreach t,$(TEMPS),$(OUT)/$(d)_$(c)_$(t).lut)))
LIBS     := $(foreach d,$(DEVICES),build/lib/$(d).aglib)
HOLDERS  := sg13g2_inv_1 sg13g2_inv_4 sg13g2_nand2_2 sg13g2_buf_8
GCORNERS := tt ss ff
GLITCH   := $(foreach h,$(HOLDERS),$(foreach c,$(GCORNERS),$(foreach t,$(TEMPS),build/glitch/$(h)__$(c)__$(t).res)))

.PHONY: deps deps-plot judge-ref report-format5 report-hv-budget report-lkinks report-mismatch hbt-tables report-hbt-accept report-hbt-caps report-nldm report-nldm-loads report-path report-path-slow report-path-fast report-glitch bench-glitch report-accept report-grids all tables libs c test bench bench-query bench-query-placed report-caps report-formulas messages gates clean default sample-liberty

all: c tables libs

deps:
	@bash tools/deps.sh

# the report plots need gnuplot
deps-plot:
	@bash tools/deps.sh plot

c: deps
	$(MAKE) -C csrc

tables: $(TABLES)

# $(OUT)/<device>_<corner>_<temp>.lut; the device name holds underscores,
# so split from the right.
$(OUT)/%.lut:
	@mkdir -p $(OUT)
	$(TCLSH) tools/char_job.tcl $(shell echo $* | sed -E 's/_([a-z]+)_([m0-9]+)$$/ \1 \2/') $@

# one library per device from its 15 per-corner files
libs: $(LIBS)

build/lib/%.aglib: $(TABLES)
	@mkdir -p build/lib
	$(TCLSH) tools/merge.tcl $@ $(filter $(OUT)/$*_%,$(TABLES))

default: c
	$(TCLSH) examples/default.tcl

test: c
	$(TCLSH) tests/all.tcl

BENCH_RUNS ?= 21

bench: c
	@mkdir -p reports
	$(TCLSH) bench/char_overhead.tcl $(BENCH_RUNS) > reports/bench_char.md.tmp && mv reports/bench_char.md.tmp reports/bench_char.md \
		|| { rm -f reports/bench_char.md.tmp; exit 1; }
	@cat reports/bench_char.md

bench-query: c
	@mkdir -p reports
	$(TCLSH) bench/query_speed.tcl > reports/bench_query.md.tmp && mv reports/bench_query.md.tmp reports/bench_query.md \
		|| { rm -f reports/bench_query.md.tmp; exit 1; }
	@cat reports/bench_query.md

bench-query-placed: c
	@mkdir -p reports
	$(TCLSH) bench/query_placed_speed.tcl > reports/bench_query_placed.md.tmp && mv reports/bench_query_placed.md.tmp reports/bench_query_placed.md \
		|| { rm -f reports/bench_query_placed.md.tmp; exit 1; }
	@cat reports/bench_query_placed.md

report-grids:
	$(TCLSH) tools/grid_study.tcl sg13_lv_nmos sg13_hv_pmos > reports/grid_tradeoff.md.tmp && mv reports/grid_tradeoff.md.tmp reports/grid_tradeoff.md

# HV budget study: one job per grid choice (tools/grids.tcl budget_choices)
# (the hardest table, HV NMOS tt -40 C, on every choice; the first choice
# that passes it, B3, at every HV table of the acceptance plan; T and B3 of
# HV PMOS)
ACCPLAN  := tt__m40 tt__27 tt__125 ss__27 ff__27 sf__27 fs__27
BUDGET   := $(foreach c,T B1 B2 B4 B5 B6,build/budget/sg13_hv_nmos__tt__m40__$(c).res) \
            $(foreach d,sg13_hv_nmos sg13_hv_pmos,$(foreach c,$(ACCPLAN),build/budget/$(d)__$(c)__B3.res)) \
            build/budget/sg13_hv_pmos__ss__27__T.res
build/budget/%.res: | c
	@mkdir -p build/budget
	$(TCLSH) tools/budget_job.tcl $(shell echo $* | sed -E 's/__/ /g; s/ m40 / -40 /') $@

report-hv-budget: $(BUDGET)
	$(TCLSH) tools/budget_report.tcl build/budget > reports/hv_budget.md.tmp && mv reports/hv_budget.md.tmp reports/hv_budget.md || { rm -f reports/hv_budget.md.tmp; exit 1; }

# Format-5 study (reports/format5.md): the judge's reference sets, one job
# per table (tools/judge_ref.tcl, build/judge), and one job per table and
# grid choice of F5CHOICES (tools/grids.tcl f5_choices; tools/f5_job.tcl);
# F5TABLES narrows the tables (device__corner__temp, m40 for -40 C)
F5TABLES  ?= sg13_hv_nmos__tt__m40 sg13_hv_pmos__ss__27 sg13_lv_pmos__ss__m40
F5CHOICES ?= T
JUDGEREF  := $(foreach t,$(F5TABLES),build/judge/$(t).ref)
FORMAT5   := $(foreach t,$(F5TABLES),$(foreach c,$(F5CHOICES),build/format5/$(t)__$(c).res))
f5args = $(shell echo $(1) | sed -E 's/__/ /g; s/ m40$$/ -40/')
build/judge/%.ref: | c
	@mkdir -p build/judge
	$(TCLSH) tools/judge_ref.tcl $(call f5args,$*) $@

judge-ref: $(JUDGEREF)

define F5RULE
build/format5/$(1)__%.res: build/judge/$(1).ref | c
	@mkdir -p build/format5
	$$(TCLSH) tools/f5_job.tcl $(call f5args,$(1)) $$* $$@
endef
$(foreach t,$(F5TABLES),$(eval $(call F5RULE,$(t))))

report-format5: $(FORMAT5)
	$(TCLSH) tools/format5_report.tcl build/format5 > reports/format5.md.tmp && mv reports/format5.md.tmp reports/format5.md || { rm -f reports/format5.md.tmp; exit 1; }

report-lkinks:
	$(TCLSH) tools/lkink_scan.tcl > reports/lkinks.md.tmp && mv reports/lkinks.md.tmp reports/lkinks.md || { rm -f reports/lkinks.md.tmp; exit 1; }

report-accept: deps-plot
	$(TCLSH) tools/acceptance.tcl reports > reports/acceptance.md.tmp && mv reports/acceptance.md.tmp reports/acceptance.md

report-caps:
	$(TCLSH) tools/cap_check_report.tcl > reports/cap_check.md

report-formulas: deps-plot
	$(TCLSH) tools/formulas_report.tcl > reports/formulas.md.tmp && mv reports/formulas.md.tmp reports/formulas.md || { rm -f reports/formulas.md.tmp; exit 1; }

# crosstalk acceptance (issue 5): one job per holder x corner x temperature
build/glitch/%.res: $(wildcard lib/apexgrid/*.tcl) tests/cases/glitch_matrix.tcl tools/glitch_job.tcl | c
	@mkdir -p build/glitch
	$(TCLSH) tools/glitch_job.tcl $(shell echo $* | sed -E 's/__/ /g; s/ m40$$/ -40/') $@

report-glitch: $(GLITCH) | deps-plot
	$(TCLSH) tools/glitch_report.tcl build/glitch reports > reports/glitch.md.tmp && mv reports/glitch.md.tmp reports/glitch.md || { rm -f reports/glitch.md.tmp; exit 1; }

bench-glitch: c
	@mkdir -p reports
	$(TCLSH) bench/glitch_speed.tcl > reports/bench_glitch.md.tmp && mv reports/bench_glitch.md.tmp reports/bench_glitch.md || { rm -f reports/bench_glitch.md.tmp; exit 1; }
	@cat reports/bench_glitch.md

# NLDM against the kit (issue 6A): one job per cell x corner
NCORNERS := typ slow fast
NLDM     := $(foreach h,$(HOLDERS),$(foreach c,$(NCORNERS),build/nldm/$(h)__$(c).res))

build/nldm/%.res: $(wildcard lib/apexgrid/*.tcl) decks/cell_tran.sp tools/nldm_job.tcl | c
	@mkdir -p build/nldm
	$(TCLSH) tools/nldm_job.tcl $(shell echo $* | sed -E 's/__/ /g') $@

report-nldm: $(NLDM)
	$(TCLSH) tools/nldm_report.tcl build/nldm > reports/nldm.md.tmp && mv reports/nldm.md.tmp reports/nldm.md || { rm -f reports/nldm.md.tmp; exit 1; }

# how many loads to insert into the kit's first load cell (reports/nldm_loads.md):
# one job per cell x slew at typ (tools/nldm_load_common.tcl: 33 slews)
LSLEWS   := $(shell seq 0 32)
NLOADS   := $(foreach h,$(HOLDERS),$(foreach s,$(LSLEWS),build/nldm_loads/$(h)__typ__$(s).dat))

build/nldm_loads/%.dat: lib/apexgrid/nldm.tcl decks/cell_tran.sp tools/nldm_load_job.tcl tools/nldm_load_common.tcl | c
	@mkdir -p build/nldm_loads
	$(TCLSH) tools/nldm_load_job.tcl $(shell echo $* | sed -E 's/__/ /g') $@

# part 3: one slew inserted into the kit's last slew cell, per cell x corner
NLAST    := $(foreach h,$(HOLDERS),$(foreach c,$(NCORNERS),build/nldm_last/$(h)__$(c).res))
build/nldm_last/%.res: $(wildcard lib/apexgrid/*.tcl) decks/cell_tran.sp tools/nldm_last_job.tcl | c
	@mkdir -p build/nldm_last
	$(TCLSH) tools/nldm_last_job.tcl $(shell echo $* | sed -E 's/__/ /g') $@

report-nldm-loads: $(NLOADS) $(NLAST)
	$(TCLSH) tools/nldm_load_report.tcl build/nldm_loads build/nldm_last > reports/nldm_loads.md.tmp && mv reports/nldm_loads.md.tmp reports/nldm_loads.md || { rm -f reports/nldm_loads.md.tmp; exit 1; }

messages:
	$(TCLSH) tools/gen_messages.tcl > doc/messages.md

gates:
	$(TCLSH) tools/gen_gates.tcl > doc/gates.md

clean:
	rm -rf build

# issue 6 part B: the timed path against a transistor-level transient
# (default our own typ Liberty of the four cells; LIBERTY=... for another,
# e.g. the kit's typ Liberty as a reference)
LIBERTY ?= build/nldm/apexgrid_typ_4cells.lib
# written from the per-cell jobs' characterised data (build/nldm/CELL__CORNER.char)
build/nldm/apexgrid_%_4cells.lib: $(foreach h,$(HOLDERS),build/nldm/$(h)__%.res) tools/typ_library.tcl | c
	$(TCLSH) tools/typ_library.tcl $@ $* $(foreach h,$(HOLDERS),build/nldm/$(h)__$*.char)

report-path: c $(LIBERTY)
	@mkdir -p reports
	$(TCLSH) tools/path_report.tcl $(LIBERTY) > reports/path.md.tmp && mv reports/path.md.tmp reports/path.md || { rm -f reports/path.md.tmp; exit 1; }
	@cat reports/path.md

# the same path at the slow and fast corners with our own Liberty of that corner
report-path-slow report-path-fast: report-path-%: c build/nldm/apexgrid_%_4cells.lib
	@mkdir -p reports
	$(TCLSH) tools/path_report.tcl build/nldm/apexgrid_$*_4cells.lib $* > reports/path_$*.md.tmp && mv reports/path_$*.md.tmp reports/path_$*.md || { rm -f reports/path_$*.md.tmp; exit 1; }
	@cat reports/path_$*.md

# bipolar tables (issue 7): npn13G2 at hbt_typ/bcs/wcs x -40/27/125 C, one
# job each (make -j hbt-tables); the more specific pattern wins over the
# MOSFETs' $(OUT)/%.lut
HBT_CORNERS := typ bcs wcs
HBT_TABLES  := $(foreach c,$(HBT_CORNERS),$(foreach t,$(TEMPS),$(OUT)/npn13G2_$(c)_$(t).lut))

hbt-tables: $(HBT_TABLES)

$(OUT)/npn13G2_%.lut:
	@mkdir -p $(OUT)
	$(TCLSH) tools/hbt_job.tcl npn13G2 $(shell echo $* | sed -E 's/_/ /') $@

report-hbt-accept: deps-plot
	$(TCLSH) tools/hbt_acceptance.tcl reports > reports/hbt_acceptance.md.tmp && mv reports/hbt_acceptance.md.tmp reports/hbt_acceptance.md || { rm -f reports/hbt_acceptance.md.tmp; exit 1; }

report-hbt-caps:
	$(TCLSH) tools/hbt_cap_report.tcl > reports/hbt_cap_check.md.tmp && mv reports/hbt_cap_check.md.tmp reports/hbt_cap_check.md || { rm -f reports/hbt_cap_check.md.tmp; exit 1; }

# mismatch of the glitch peak (issue 7): one job per holder x held state x
# temperature (tt): the Pelgrom-style sum through glitch_estimate, the
# transistor-level differences and a 100-sample Monte Carlo (one deck each)
MSTATES  := low high
MTEMPS   := 27 125
MISMATCH := $(foreach h,$(HOLDERS),$(foreach s,$(MSTATES),$(foreach t,$(MTEMPS),build/mismatch/$(h)__$(s)__$(t).res)))

build/mismatch/%.res: $(wildcard lib/apexgrid/*.tcl) decks/mismatch_tran.sp decks/glitch_tran.sp tools/mismatch_job.tcl | c
	@mkdir -p build/mismatch
	$(TCLSH) tools/mismatch_job.tcl $(shell echo $* | sed -E 's/__/ /g') $@

report-mismatch: $(MISMATCH)
	@mkdir -p reports
	$(TCLSH) tools/mismatch_report.tcl build/mismatch > reports/mismatch.md.tmp && mv reports/mismatch.md.tmp reports/mismatch.md || { rm -f reports/mismatch.md.tmp; exit 1; }

# the committed Liberty sample samples/apexgrid_typ_4cells.lib (issue 14 part
# 6): the four holder cells at typ by char_cells + write_liberty (CCS-noise
# groups included), one job per cell, then the library; tests/nldm.test
# characterises inv_1 afresh and compares it with this file
SAMPLE_CHARS := $(foreach h,$(HOLDERS),build/sample/$(h).char)
build/sample/%.char: $(wildcard lib/apexgrid/*.tcl) $(wildcard tech/sg13g2/*.tcl) decks/cell_tran.sp tools/sample_liberty.tcl | c
	@mkdir -p build/sample
	$(TCLSH) tools/sample_liberty.tcl char $* $@

sample-liberty: $(SAMPLE_CHARS)
	$(TCLSH) tools/sample_liberty.tcl write samples/apexgrid_typ_4cells.lib $(SAMPLE_CHARS)
