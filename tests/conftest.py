import sys
from pathlib import Path

# The post scripts import their shared reader as a sibling module, and the
# tests share the ngspice case runner.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
