# Kisqua build: xschem leaf cells to SPICE, the oscillator model, the lock run at typical, the tests and the sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/kisqua.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER := typ_1p20V_27C
LOOP_RUN := build/signoff/kisqua.sim.loop/spec/loop/$(CORNER)

CELLS := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists models logic-bench lock test pytest signoff rtl-test crossings clean

all: netlists models logic-bench

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 0 on a broken schematic, so the subcircuit line is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# OSCILLATOR MODEL
models: build/qvco.osdi

build/qvco.osdi: model/qvco.va
	@mkdir -p build
	openvaf $< -o $@

# LOGIC FOR THE TRANSISTOR BENCHES
# d_cosim loads the compiled searches; rtl/tb/quadrature_logic.sv carries the timescale.
logic-bench: build/rtl/quadrature_logic.vvp

build/rtl/quadrature_logic.vvp: rtl/tb/quadrature_logic.sv rtl/trim_search.sv rtl/monitor_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# LOCK AT TYPICAL
# The plot is committed as doc/figures/lock_transient.png.
lock: setup netlists
	signoff sim $(CONFIG) loop --corner $(CORNER)
	@mkdir -p doc/figures
	$(PYTHON) -m kisqua.plot $(LOOP_RUN)/loop.txt doc/figures/lock_transient.png \
	  "Transistor loop, schematic, bench loop at $(CORNER) (kisqua.plot)"

# TESTS AND SIGN-OFF
test: setup netlists models pytest rtl-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each line tagged with its name, and the target fails if any
# of them did.
signoff:
	@mkdir -p build; pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config 2>&1; echo "exit $$?"; } | sed -u "s/^/[$$name] /" | tee build/signoff.$$name.log & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  grep -qx "\[$$name\] exit 0" build/signoff.$$name.log || status=1; \
	done; exit $$status

# RTL TESTS
# Both testbenches print their figure and exit 0, so the target checks the figure itself.
RTL := $(wildcard rtl/*.sv)

rtl-test:
	@mkdir -p build/rtl
	@$(PYTHON) -m kisqua.logic_reset --work build/rtl > build/rtl/reset_figure.txt; status=$$?; \
	  cat build/rtl/reset_figure.txt; [ $$status = 0 ] && grep -qx 'reset_unknowns = 0' build/rtl/reset_figure.txt
	iverilog -g2012 -o build/rtl/sequence_test.vvp $(RTL) rtl/tb/sequence_test.sv
	@vvp -n build/rtl/sequence_test.vvp > build/rtl/sequence_test.log; status=$$?; \
	  cat build/rtl/sequence_test.log; [ $$status = 0 ] && grep -qx 'failures = 0' build/rtl/sequence_test.log

# CROSSINGS
# Each block's shortest bench once at each crossing corner, outside CI; the results are recorded in
# doc/crossings.rst. Run with make -j N crossings.
CROSSING_CONFIG := signoff/crossings/kisqua.toml
CROSSING_CORNERS := slow_cold_1p14V_m40C fast_hot_1p14V_125C slow_passives_fast_1p14V_125C fast_passives_slow_1p26V_m40C
CROSSING_BENCHES := push clkbuf_char div_char div_tspc pump vreg_char bias_char qmon_char
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=build/crossings/$(bench).%.log))

crossings: $(CROSSING_RUNS)

build/crossings/%.log: $(NETLISTS)
	@mkdir -p build/crossings
	signoff sim $(CROSSING_CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) \
	  --out build/crossings/$* > $@.tmp 2>&1; status=$$?; mv $@.tmp $@; exit $$status

clean:
	rm -rf build
