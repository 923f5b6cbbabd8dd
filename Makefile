# datum-mirror: build, views, tests and sign-off of the layout primitive library.
# make            every case cell of tests/cases/cases.tcl: build/gds/CELL.gds and build/views/{spice,lef,sym}/
# make case CELL=NAME   one case cell
# make views      copies build/views/ into the committed views/ (the only step that writes committed files)
# make check-layout [CELL=NAME]   the layout invariants (checks/layout.py) on every case cell, or on one
# make test       the tests: tclsh tests/all.tcl, $(PYTHON_EXE) tests/run_py.py, then make check-layout on every case
# make signoff    signoff run signoff/primitives.toml
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
CASES := $(shell awk '$$1 == "case" {print $$2}' tests/cases/cases.tcl)
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELL ?=

.PHONY: all cases case leaf views check-layout test signoff clean

all: cases

leaf:
	@for f in leaf/*.mag; do test -s $$f || { echo "leaf: $$f is empty" >&2; exit 1; }; done

cases: leaf
	DM_CELLS="" $(MAGIC) lib/build.tcl </dev/null

case: leaf
	@test -n "$(CELL)" || { echo "make case: give CELL=NAME" >&2; exit 2; }
	DM_CELLS="$(CELL)" $(MAGIC) lib/build.tcl </dev/null

# Only the views of the cases listed now: a view left in build/ by a removed case is not copied.
views: cases
	rm -rf views/spice views/lef views/sym
	mkdir -p views/spice views/lef views/sym
	for c in $(CASES); do for v in spice lef sym; do cp build/views/$$v/$$c.$$v views/$$v/ || exit 1; done; done

check-layout:
	@test -n "$(CASES)" || { echo "check-layout: tests/cases/cases.tcl lists no case" >&2; exit 2; }
	$(PYTHON_EXE) checks/layout.py $(if $(CELL),build/gds/$(CELL).gds,$(foreach c,$(CASES),build/gds/$(c).gds))

# Both runners print 'N passed, N failed', and each case cell's layout check counts as one; the last line adds them up.
test:
	@mkdir -p build; rm -f build/test-failed
	tclsh tests/all.tcl 2>&1 | tee build/test-tcl.out; test $${PIPESTATUS[0]} -eq 0 || touch build/test-failed
	$(PYTHON_EXE) tests/run_py.py 2>&1 | tee build/test-py.out; test $${PIPESTATUS[0]} -eq 0 || touch build/test-failed
	$(MAKE) --no-print-directory check-layout > build/test-layout.out 2>&1 || { cat build/test-layout.out; touch build/test-failed; }
	@awk '/^layout: .* PASS$$/ {p++} /^layout: .* FAIL/ {f++} END {print p+0 " passed, " f+0 " failed"}' build/test-layout.out > build/test-layout-sum.out
	@echo "make check-layout: case cells $$(cat build/test-layout-sum.out)"
	@tail -q -n 1 build/test-tcl.out build/test-py.out build/test-layout-sum.out | awk '/passed, / {p += $$1; f += $$3} END {print p " passed, " f " failed"}'
	@if [ -e build/test-failed ]; then rm -f build/test-failed; exit 1; fi

signoff:
	signoff run signoff/primitives.toml

clean:
	rm -rf build
