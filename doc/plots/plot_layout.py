"""Draws a drawn block beside itself, array_layout.png unless another name is given:

    $PYTHON_EXE doc/plots/plot_layout.py build/layout/sram_array.gds
    $PYTHON_EXE doc/plots/plot_layout.py build/layout/wl_regulator.gds regulator_layout.png
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent

# drawing layers and the MIM caps' outline; implants, markers, the cell
# boundary and the plates would hide them
SHOWN = {"64/20", "65/20", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "89/44"}


def main(gds, name="array_layout.png"):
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
    view.save_image(str(HERE / name), 600, 280)

    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: plot_layout.py GDS [PNG]")
    main(*sys.argv[1:])
