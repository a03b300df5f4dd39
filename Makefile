PYTHON ?= python3
DC_FS ?= 0.6
CORNER ?= tt

LOGIC = logic/gavia_phases.sv logic/gavia_control.sv logic/gavia_logic.sv
COSIM = build/logic/gavia_cosim

.PHONY: all logic logic-bench test signoff convert coefficients clean

all: logic

logic: $(COSIM)

$(COSIM): $(LOGIC) logic/gavia_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

logic-bench: $(LOGIC) logic/bench/gavia_logic_bench.sv logic/bench/gavia_reset_bench.sv
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/logic_bench $(LOGIC) logic/bench/gavia_logic_bench.sv
	iverilog -g2012 -o build/logic/reset_bench $(LOGIC) logic/bench/gavia_reset_bench.sv
	vvp -n build/logic/logic_bench
	vvp -n build/logic/reset_bench

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/gavia.toml

convert: all
	signoff sim signoff/gavia.toml convert --corner $(CORNER) --at dc_fs=$(DC_FS)

coefficients: all
	$(PYTHON) -m gavia.impulse_fit

clean:
	rm -rf build
