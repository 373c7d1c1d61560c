import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


class MergeError(Exception):
    pass


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if (root / "libs.ref").is_dir():
        return root
    return root / "ihp-sg13g2"


def platform_root():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2"


def lef_files(lef_dir, site_lef):
    kit = kit_root() / "libs.ref/sg13g2_stdcell/lef"
    files = [kit / "sg13g2_tech.lef", kit / "sg13g2_stdcell.lef", site_lef.resolve()]
    files += [path.resolve() for path in sorted(lef_dir.glob("*.lef")) if path.name != site_lef.name]
    return files


def gds_files(gds_dir):
    return [kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"] + sorted(gds_dir.glob("*.gds"))


def require(paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise MergeError("missing input: " + ", ".join(missing))


def merge(def_path, lefs, gds, layer_map, top_name):
    require([def_path, layer_map, *lefs, *gds])

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.dbu = 0.001
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.cell(top_name)
    if top is None:
        raise MergeError(f"{def_path} has no design {top_name}")

    # empty the LEF abstracts but keep the via cells of the DEF
    placed = set()
    for index in top.each_child_cell():
        cell = layout.cell(index)
        if not cell.name.startswith("VIA_"):
            placed.add(cell.name)
            cell.clear()

    for path in gds:
        layout.read(str(path))

    empty = sorted(name for name in placed if layout.cell(name).is_empty())
    if empty:
        raise MergeError("no GDS for " + ", ".join(empty))

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top_name).copy_tree(top)
    return result, sorted(placed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge a routed DEF with the cell GDS")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--lef-dir", type=Path, default=Path("build/lef"))
    parser.add_argument("--site-lef", type=Path, default=Path("lef/tel_site.lef"))
    parser.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    parser.add_argument("--map", type=Path, default=platform_root() / "sg13g2.map")
    parser.add_argument("--top", default="sbox_tel")
    args = parser.parse_args(argv)
    args.output.unlink(missing_ok=True)

    try:
        layout, cells = merge(args.def_path, lef_files(args.lef_dir, args.site_lef),
                              gds_files(args.gds_dir), args.map, args.top)
    except MergeError as error:
        print(f"merge_gds: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.output))
    print(f"merge_gds: wrote {args.output} with {len(cells)} cells: {' '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
