PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
# the Python that carries the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/ina_resistors.spice cells/ina_trim_dac.spice
DRAWN := ina_opamp_in ina_trim_dac
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: setup cells layout pytest signoff test trim staircase-high-cm crossings trim-yield drift-sweep plots results clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

cells/ina_resistors.spice: cells/gen_ina_resistors.py
	$(PYTHON) $<

cells/ina_trim_dac.spice: cells/gen_ina_trim_dac.py
	$(PYTHON) $<

cells: $(GENERATED)

# Magic runs each layout script inside build/gds, where it writes CELL.gds. It exits 0 when a
# script stops on a Tcl error, so the old GDS goes first and a script that stops leaves none.
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	test -s $@

layout: $(DRAWN:%=build/gds/%.gds)

pytest: setup cells
	$(PYTHON) -m pytest -q tests

# the trim registers that the start-up bench runs through d_cosim
build/rtl/trim_reg_cosim.vvp: rtl/trim_reg.sv rtl/trim_reg_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s trim_reg_cosim -o $@ $^

# Only the verdict line SIGNOFF PASS signs a configuration off; OPEN means the pending list holds what failed
signoff: cells layout build/rtl/trim_reg_cosim.vvp
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff

# Production trim at the typical corner on mismatch sample SAMPLE (0 is the nominal part), with each
# step of the search. signoff sim takes no single sample, so samples 1 to SAMPLE run side by side.
SAMPLE ?= 1
TRIM_SAMPLES := $(if $(filter 0,$(SAMPLE)),0,$(if $(filter 1,$(SAMPLE)),2,$(SAMPLE)))
TRIM_RUN := $(if $(filter 0,$(SAMPLE)),tt,tt_sample_$(SAMPLE))
trim: setup cells layout
	signoff sim signoff/spottrim_ina.toml trim --corner tt --samples $(TRIM_SAMPLES) --out build/trim
	@echo "search of $(TRIM_RUN):"
	@grep -E '^(trim|code|offset)' build/trim/spec/trim/$(TRIM_RUN)/command.log

clean:
	rm -rf build

# A3's input ceiling: staircase at slow_cold with the common mode at VDD/2 + 0.25 V, outside CI
staircase-high-cm: cells
	signoff sim signoff/spottrim_ina.toml function --corner slow_cold --at common_offset=0.25

# each block's shortest bench at the corners where the specification's ranges cross, outside CI
CROSSINGS := ss_3v0_105c,ff_3v0_105c,ff_3v6_m40c,sf_typical,fs_typical,ss_3v0_m40c_rc_bcs,ff_3v6_105c_rc_wcs
crossings: cells layout
	signoff sim signoff/crossings/spottrim_ina.toml function --corner $(CROSSINGS) --out build/crossings/spottrim_ina
	signoff sim signoff/crossings/ina_opamp_in.toml opamp_in_loop --corner $(CROSSINGS) --out build/crossings/ina_opamp_in
	signoff sim signoff/crossings/ina_trim_dac.toml dac_cell --corner $(CROSSINGS) --samples 2 --out build/crossings/ina_trim_dac

# the model's trim yield over 10,000 parts a corner, drawn from 20 mismatch samples of the blocks, outside CI
SWEEPS := signoff/sweeps/spottrim_ina.toml
trim-yield: cells layout
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	signoff sim $(SWEEPS) offset_blocks --corner tt,slow_cold,fast_hot --samples 20 --out build/sweeps/yield
	$(PYTHON) -m spottrim.sweeps yield build/sweeps/yield/spec/offset_blocks --plot doc/plots/trim_yield.png

# the model's drift after a trim at 27 C against the correction, nominal and 5 samples at tt, outside CI
drift-sweep: cells layout
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	signoff sim $(SWEEPS) drift_blocks --corner tt --out build/sweeps/drift_nominal
	signoff sim $(SWEEPS) drift_blocks --corner tt --samples 5 --out build/sweeps/drift
	$(PYTHON) -m spottrim.sweeps drift build/sweeps/drift_nominal/spec/drift_blocks build/sweeps/drift/spec/drift_blocks --plot doc/plots/drift_correction.png

# the README's and the datasheet's results tables from the last whole signoff run
results:
	$(PYTHON) -m spottrim.results

# datasheet plots from the last whole signoff run
plots: layout
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	$(PYTHON) -m spottrim.plots build/signoff/spottrim_ina/spec doc/plots
	$(PYTHON_EXE) layout/plot.py doc/plots $(DRAWN:%=build/gds/%.gds)
