# Test runner of the Python tests

import sys


def run_tests(namespace):
    """Run every test_ function of a module, print each result and exit with the verdict."""
    tests = [(name, item) for name, item in list(namespace.items()) if name.startswith("test_") and callable(item)]
    passed = failed = 0
    for name, test in tests:
        try:
            test()
        except Exception as error:
            failed += 1
            print(f"FAIL {name}: {type(error).__name__}: {error}", flush=True)
        else:
            passed += 1
            print(f"pass {name}", flush=True)
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
