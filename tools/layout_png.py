"""Picture of a Magic layout."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000


def write_gds(mag, folder):
    """The cell written out by Magic, subcells from the .mag's own folder."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    gds = folder / f"{mag.stem}.gds"
    script = folder / "write.tcl"
    script.write_text(f"addpath {mag.parent}\nload {mag.stem}\ngds write {gds}\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit), str(script)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0 or not gds.is_file():
        sys.exit(f"layout_png: magic wrote no GDS for {mag}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return gds


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.mag PICTURE.png")
    mag, picture = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    with tempfile.TemporaryDirectory(prefix="layout_png_") as scratch:
        print(f"layout_png: writing {mag.stem} as GDS", flush=True)
        gds = write_gds(mag, Path(scratch))
        layout = db.Layout()
        layout.read(str(gds))

    # Keep the top cell's labels only, since the leaf cells' pin names crowd the picture.
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                for shape in [shape for shape in cell.shapes(index).each() if shape.is_text()]:
                    cell.shapes(index).erase(shape)

    # Draw it with the kit's layer colours
    print(f"layout_png: drawing {top.name}", flush=True)
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"layout_png: wrote {picture}, {picture.stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    main()
