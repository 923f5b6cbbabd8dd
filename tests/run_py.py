#!/usr/bin/env python3
import os
import sys

sys.dont_write_bytecode = True
import unittest  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main(argv):
    os.chdir(ROOT)
    tests = os.path.abspath(argv[0]) if argv else os.path.join(ROOT, "tests")
    if not os.path.isdir(tests):
        print(f"no test folder {tests}")
        print("0 passed, 1 failed")
        return 1

    loader = unittest.TestLoader()
    suite = loader.discover(tests, pattern="test_*.py", top_level_dir=tests)
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(suite)
    sys.stdout.flush()

    # a test file that does not import runs as one failing _FailedTest
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    failed = max(failed, len(loader.errors))
    skipped = len(result.skipped)
    passed = result.testsRun - len(result.failures) - len(result.errors) - skipped - len(result.unexpectedSuccesses)
    passed -= len(result.expectedFailures)
    for err in loader.errors:
        print("import error: " + err.strip().splitlines()[-1])

    # a run of no test is a failed run, and is counted as one
    if result.testsRun == 0:
        print(f"no test ran: no test_*.py with a test in {tests}")
        failed = max(failed, 1)
    summary = f"{passed} passed, {failed} failed" + (f", {skipped} skipped" if skipped else "")
    print(summary)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
