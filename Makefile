CONFIG := signoff/menvar.toml

.PHONY: all netlist layout wake test signoff bench flow plots clean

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

flow:
	flow/run build/flow

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	$(MAKE) -C rtl clean
	rm -rf build

plots: netlist
	python3 doc/plots/make_plots.py
