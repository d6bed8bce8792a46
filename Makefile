KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR ?= /tmp

.PHONY: all ctrl lock test pytest signoff sweep rules clean

all: ctrl

# CONTROL LOGIC
ctrl: build/ctrl/budiv_ctrl.spice

build/ctrl/typ.lib: $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p build/ctrl
	cp $< $@

build/ctrl/budiv_ctrl.json: rtl/budiv_ctrl.sv scripts/synth_ctrl.ys build/ctrl/typ.lib
	yosys -q -l build/ctrl/yosys.log -s scripts/synth_ctrl.ys

build/ctrl/budiv_ctrl.spice: build/ctrl/budiv_ctrl.json scripts/ctrl_netlist.py
	python3 scripts/ctrl_netlist.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice budiv_ctrl $@

# MAIN JOB
lock: ctrl
	signoff sim signoff/budiv.toml lock --corner tt --schematic --samples 0 --at ratio=12 --at band=0

# TESTS
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: ctrl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# RATIO SWEEP
SWEEP_CORNERS ?= tt ss_cold

sweep: ctrl
	@status=0; for corner in $(SWEEP_CORNERS); do scripts/ratio_sweep.sh $$corner || status=1; done; exit $$status

# KIT RULES
PYTHON_EXE ?= python3

rules:
	@test -n "$(GDS)" -a -n "$(CELL)" || { echo "usage: make rules GDS=path CELL=name" >&2; exit 2; }
	$(PYTHON_EXE) scripts/kit_rules.py "$(GDS)" "$(CELL)"

clean:
	rm -rf build spec
