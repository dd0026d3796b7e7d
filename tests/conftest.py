# ----------------------------------------------------------------------------
# conftest.py  shared paths for the tests
# ----------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.environ.get("WIRETRIP_BUILD", os.path.join(ROOT, "build"))
