# Writes doc/injector_layout.png, the injector's layout for the documents, from build/layout/injector.gds.
# Run from the project's root by `make doc/injector_layout.png` ($PYTHON_EXE, which has KLayout's
# module). Colours are the kit's layer properties; the view shows the metals, the MIM and the
# devices, and leaves out implants and markers so that the floorplan reads.
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/injector.gds"
PNG = "doc/injector_layout.png"
# GDS layer numbers (ihp-sg13g2): Activ, GatPoly, Metal1-5, MIM, TopMetal1
SHOWN = {1, 5, 8, 10, 30, 50, 67, 36, 126}


def main():
    kit = os.environ.get("PDK_ROOT", "")
    lyp = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not kit or not os.path.isfile(lyp):
        sys.exit(f"injector_layout.py: no ihp-sg13g2 layer properties under PDK_ROOT ({lyp or 'PDK_ROOT is not set'})")
    if not os.path.isfile(GDS):
        sys.exit(f"injector_layout.py: {GDS} is missing (make layout)")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(lyp)
    view.max_hier()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = bool(info) and info.layer in SHOWN and info.datatype == 0
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, 560, 700)
    print(f"injector_layout.py: wrote {PNG} ({os.path.getsize(PNG)} bytes)")


if __name__ == "__main__":
    main()
