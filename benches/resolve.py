import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slicer_char  # noqa: E402


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # 20 mV either side of the slicer's own threshold at code 0, as bench slicer takes it
    threshold = slicer_char.thresholds(header, netlist, [0], folder / "thresholds")[0]
    print(f"offset_mv = {1e3 * threshold:.3f}")
    resolve = slicer_char.resolve_time(header, netlist, folder / "resolve", threshold=threshold)
    print(f"resolve_ps = {1e12 * resolve:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (slicer_char.CharacterisationError, KeyError, OSError) as error:
        print(f"resolve bench failed: {error}", file=sys.stderr)
        sys.exit(1)
