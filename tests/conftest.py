import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent

# The scripts and the case generator are plain files, not an installed package.
for folder in (TESTS.parent / "scripts", TESTS / "cases"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
