#!/usr/bin/env python3
"""tests/run_py.py: runs every tests/test_*.py with unittest from the repository root.

Usage: $PYTHON_EXE tests/run_py.py
Measures: passed, failed (failures, errors and unexpected successes) and skipped test counts over all files.
Prints the unittest report, then alone on the last line "N passed, N failed" (", N skipped" when any test skipped).
Exits 1 on any failure or error, when a test file does not import, or when no test ran.
"""

import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
import unittest  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTS = os.path.join(ROOT, "tests")


def main():
    os.chdir(ROOT)
    loader = unittest.TestLoader()
    suite = loader.discover(TESTS, pattern="test_*.py", top_level_dir=TESTS)
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(suite)
    sys.stdout.flush()
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    # a test file that does not import runs as one failing _FailedTest; count the import itself if it did not
    failed = max(failed, len(loader.errors))
    skipped = len(result.skipped)
    passed = result.testsRun - len(result.failures) - len(result.errors) - skipped - len(result.unexpectedSuccesses)
    passed -= len(result.expectedFailures)
    for err in loader.errors:
        print("import error: " + err.strip().splitlines()[-1])
    summary = f"{passed} passed, {failed} failed" + (f", {skipped} skipped" if skipped else "")
    if result.testsRun == 0:
        print("no test ran")
    print(summary)
    return 1 if failed or result.testsRun == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
