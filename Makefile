CONFIG := signoff/menvar.toml

.PHONY: all netlist layout wake test signoff bench logic flow plots records clean

all: netlist

netlist:
	$(MAKE) -C rtl netlist

# the PCell library writes its preprocessed code to TMPDIR, so each build gets its own
layout:
	mkdir -p build/layout/tmp
	TMPDIR=build/layout/tmp PYTHONPYCACHEPREFIX=build/layout/pycache $(or $(PYTHON_EXE),python3) layout/vga_core.py build/layout/vga_core.gds

wake: netlist
	signoff sim $(CONFIG) wake --corner tt --samples 0

bench: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt) --samples 0

# the calibration logic's testbench and reset test in Icarus, RTL and netlist
logic: netlist
	bash benches/logic/run.sh bench
	bash benches/logic/run.sh reset

flow:
	flow/run build/flow

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	$(MAKE) -C rtl clean
	rm -rf build

# curves from the run folders of a sign-off run (RUN) and of the datasheet's own sweeps;
# SOURCE names that run under each plot
RUN ?= build/signoff/menvar/spec
plots: netlist layout
	test -n "$(SOURCE)" || { echo "plots: give SOURCE, the run named under each plot"; exit 1; }
	signoff sim doc/plots/plots.toml hd3_sweep --corner tt,slow,fast -j 3 --out build/plots
	python3 doc/plots/make_plots.py --run $(RUN) --sweeps build/plots/spec --source "$(SOURCE)"
	$(or $(PYTHON_EXE),python3) doc/plots/layout_png.py

# the model bench at each corner fits the model, and the records are taken from its fits
RECORDS := build/records
records: netlist
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(RECORDS)/tt
	signoff sim $(CONFIG) model --corner slow --samples 0 --out $(RECORDS)/slow
	signoff sim $(CONFIG) model --corner fast --samples 0 --out $(RECORDS)/fast
	python3 model/records.py doc/model_records.rst \
		tt=$(RECORDS)/tt/spec/model/tt/design.json \
		slow=$(RECORDS)/slow/spec/model/slow/design.json \
		fast=$(RECORDS)/fast/spec/model/fast/design.json
