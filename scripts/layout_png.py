"""Picture of the drawn sram_array."""

import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, as (GDS layer, datatype) of the SKY130 map: colour and stipple
SHOWN = {
    (64, 20): (0xd8c860, 3),   # n-well
    (65, 20): (0x20a020, 2),   # diffusion and taps
    (66, 20): (0xd02020, 2),   # poly
    (67, 20): (0x3060e0, 5),   # li
    (68, 20): (0x8040c0, 9),   # metal 1
    (69, 20): (0xe080c0, 10),  # metal 2
    (66, 44): (0x000000, 0),   # licon
    (67, 44): (0x404040, 0),   # mcon
    (68, 44): (0x202020, 0),   # via 1
}
TITLE_LAYER = (1000, 0)
WIDTH = 1200
HEIGHT = 700


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_name():
    """Name the commit the picture was drawn from, and say if the tree differs."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "layout"], check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        fail(f"cannot read the commit from git: {error}")
    return f"commit {commit}" + (" with uncommitted layout changes" if changed else "")


def draw(gds, output, source):
    """Draw GDS into OUTPUT, with SOURCE as the second title line."""
    if not os.path.isfile(gds):
        fail(f"{gds} does not exist")

    # read the array and keep only the layers worth seeing
    print(f"layout_png: reading {gds}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.name != "sram_array":
        fail(f"{gds} has no single top cell sram_array")
    box = top.dbbox()
    for info in list(layout.layer_infos()):
        if (info.layer, info.datatype) not in SHOWN:
            layout.delete_layer(layout.layer(info))

    # write the title above the array as polygons, one line each
    lines = ["sram_array, drawn layout (not extracted)", source]
    height_um = box.height() * 0.035
    generator = db.TextGenerator.default_generator()
    title_shapes = top.shapes(layout.layer(*TITLE_LAYER))
    for number, line in enumerate(reversed(lines)):
        text = generator.text(line, layout.dbu, height_um / generator.dheight())
        y = box.top + height_um * (0.8 + 1.5 * number)
        text.move(db.Vector(int(box.left / layout.dbu), int(y / layout.dbu)))
        title_shapes.insert(text)
    title = " ".join(lines)

    # draw it with the kit's layer colours
    print(f"layout_png: drawing {output}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for (number, datatype), (colour, stipple) in list(SHOWN.items()) + [(TITLE_LAYER, (0x000000, 0))]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.active_cellview().cell = top
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, WIDTH, HEIGHT)
    size = os.path.getsize(output)
    print(f"layout_png: wrote {output}, {size // 1024} kB, title '{title}'")
    if size > 200 * 1024:
        fail(f"{output} is {size // 1024} kB, over 200 kB")
    del index


def main():
    if len(sys.argv) != 3:
        fail("usage: layout_png.py LAYOUT.gds OUTPUT.png")
    gds, output = sys.argv[1:]
    draw(gds, output, f"from make layout_png at {run_name()}")


if __name__ == "__main__":
    main()
