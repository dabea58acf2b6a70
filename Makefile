CONFIG  := signoff/klavet.toml
PUMP_CONFIG := signoff/charge_pump.toml
EXTRACTED := build/extracted/charge_pump_merged.spice
CORNER  ?= typical
PYTHON  ?= python3
# Sign-off workers. A loop corner runs three simulators as one worker, so six workers keep
# about twelve simulators on eight cores while the loop corners run.
JOBS    ?= 6
BENCHES := bandgap bias ref_buffer pfd pfd_reset pump pump_bias pump_transient loop_filter vtune_preset \
           vco vco_temperature vco_bank level_shifter coil div2 mmd_cell mmd_extend cml_to_cmos model drift logic loop

.PHONY: all setup loop test unit signoff rtl layout $(BENCHES) clean

all: loop

setup:
	bash scripts/setup.sh

# MAIN JOB: the typical closed loop and its lock-transient plot
# The plot is drawn even when a row is missed, and the target still ends with the bench's status.
loop: setup $(EXTRACTED)
	signoff sim $(CONFIG) loop --corner $(CORNER); status=$$?; \
	$(PYTHON) scripts/plot_lock.py build/signoff/klavet.sim.loop/spec/loop/$(CORNER)/phase.csv doc/plots/lock_transient.png && exit $$status

# LAYOUT: the drawn charge pump, its plot, and the extraction that the benches simulate.
# Magic writes one device a finger; the benches take the same netlist with its parallel
# fingers joined.
layout:
	$(PYTHON) layout/charge_pump.py build/gds/charge_pump.gds --png
	signoff extract -D pump_extraction= $(PUMP_CONFIG) charge_pump --to build/magic
	mkdir -p build/extracted
	$(PYTHON) scripts/merge_fingers.py build/magic/charge_pump.spice $(EXTRACTED)

# A fresh clone has no extraction, and every bench that holds the pump simulates it.
$(EXTRACTED):
	$(MAKE) layout

# TESTS: the project's own tests, then the whole sign-off
test: setup unit layout signoff

unit: rtl
	$(PYTHON) -m pytest -q tests

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/modulator.vvp -s klavet_modulator rtl/*.sv
	iverilog -g2012 -o build/rtl/logic.vvp -s klavet_logic rtl/*.sv
	yosys -q -p "read_slang --top klavet_modulator rtl/*.sv; synth -top klavet_modulator; check -assert"
	yosys -q -l build/rtl/logic_synth.log -p "read_slang --top klavet_logic rtl/*.sv; synth -top klavet_logic; check -assert; stat"

# The drawn pump's own configuration first: DRC, LVS and its row on the extraction.
signoff:
	signoff run -j $(JOBS) $(PUMP_CONFIG); pump=$$?; \
	signoff run -j $(JOBS) $(CONFIG); status=$$?; \
	echo "CPU time of both sign-off runs and all they started (second line, user then system):"; times; \
	echo "CPU time of each bench run, drawn pump:"; $(PYTHON) scripts/bench_cpu.py build/signoff/charge_pump; \
	echo "CPU time of each bench run, IP:"; $(PYTHON) scripts/bench_cpu.py build/signoff/klavet; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	if [ $$pump -ne 0 ]; then exit $$pump; fi; exit $$status

# LOOP MODEL PARAMETERS
# The model bench's measurement step alone, at typical. The file is copied only when the run
# has written it, which it does once every measurement has succeeded.
.PHONY: model-parameters
model-parameters: setup $(EXTRACTED)
	rm -rf build/model-parameters
	MODEL_STEP=measure signoff sim $(CONFIG) model --corner typical --out build/model-parameters; \
	test -f build/model-parameters/spec/model/typical/model_parameters.json
	mkdir -p tests/cases
	cp build/model-parameters/spec/model/typical/model_parameters.json tests/cases/model_typical.json

# ONE BENCH AT ONE CORNER
$(filter-out loop,$(BENCHES)): $(EXTRACTED)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
