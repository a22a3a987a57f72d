"""Write one cell's GDS: klayout -zz -rd cell=NAME -rd out=PATH.gds -r bolift/layout/build.py"""

import sys
from pathlib import Path

# klayout -r runs this file as a script, so the package is found from here.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from bolift.layout import LayoutError, generate  # noqa: E402


def main(cell, out):
    if not cell or not out:
        raise LayoutError("give the cell and the output file: -rd cell=NAME -rd out=PATH.gds")
    layout = generate(cell)
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write beside the target and rename, so that a failed run leaves no partial GDS behind.
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    partial = path.with_name(path.name + ".part")
    layout.write(str(partial), options)
    partial.replace(path)


try:
    main(globals().get("cell"), globals().get("out"))
except (LayoutError, ValueError, OSError) as error:
    print(f"build.py: {error}", file=sys.stderr)
    sys.exit(1)
