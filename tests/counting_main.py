"""The project's unittest entry point for table-driven test files (tests/run_tests.py,
tests/test_datasheet.py): runs the file's tests in the table's order at verbosity 2 and
closes with the plain line 'N passed, N failed'. A skip or an unexpected success counts as
a failure (a check that can't run fails), and so does a run with no test at all."""

import sys
import unittest


class CountingResult(unittest.TextTestResult):
    """Counts the passed tests for the closing line."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.passed = 0

    def addSuccess(self, test):
        super().addSuccess(test)
        self.passed += 1


def main(names, module="__main__"):
    """Run the tests test_<name> of module in the order of names; return the exit code."""
    order = {f"test_{name}": place for place, name in enumerate(names)}
    loader = unittest.TestLoader()
    loader.sortTestMethodsUsing = lambda a, b: (order.get(a, 0) > order.get(b, 0)) - (order.get(a, 0) < order.get(b, 0))
    runner = unittest.TextTestRunner(stream=sys.stdout, verbosity=2, resultclass=CountingResult)
    result = unittest.main(module=module, testLoader=loader, testRunner=runner, exit=False).result
    failed = len(result.failures) + len(result.errors) + len(result.skipped) + len(result.unexpectedSuccesses)
    kept = f", {len(result.expectedFailures)} expected failures" if result.expectedFailures else ""
    print(f"{result.passed} passed, {failed} failed{kept}")
    return 1 if failed or not result.testsRun else 0
