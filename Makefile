# Fabric clock PLL: netlists of the xschem leaves, the sign-off run and the tests.
LEAVES := pfd cp lf bias gm f2v integ ring wcomp div2 cnt buf
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists signoff test clean
all: netlists signoff

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/devices/*.sym)
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# 26 bench runs (osc, pump, model, loop, settle at five corners; logic once), one ngspice thread
# each. signoff starts them in the order of the locked table's rows (osc, pump, model, then loop and
# settle, the longest, last); -j 10 keeps ten going on the eight cores: a schedule of the benches'
# measured CPU minutes gave about 86 minutes of wall time at -j 10 against 98 at -j 8.
signoff: netlists
	signoff run signoff/pll.toml -j 10

test: netlists
	python3 -m pytest -q tests

clean:
	rm -rf build
