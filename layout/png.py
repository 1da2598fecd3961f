# Writes the layout picture of the datasheet, doc/lna_core.png, from the built GDS.
import os
import sys


def fail(message):
    # one line and no traceback, for a missing or broken input
    print(f"png.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 3:
        fail("usage: png.py GDS PNG")
    gds, png = sys.argv[1:]
    try:
        import pya
    except ImportError:
        fail(f"{sys.executable} has no klayout module; run it with PYTHON_EXE")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        fail(f"{gds} missing; make gds builds it")
    if not os.path.isfile(lyp):
        fail(f"{lyp} missing; PDK_ROOT must hold ihp-sg13g2")

    view = pya.LayoutView()
    try:
        view.load_layout(gds)
    except RuntimeError as error:
        fail(f"{gds} does not load: {str(error).splitlines()[0]}")
    layout = view.active_cellview().layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} holds {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        fail(f"{gds}: its top cell {tops[0].name} is empty")
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # the kit cells' own device texts hide the port labels
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if lp.source_layer in (51, 63):
            lp.visible = False
            view.set_layer_properties(it, lp)
        it.next()

    view.zoom_fit()
    try:
        view.save_image(png, 1400, 440)
    except RuntimeError as error:
        fail(f"{png} not written: {str(error).splitlines()[0]}")
    if not os.path.isfile(png):
        fail(f"{png} not written")


main()
