# Warvolt build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

BUILD := build
VVP := $(BUILD)/logic/warvolt_logic.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic typical unit test clean crossings timestep-case

all: logic

logic: $(VVP)

$(VVP): rtl/warvolt_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

clean:
	rm -rf $(BUILD)

# A run of the converter at typical and 100 uW, printing its figures
typical: logic
	signoff sim signoff/warvolt.toml regulation --corner tt --at pload=100u

unit:
	tclsh tests/packet_window_test.tcl

# Everything CI runs: unit tests, then every configuration whole
test: logic unit
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Block benches at the supply, process and capacitor crossings, outside CI
crossings: logic
	tclsh scripts/crossings.tcl doc/crossings.md

# The regulation run that once stopped with "timestep too small", kept as a case
timestep-case: logic
	signoff sim signoff/warvolt.toml regulation --corner tt --at pload=200u --at vdd=1.08 --at vddd=1.2
