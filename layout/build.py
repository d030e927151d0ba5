# Cell layout builder

import argparse
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_cell(name):
    """Import cells/NAME/layout.py and return its drawn cell."""
    script = ROOT / "cells" / name / "layout.py"
    if not script.is_file():
        raise SystemExit(f"no layout script for {name}: {script}")
    spec = importlib.util.spec_from_file_location(f"cell_{name}", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.draw()


def main():
    parser = argparse.ArgumentParser(description="Draw cells with Magic into build/")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args()

    for name in args.cells:
        print(f"layout: drawing {name}", flush=True)
        load_cell(name).build(args.build)
        print(f"layout: {name}: GDS and LEF written", flush=True)


if __name__ == "__main__":
    main()
