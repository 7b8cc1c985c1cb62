CONFIG := signoff/menvar.toml

.PHONY: all netlist wake test signoff bench plots clean

all: netlist

netlist:
	$(MAKE) -C rtl netlist

wake: netlist
	signoff sim $(CONFIG) wake --corner tt --samples 0

bench: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt) --samples 0

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	$(MAKE) -C rtl clean
	rm -rf build

plots: netlist
	python3 doc/plots/make_plots.py
