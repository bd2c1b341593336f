#-------------------------------------------------------------------------------
# render.py             PNG views of the drawn preamp core
#-------------------------------------------------------------------------------
"""Run with a Python that has the klayout module: $PYTHON_EXE layout/render.py."""

import os
import sys

import klayout.lay as lay

# ---- views ----------------------------------------------------------------------
VIEWS = [("build/layout/pre_ota.gds", "doc/layout_pre_ota.png", 420, 960),
         ("build/layout/pre_fb.gds", "doc/layout_pre_fb.png", 960, 170)]


def main():
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for gds, png, width, height in VIEWS:
        if not os.path.exists(gds):
            sys.exit(f"{gds} is missing: run make layout first")
        view = lay.LayoutView()
        view.load_layout(gds)
        view.max_hier()
        view.load_layer_props(properties)
        view.zoom_fit()
        view.save_image(png, width, height)
        print(f"{png} from {gds}")


if __name__ == "__main__":
    main()
