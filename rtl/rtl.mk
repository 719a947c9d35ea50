RTL_SOURCES := rtl/lift_control.sv
LOGIC_TESTS := tests/logic
VERILATOR_JOBS := 1

.PHONY: cosim-model logic-bench reset-test loop-params

cosim-model: build/cosim/lift_control.so

logic-bench: build/logic/lift_logic_bench build/logic/test_measure build/logic/reset_test.vvp build/logic/reset_stub.vvp
	sh scripts/logic_bench.sh

reset-test: build/logic/reset_test.vvp
	vvp -n $<

MODEL_PARAMS ?= tests/cases/logic/params_typ.json

# the loop model's fitted values, from a copy of a model bench run's params.json at typ
loop-params:
	python3 scripts/loop_header.py $(MODEL_PARAMS)

# vlnggen names its output after the last argument ending in .v, which a .sv
# file is not, so it writes .so and _obj_dir; both are renamed here.
build/cosim/lift_control.so: $(RTL_SOURCES) rtl/lift_control_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module lift_control_cosim -Wno-fatal \
		$(abspath $(RTL_SOURCES) rtl/lift_control_cosim.sv) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { echo "vlnggen failed, see build/cosim/vlnggen.log"; exit 1; }
	mv build/cosim/.so $@
	mv build/cosim/_obj_dir build/cosim/lift_control_obj

build/logic/lift_logic_bench: $(RTL_SOURCES) $(LOGIC_TESTS)/bench.cpp $(LOGIC_TESTS)/measure.h $(LOGIC_TESTS)/loop_model.h $(LOGIC_TESTS)/loop_params.h
	@mkdir -p build/logic
	verilator --cc --exe --build -j $(VERILATOR_JOBS) -Wall -Wno-fatal --Mdir build/logic/obj \
		--top-module lift_control -CFLAGS "-std=c++17 -I$(abspath $(LOGIC_TESTS))" \
		$(RTL_SOURCES) $(LOGIC_TESTS)/bench.cpp -o lift_logic_bench > build/logic/verilator.log 2>&1
	cp build/logic/obj/lift_logic_bench $@

build/logic/test_measure: $(LOGIC_TESTS)/test_measure.cpp $(LOGIC_TESTS)/measure.h $(LOGIC_TESTS)/loop_model.h $(LOGIC_TESTS)/loop_params.h
	@mkdir -p build/logic
	g++ -std=c++17 -O1 -Wall -o $@ $<

build/logic/reset_test.vvp: $(LOGIC_TESTS)/reset_test.sv $(RTL_SOURCES)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/logic/reset_stub.vvp: $(LOGIC_TESTS)/reset_test.sv $(LOGIC_TESTS)/reset_stub.sv
	@mkdir -p build/logic
	iverilog -g2012 -DDUT=reset_stub -o $@ $^
