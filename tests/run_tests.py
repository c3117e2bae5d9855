#!/usr/bin/env python3
import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
suite = unittest.defaultTestLoader.discover(here, pattern="test_*.py", top_level_dir=os.path.dirname(here))
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
if result.testsRun == 0:
    print("Error: no unit test ran")
    sys.exit(1)
print(f"{result.testsRun - failed} passed, {failed} failed")
sys.exit(1 if failed else 0)
