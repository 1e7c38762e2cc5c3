import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slicer_char  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# The slicer alone is judged here; its latch and demultiplexer load it, and a clock buffer and the
# bias drive it, as the schematics of the lane.
FIXTURES = ["hs_srlatch", "hs_demux", "hs_clkbuf", "hs_bias"]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = folder / "slicer_and_loads.spice"
    parts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text()]
    parts += [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in FIXTURES]
    netlist.write_text("\n".join(parts))

    # 20 mV either side of the slicer's own threshold at code 0, as bench slicer takes it
    threshold = slicer_char.thresholds(header, str(netlist), [0], folder / "thresholds")[0]
    print(f"offset_mv = {1e3 * threshold:.3f}")
    resolve = slicer_char.resolve_time(header, str(netlist), folder / "resolve", threshold=threshold)
    print(f"resolve_ps = {1e12 * resolve:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (slicer_char.CharacterisationError, KeyError, OSError) as error:
        print(f"resolve bench failed: {error}", file=sys.stderr)
        sys.exit(1)
