PYTHON ?= python3
DC_FS ?= 0.6
CORNER ?= tt

LOGIC = logic/gavia_phases.sv logic/gavia_control.sv logic/gavia_logic.sv
COSIM = build/logic/gavia_cosim
export STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all python logic logic-bench logic-power flow layout extracted layout-pictures test check signoff convert noise coefficients plots track overload cross spectrum clean

DRAWN = ota1 ota2 dac1 comparator
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: python logic logic-power extracted

# the pinned python packages, installed once for every target that runs python
PACKAGES = build/python.stamp

$(PACKAGES): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --no-cache-dir -q --root-user-action=ignore -r requirements.txt
	touch $@

python: $(PACKAGES)

logic: $(COSIM)

$(COSIM): $(LOGIC) logic/gavia_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

logic-bench: $(LOGIC) logic/bench/gavia_logic_bench.sv logic/bench/gavia_reset_bench.sv logic/bench/gavia_bench_pins.svh logic/bench/gavia_models.svh
	mkdir -p build/logic
	iverilog -g2012 -I logic/bench -o build/logic/logic_bench $(LOGIC) logic/bench/gavia_logic_bench.sv
	iverilog -g2012 -I logic/bench -o build/logic/reset_bench $(LOGIC) logic/bench/gavia_reset_bench.sv
	vvp -n build/logic/logic_bench
	vvp -n build/logic/reset_bench

build/logic/gavia_logic_gates.v: $(LOGIC) logic/power/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/power/synth.tcl

build/logic/convert_activity.vcd: build/logic/gavia_logic_gates.v logic/power/gavia_power_bench.sv logic/bench/gavia_bench_pins.svh logic/bench/gavia_models.svh
	iverilog -g2012 -I logic/bench -o build/logic/power_bench build/logic/gavia_logic_gates.v logic/power/gavia_power_bench.sv
	vvp -n build/logic/power_bench

build/logic/power.txt: build/logic/convert_activity.vcd logic/power/power.tcl
	sta -no_init -exit logic/power/power.tcl > $@.tmp
	mv $@.tmp $@

logic-power: build/logic/power.txt

# the logic through the stock OpenROAD flow, judged at the slow and fast corners
flow:
	bash logic/flow/run.sh

# the drawn core: each drawn block has its own script, on the shared module layout/common.py
build/layout/%.gds: layout/%.py layout/common.py
	$(KLAYOUT) -r layout/$*.py -rd out=build/layout

layout: $(DRAWN:%=build/layout/%.gds)

# magic writes one device a finger; the whole-circuit benches take the fingers merged
build/extracted/%_merged.spice: build/layout/%.gds signoff/%.toml gavia/fingers.py $(PACKAGES)
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m gavia.fingers build/extracted/$*.spice $@

extracted: $(DRAWN:%=build/extracted/%_merged.spice)

layout-pictures:
	for block in $(DRAWN); do $(KLAYOUT) -r layout/$$block.py -rd out=build/layout -rd pictures=doc || exit 1; done

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

convert: all
	signoff sim signoff/gavia.toml convert --corner $(CORNER) --at dc_fs=$(DC_FS)

coefficients: all
	$(PYTHON) -m gavia.impulse_fit

plots: $(PACKAGES)
	$(PYTHON) -m gavia.plots

noise: all
	signoff sim signoff/gavia.toml noise --corner $(CORNER)

CROSSED = ss_hot_low,ff_hot_low,fs_hot_low,sf_hot_low,ff_cold_high,ss_fastpass,ff_slowpass
CROSS_BENCHES = ota1 ota2 refcell startup capbank carry comparator rotator quantizer dac dac1_match noise inmux impulse

track: all
	signoff sim bench/outside_ci.toml track --corner slow_cold,fast_hot -j 2 --out build/signoff/track

# the whole circuit at tt through 64 clocks at 1.2 FS and back to 0.6 FS, about 20 minutes of one core
overload: all
	signoff sim bench/outside_ci.toml overload --corner tt --out build/signoff/overload

cross: all
	signoff sim bench/outside_ci.toml $(CROSS_BENCHES) --corner $(CROSSED) --samples 0 -j 2 --out build/signoff/cross

# the transistor spectrum: four noise seeds in parallel, one core each, about two to three hours.
# The model run's exit status is not taken, because its rows (sndr_margin and the stretch rows) may
# miss; gavia.spectrum fails by itself when the run left no block figure to read.
SEEDS = 1 2 3 4
RECORDS = $(SEEDS:%=build/signoff/spectrum_%/spec/spectrum/tt/codes.txt)

spectrum: all
	for seed in $(SEEDS); do $(PYTHON) -m gavia.input_noise $$seed build/spectrum/noise_$$seed.spice || exit 1; done
	status=0; runs=""; \
	for seed in $(SEEDS); do \
	    signoff sim bench/spectrum.toml spectrum --corner tt -D seed=$$seed --out build/signoff/spectrum_$$seed > build/spectrum/run_$$seed.txt 2>&1 & \
	    runs="$$runs $$!"; \
	done; \
	signoff sim signoff/gavia.toml model --corner tt --out build/signoff/spectrum_model > build/spectrum/model.txt 2>&1; \
	for run in $$runs; do wait $$run || status=1; done; \
	exit $$status
	$(PYTHON) -m gavia.spectrum $(RECORDS) --blocks build/signoff/spectrum_model > build/spectrum/figures.txt; \
	status=$$?; cat build/spectrum/figures.txt; exit $$status
	$(PYTHON) -m gavia.plots tone_spectrum "make spectrum" build/signoff/spectrum_model $(RECORDS)

clean:
	rm -rf build
