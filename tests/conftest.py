import sys
from pathlib import Path

# test the ubchain package of this checkout, not an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
