import argparse
import datetime
import sys
from pathlib import Path

import gdstk

from . import rules as rule_table
from .cells import CELLS

STAMP = datetime.datetime(2026, 1, 1)


def build(name, out, rules=None, template=None):
    rules = rules or rule_table.load()
    template = template or rule_table.template()
    canvas, width = CELLS[name].draw_cell(rules, template)
    library = gdstk.Library("emery_trace", unit=1e-6, precision=1e-9)
    library.add(canvas.cell())
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(out / f"{name}.gds", timestamp=STAMP)
    return canvas, width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tel.build")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}; cells are {', '.join(sorted(CELLS))}")
        build(name, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
