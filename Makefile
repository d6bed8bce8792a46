KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIGS := signoff/budiv.toml signoff/budiv_div.toml
export TMPDIR ?= /tmp

.PHONY: all ctrl layout picture plots lock test pytest drawn-rules signoff sweep crossings rules clean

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

# LAYOUT
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/budiv_div.gds

# Magic reads its script from stdin after an error, so stdin is closed and a missing GDS fails the target.
build/layout/budiv_div.gds: layout/budiv_div.tcl layout/budiv_cells.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && LAYOUT_GDS=budiv_div.gds magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/budiv_div.tcl </dev/null >magic.log 2>&1
	test -s $@

picture: build/layout/budiv_div.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/budiv_div_layout.png

# Phase margin against N and the VCO curves, from the model bench runs of the last signoff run
plots:
	python3 scripts/plot_loop.py build/signoff/budiv doc

# MAIN JOB
lock: ctrl layout
	signoff sim signoff/budiv.toml lock --corner tt --samples 0 --at ratio=12 --at band=0

# TESTS
test: pytest drawn-rules signoff

pytest:
	python3 -m pytest -q tests

# The kit deck misses the wide-line spacing and latch-up rules, so the project's own check runs on the drawn divider.
drawn-rules: layout
	@$(MAKE) --no-print-directory rules GDS=build/layout/budiv_div.gds CELL=budiv_div

# Both configurations run at once, so the second fills the cores that the first leaves idle near its end.
# -O keeps each one's report together.
signoff: ctrl layout
	@$(MAKE) --no-print-directory -O -j $(words $(CONFIGS)) $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%:
	signoff run signoff/$*.toml

# RATIO SWEEP
SWEEP_CORNERS ?= tt ss_cold

sweep: ctrl layout
	@status=0; for corner in $(SWEEP_CORNERS); do scripts/ratio_sweep.sh $$corner || status=1; done; exit $$status

# CROSSINGS
# Each block's shortest bench where the specification's ranges cross, outside CI
CROSSING_CORNERS ?= ff_lowv_hot,ss_bcs,ff_wcs
CROSSING_BENCHES ?= vco cp loops divider startup

crossings: ctrl layout
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/signoff/crossings

# KIT RULES
PYTHON_EXE ?= python3

rules:
	@test -n "$(GDS)" -a -n "$(CELL)" || { echo "usage: make rules GDS=path CELL=name" >&2; exit 2; }
	$(PYTHON_EXE) scripts/kit_rules.py "$(GDS)" "$(CELL)"

clean:
	rm -rf build spec
