import os
import sys
from pathlib import Path

# one BLAS thread, since the tests share the machine with simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
for folder in ("model", "benches"):
    sys.path.insert(0, str(ROOT / folder))
