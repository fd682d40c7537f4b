"""Checks on characterised results"""

import sys
from pathlib import Path

# Put tests/ on the path, because pytest adds only this folder when it is run alone
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
