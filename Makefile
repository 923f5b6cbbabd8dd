SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
CASES := $(shell awk '$$1 == "case" {print $$2}' tests/cases/cases.tcl)
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELL ?=
TEST_OUT ?= build/test
TCL_TESTS ?= tests
PY_TESTS ?= tests

.PHONY: all cases case block leaf sizing views check-layout check-placed test test-tcl test-python test-layout test-placed signoff clean

all: cases block

leaf:
	@for f in leaf/*.mag; do test -s $$f || { echo "leaf: $$f is empty" >&2; exit 1; }; done

cases: leaf
	DM_CELLS="" $(MAGIC) lib/build.tcl </dev/null

case: leaf
	@test -n "$(CELL)" || { echo "make case: give CELL=NAME" >&2; exit 2; }
	DM_CELLS="$(CELL)" $(MAGIC) lib/build.tcl </dev/null

# bmref drawn whole from the case cells, into build/gds/bmref.gds and its LEF
block: leaf
	$(MAGIC) block/bmref.tcl </dev/null

# the block's sizing from ngspice operating points, into build/block/sizing.tcl
sizing:
	tclsh sizing/size.tcl

# Only the views of the cases listed now: a view left in build/ by a removed case is not copied.
views: cases block sizing
	rm -rf views/spice views/lef views/sym
	mkdir -p views/spice views/lef views/sym
	for c in $(CASES); do for v in spice lef sym; do cp build/views/$$v/$$c.$$v views/$$v/ || exit 1; done; done
	cp build/views/lef/bmref.lef views/lef/bmref.lef
	cp build/block/sizing.tcl block/sizing.tcl

check-layout:
	@test -n "$(CASES)" || { echo "check-layout: tests/cases/cases.tcl lists no case" >&2; exit 2; }
	$(PYTHON_EXE) checks/layout.py $(if $(CELL),build/gds/$(CELL).gds,$(foreach c,$(CASES),build/gds/$(c).gds))

# Each runner leaves its output and exit code in TEST_OUT; tests/total.tcl adds up the counts and counts a runner
# that did not start, crashed or ran no test as a failure. Each case cell's layout check counts as one test, and a
# case with no verdict line counts as failed.
test:
	@rm -rf $(TEST_OUT)
	@$(MAKE) --no-print-directory test-tcl test-python test-layout test-placed
	@tclsh tests/total.tcl $(TEST_OUT) tcl python layout placed

test-tcl:
	@mkdir -p $(TEST_OUT)
	@tclsh tests/all.tcl -testdir $(abspath $(TCL_TESTS)) 2>&1 | tee $(TEST_OUT)/tcl.out; echo $${PIPESTATUS[0]} > $(TEST_OUT)/tcl.rc

test-python:
	@mkdir -p $(TEST_OUT)
	@$(PYTHON_EXE) tests/run_py.py $(PY_TESTS) 2>&1 | tee $(TEST_OUT)/python.out; echo $${PIPESTATUS[0]} > $(TEST_OUT)/python.rc

test-layout:
	@mkdir -p $(TEST_OUT)
	@$(MAKE) --no-print-directory check-layout > $(TEST_OUT)/layout.out 2>&1; echo $$? > $(TEST_OUT)/layout.rc
	@awk -v cases=$(words $(CASES)) '/^layout: .* PASS$$/ {p++} /^layout: .* FAIL/ {f++} \
		END {m = cases - p - f; if (m < 0) m = 0; print p + 0 " passed, " f + m " failed"}' \
		$(TEST_OUT)/layout.out | tee -a $(TEST_OUT)/layout.out | sed 's/^/make check-layout: case cells /'

# the block's cells as placed in build/gds/bmref.gds, and the block's pins
check-placed:
	$(PYTHON_EXE) checks/placed.py build/gds/bmref.gds

test-placed:
	@mkdir -p $(TEST_OUT)
	@$(MAKE) --no-print-directory check-placed > $(TEST_OUT)/placed.out 2>&1; echo $$? > $(TEST_OUT)/placed.rc
	@tail -1 $(TEST_OUT)/placed.out | sed 's/^/make check-placed: /'

signoff:
	signoff run signoff/primitives.toml

clean:
	rm -rf build
