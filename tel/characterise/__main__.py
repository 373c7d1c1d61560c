import argparse
import sys
import time as clock
from pathlib import Path

from . import flow, liberty
from .plan import CharacteriseError, kit_root, load_cell, load_corners

GENERATOR = "python -m tel.characterise"
DRIVER = "a straight ramp from 0 to VDD whose 20 to 80% time is the input transition (the whole ramp takes the transition over 0.6)"
CELLS = ["TEL_INV", "TEL_AND2", "SR2TEL_X1", "TEL_DFFR"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--corners", nargs="*", help="corner names (default: every corner of the limits file)")
    parser.add_argument("--limits", default="signoff/tel.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char/runs")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    started = clock.monotonic()
    try:
        kit = kit_root()
        corners = load_corners(args.limits, args.corners)
        cells = [load_cell(name, args.netlists, args.lef) for name in args.cells]
        results = flow.characterise(cells, corners, kit, args.work, args.workers)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            text = liberty.library([results[(cell.name, corner.name)] for cell in cells], corner,
                                   flow.THRESHOLDS, GENERATOR, DRIVER)
            path = out / f"tel_{corner.name}.lib"
            path.write_text(text)
            print(f"wrote {path}")
    except CharacteriseError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"characterisation: {clock.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
