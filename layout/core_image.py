# ============================================================================
# core_image.py  picture of the drawn OTA core for the notes
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pga_ota", "pga_cmfb"]
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(target):
    # both cells side by side in one layout, OTA on the left
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("pga_core")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(os.path.join(ROOT, "build", "layout", f"{name}.gds"))
        holder = sheet.create_cell(name)
        holder.copy_tree(source.top_cell())
        box = holder.dbbox()
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(sheet)
    view.cellview(index).cell_name = "pga_core"
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(target), exist_ok=True)
    view.save_image(target, 1400, 900)
    print(f"wrote {os.path.relpath(target, ROOT)} ({os.path.getsize(target) // 1024} kB)")


if __name__ == "__main__":
    main(os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "pga_core_layout.png")))
