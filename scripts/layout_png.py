# Writes the layout pictures in doc/ (multiplier, compensator and front end) from the layouts
# that `make layout` built, with the kit's layer colours. Run by `make layout-png` in KLayout.
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
layers = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

for cell in ("spanull_multiplier", "spanull_compensator", "spanull_frontend"):
    gds = os.path.join(root, "build", "layout", cell + ".gds")
    if not os.path.exists(gds):
        raise SystemExit("missing " + gds + ": run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    png = os.path.join(root, "doc", cell + "_layout.png")
    view.save_image(png, 640, 480)
    print("wrote " + png)
