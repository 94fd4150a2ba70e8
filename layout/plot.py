# ------------------------------------------------------------------
# plot.py  PNG of a GDS with the kit's layer colours
# ------------------------------------------------------------------
# klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG

import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, layers, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 1000)
print(f"plot: {png}")
