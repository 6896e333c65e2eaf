"""Drawing the layouts of the geometry table."""

import shutil
from pathlib import Path

from dacrel.geometry import magic, table

LAYOUT_DIR = Path("layouts")
RUN_DIR = Path("build/geometry/draw")


def draw(layout_dir=LAYOUT_DIR, run_dir=RUN_DIR, layouts=None):
    """Draw every layout in a clean run folder, then copy the .mag files to layout_dir."""
    layouts = table.layouts() if layouts is None else layouts

    # Magic loads a cell of the same name if one is on disk, so old copies go first.
    run_dir = magic.clear(run_dir, layouts, (".mag",))
    magic.run_magic(magic.SCRIPTS / "draw.tcl", run_dir, layouts)

    layout_dir = Path(layout_dir)
    layout_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for layout in layouts:
        drawn = run_dir / f"{layout.name}.mag"
        if not drawn.is_file():
            raise magic.MagicError(f"magic wrote no {drawn}")
        target = layout_dir / drawn.name
        shutil.copyfile(drawn, target)
        written.append(target)
    return written
