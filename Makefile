# apex-grid jobs. `make -j` runs one characterisation job per device x corner
# x temperature (60 targets); `make test` runs the test suite.
TCLSH    ?= tclsh
DEVICES  := sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos
CORNERS  := tt ss ff sf fs
TEMPS    := m40 27 125
OUT      := build/tables
TABLES   := $(foreach d,$(DEVICES),$(foreach c,$(CORNERS),$(foreach t,$(TEMPS),$(OUT)/$(d)_$(c)_$(t).raw)))

.PHONY: all tables c test bench report-caps messages clean default

all: c tables

c:
	$(MAKE) -C csrc

tables: $(TABLES)

# $(OUT)/<device>_<corner>_<temp>.raw; the device name holds underscores,
# so split from the right.
$(OUT)/%.raw:
	@mkdir -p $(OUT)
	$(TCLSH) tools/char_job.tcl $(shell echo $* | sed -E 's/_([a-z]+)_([m0-9]+)$$/ \1 \2/') $@

default:
	$(TCLSH) examples/default.tcl

test: c
	$(TCLSH) tests/all.tcl

bench: c
	$(TCLSH) bench/char_overhead.tcl

report-caps:
	$(TCLSH) tools/cap_check_report.tcl > reports/cap_check.md

messages:
	$(TCLSH) tools/gen_messages.tcl > doc/messages.md

clean:
	rm -rf build
