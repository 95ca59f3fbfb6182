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

# Ten bench runs (loop and settle at five corners), one ngspice thread each: -j 10 starts them all
# at once on the eight cores, so the two longest do not wait for a second round.
signoff: netlists
	signoff run signoff/pll.toml -j 10

test: netlists
	python3 -m pytest -q tests

clean:
	rm -rf build
