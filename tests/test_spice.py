import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402

BUSY = "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end:\n    pass\n"


def test_cpu_of_a_waited_child_is_counted():
    before = spice.bench_cpu_seconds()
    subprocess.run([sys.executable, "-c", BUSY], check=True)
    used = spice.bench_cpu_seconds() - before
    assert 0.45 < used < 2.0
