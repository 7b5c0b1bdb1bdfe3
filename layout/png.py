# usage: $PYTHON_EXE layout/png.py [in.gds] [out.png] [width_px]
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
# layer, colour, dither pattern (0 solid, 1 hollow, others hatched): the few that show the plan
STYLE = [((64, 20), 0x80c080, 5), ((65, 20), 0x40a040, 0), ((65, 44), 0xa0a000, 0),
         ((66, 20), 0xd03030, 0), ((66, 13), 0xff8000, 0), ((67, 20), 0xc080ff, 1),
         ((68, 20), 0x4060ff, 9), ((69, 20), 0xe040e0, 10), ((70, 20), 0x00c0c0, 11),
         ((89, 44), 0xffd000, 1), ((71, 20), 0x808080, 12), ((70, 5), 0x000000, 1), ((69, 5), 0x000000, 1),
         ((71, 5), 0x000000, 1)]
v = lay.LayoutView()
v.load_layout(gds, True)
v.clear_layers()
for (l, d), col, dith in STYLE:
    p = lay.LayerProperties()
    p.source = f"{l}/{d}@1"
    p.fill_color = p.frame_color = col
    p.dither_pattern = dith
    p.transparent = True
    v.insert_layer(v.end_layers(), p)
v.set_config("background-color", "#ffffff")
v.set_config("text-visible", "true")
v.set_config("default-text-size", "6")
v.max_hier()
topcell = v.active_cellview().layout().top_cell()
bx = topcell.dbbox()
h = int(width * bx.height() / bx.width())
v.resize(width, h)
v.zoom_box(bx.enlarged(2, 6))
a = lay.Annotation()                    # the caption names the script and the GDS it drew
a.p1, a.p2 = db.DPoint(bx.left, bx.bottom - 3), db.DPoint(bx.right, bx.bottom - 3)
a.fmt = f"{topcell.name}, {bx.width():.1f} x {bx.height():.1f} um: layout/png.py from {gds}"
a.style = lay.Annotation.StyleLine
v.insert_annotation(a)
v.save_image(png, width, h)
print(f"{png}: {width} x {h} px, from {gds} (layout/png.py)")
