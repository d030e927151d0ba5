# Block GDS from the routed DEF and the cells' GDS

import argparse
import sys
from pathlib import Path

import klayout.db as db

MAP = Path(__file__).resolve().parent / "sky130.map"


class GdsError(RuntimeError):
    """The block's GDS cannot be written."""


def merge(definition, lefs, cell_gds, top, out):
    """Read the DEF over the LEF views, then put each cell's own GDS in place of its view."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(MAP)
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(str(definition), options)
    if not layout.has_cell(top):
        raise GdsError(f"{definition} has no cell {top}")

    # Empty the views of the cells, then read their drawn layout over them
    top_index = layout.cell(top).cell_index()
    used = set()
    for cell in layout.each_cell():
        if cell.cell_index() != top_index and not cell.name.startswith("VIA_"):
            used.add(cell.name)
            cell.clear()
    drawn = {Path(path).stem: Path(path) for path in cell_gds}
    missing = sorted(name for name in used if name not in drawn)
    if missing:
        raise GdsError(f"no GDS for the cells {', '.join(missing)}")
    for name in sorted(used):
        layout.read(str(drawn[name]))

    # Keep only the top cell's tree and check that no used cell is empty
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top).copy_tree(layout.cell(top))
    empty = [cell.name for cell in result.each_cell()
             if cell.is_empty() and not cell.name.startswith("VIA_")]
    if empty:
        raise GdsError(f"cells left empty after the merge: {', '.join(empty)}")
    result.write(str(out))
    return sorted(used)


def main():
    parser = argparse.ArgumentParser(description="Write the block's GDS with KLayout")
    parser.add_argument("--def", dest="definition", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        cells = merge(args.definition, args.lef, args.gds, args.top, args.out)
    except (GdsError, RuntimeError) as error:
        sys.exit(f"gds: {error}")
    print(f"gds: wrote {args.out} with {len(cells)} cells: {' '.join(cells)}")


if __name__ == "__main__":
    main()
