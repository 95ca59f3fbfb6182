# Fabric clock PLL: netlists of the xschem leaves, the sign-off run and the tests.
LEAVES := pfd cp lf bias gm f2v integ ring wcomp div2 cnt buf
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists signoff test wireload wireload-blocks flow oscdrift clean
all: netlists signoff

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/devices/*.sym)
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# 33 bench runs (osc, pump, model, oscdrift, loop and settle at five corners; preset at tt; logic and flow once),
# one ngspice thread each, started in signoff's own order, fifteen at once on the eight cores. The
# planted faults run after them with -j // 3 cores each: at -j 15, five, so c2_decimal's bench model
# runs its five corners at once (three at -j 10). The clean-clone CI run of commit 97c4150 took
# 5876 s for the spec check and 373 s for the faults at -j 15; a processor-sharing schedule of its
# CPU seconds gives the spec check 97.7 minutes at -j 15 and 91.9 at -j 10, where the faults have
# three cores each (830 s in the run of commit d96ff01, on a day of slower decks).
signoff: netlists
	signoff run signoff/pll.toml -j 15

# The wire-load report, doc/wire_load.md (specification: how every margin moves when all wire loads
# double): every bench of signoff/pll.toml at every corner with cwire = 0.30 fF, each in its own
# folder under build/wireload, against the record at 0.15 fF (a sign-off run's build/signoff/pll
# folder; by default this clone's last `make signoff`). About as long as the sign-off run. The report
# is written first; the target fails where any run failed.
RECORD ?= build/signoff/pll
RECORD_NAME ?= the sign-off run in $(RECORD)
RUN_NAME ?= the wire-load runs in build/wireload
wireload: netlists
	python3 scripts/wireload.py all --jobs 10 --record $(RECORD) --record-name "$(RECORD_NAME)" --run-name "$(RUN_NAME)"

# The block decks at 0.15 and 0.30 fF, each run in its own folder under build/wireload_blocks, two
# at once (88 minutes of CPU in the runs of commit e34a6bc), their record doc/wire_load_blocks.json and the report's
# block-deck section from it; the target fails where any run failed, after the section is written.
BLOCKS_NAME ?= the block-deck runs in build/wireload_blocks
wireload-blocks: netlists
	python3 scripts/wireload.py blocks-run --jobs 2
	python3 scripts/wireload.py blocks-record --run-name "$(BLOCKS_NAME)"; rc=$$?; \
	python3 scripts/wireload.py blocks-report && exit $$rc

# The control logic through the stock ASAP7 OpenROAD flow and its KLayout DRC, in build/flow
# (benches/flow.py; bench flow of signoff/pll.toml). The layout picture is drawn from that run with
# $(PYTHON_EXE) scripts/layout_png.py build/flow "RUN".
flow:
	python3 benches/flow.py

# f's drift after FRST's release at the five corners alone (bench oscdrift, 479-786 s of CPU a
# corner in runs on commit 3f84711; the sign-off run holds it too)
oscdrift: netlists
	signoff sim signoff/pll.toml oscdrift --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/oscdrift -j 5

test: netlists
	python3 -m pytest -q tests

clean:
	rm -rf build
