# ------------------------------------------------------------------------------
# picture.py  PNG of a layout with the kit's colours
# ------------------------------------------------------------------------------

from pathlib import Path

from vouko import pdk


def write_png(gds, png, width=1600, height=900):
    import klayout.lay as lay

    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pdk.klayout_dir() / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
