"""Draws a plot of a built layout beside itself, array_layout.png for the
array and CELL_layout.png for another cell:

    $PYTHON_EXE doc/plots/plot_layout.py build/layout/sram_array.gds
    $PYTHON_EXE doc/plots/plot_layout.py build/layout/sense_amp.gds
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent

# drawing layers only; implants, markers and the cell boundary would hide them
SHOWN = {"64/20", "65/20", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20"}


def main(gds):
    if not Path(gds).is_file():
        raise SystemExit(f"{gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        properties.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    name = "array_layout.png" if top.name == "sram_array" else f"{top.name}_layout.png"
    if box.width() >= box.height():
        view.save_image(str(HERE / name), 600, 280)
    else:
        view.save_image(str(HERE / name), round(800 * box.width() / box.height()), 800)

    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_layout.py GDS")
    main(sys.argv[1])
