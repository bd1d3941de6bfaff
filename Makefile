# =============================================================================
# Makefile  netlists, model, benches and tests
# =============================================================================
CELLS     := rectifier shunt_array error_amp reference startup_clamp trim_divider
BUILD     := build
NETLISTS  := $(CELLS:%=$(BUILD)/xschem/%.spice)
MODEL     := $(BUILD)/model/kamora_static
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM    := xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set undo_type memory'
VERILATOR := verilator --binary -j 2 -Wall -Wno-fatal

.PHONY: all netlists model regulate test unit signoff plots steps smallstep startup-long clean

# -----------------------------------------------------------------------------
# Main job: whole circuit at typical
# -----------------------------------------------------------------------------
regulate: all
	signoff sim signoff/kamora.toml regulate --corner tt

all: netlists model

# -----------------------------------------------------------------------------
# Netlists and model
# -----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem writes a scratch folder beside its netlist, so it runs in build/
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd $(BUILD)/xschem && $(XSCHEM) -o $(CURDIR)/$(BUILD)/xschem $(CURDIR)/$<
	@test -s $@

model: $(MODEL)

$(MODEL): model/kamora_static.sv
	@mkdir -p $(BUILD)/model
	cd $(BUILD)/model && $(VERILATOR) --top-module kamora_static -o kamora_static \
	    $(CURDIR)/model/kamora_static.sv > verilator.log 2>&1 || (cat verilator.log; false)
	cp $(BUILD)/model/obj_dir/kamora_static $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: unit signoff

unit: all
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== pending"; cat signoff/pending; exit $$status

# figures for the README, from the last signoff run (needs matplotlib)
plots:
	python3 scripts/plot_regulate.py
	python3 scripts/plot_transient.py startup
	python3 scripts/plot_transient.py startup_high_power

# -----------------------------------------------------------------------------
# Records too long for sign-off
# -----------------------------------------------------------------------------
# load and 10 dB input steps at tt, written to doc/steps_tt.csv and .png
steps: all
	signoff sim benches/records.toml steps --corner tt --out $(BUILD)/records/steps
	python3 scripts/plot_transient.py steps

# 1 dB input steps at tt beside loop_ac, written to doc/smallstep_tt.csv and .png
smallstep: all
	signoff sim benches/records.toml smallstep --corner tt --out $(BUILD)/records/smallstep
	python3 scripts/plot_transient.py smallstep

# 0 dBm and 1 uA start-up held for 8 us, so the rail is seen after the window row
startup-long: all
	signoff sim benches/records.toml startup_long --corner tt --at pin_dbm=0 --at iload_ua=1 \
	    --out $(BUILD)/records/startup_long

clean:
	rm -rf $(BUILD)
