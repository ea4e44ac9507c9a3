# png.py: a small picture of the drawn core for the documents (doc/core_layout.png).
#   klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r layout/png.py
# (`make doc/core_layout.png` runs it.) Shows n-well and deep n-well, diffusion and taps, poly,
# local interconnect, metal 1 to metal 5 and the MIM layer, with KLayout's default colours, on
# white, with a 20 um scale bar and the blocks named (inj. pairs: the injection pairs): a box round each run of neighbouring
# devices of one block (the name alternately above a box's upper left and below the next one's lower right), from the placed units that layout/core.tcl lists beside the GDS
# (core_blocks.txt: instance x1 y1 x2 y2, um).
import os
import re

import pya

SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (89, 44), (64, 20), (64, 18)}

# block of a placed unit, by its instance name (first match)
BLOCKS = [
    (r"^Xtail_", "tail mirror"),
    (r"Xneg_", "cross pairs"),
    (r"Xinj_XM[NP][AB]", "inj. pairs"),
    (r"^Xinj_(XM\d|XM\dB|XMSB|XMOFF|XRG)", "bias"),
    (r"^Xbank_XCP", "Cp"),
    (r"^Xbank_XC[AB]", "bank MIMs"),
    (r"^Xbank_", "bank switches"),
    (r"^Xinj_XC", "injection MIMs"),
]


def block_of(inst):
    for pat, name in BLOCKS:
        if re.search(pat, inst):
            return name
    return None


def runs(path):
    """[(name, x1, y1, x2, y2)]: the bounding box of each run of neighbouring units (in the
    order placed, one row at a time) that belong to one block."""
    out = []
    cur = None
    with open(path) as f:
        for line in f:
            tok = line.split()
            if len(tok) != 5:
                continue
            inst = tok[0]
            x1, y1, x2, y2 = (float(t) for t in tok[1:])
            name = block_of(inst)
            if cur and cur[0] == name and abs(cur[2] - y1) < 0.5 and x1 >= cur[3] - 3.0:
                cur[3] = max(cur[3], x2)
                cur[4] = max(cur[4], y2)
                continue
            if cur and cur[0]:
                out.append(tuple(cur))
            cur = [name, x1, y1, x2, y2]
    if cur and cur[0]:
        out.append(tuple(cur))
    return out


view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("ruler-color", "#c00000")
view.set_config("ruler-halo", "true")

top = view.active_cellview().layout().top_cell()
bb = top.dbbox()

blocks = os.path.join(os.path.dirname(gds), "core_blocks.txt")
if os.path.exists(blocks):
    # in a row, the names alternate above (at the box's upper right) and below (lower left)
    prev_y = None
    k = 0
    for name, x1, y1, x2, y2 in runs(blocks):
        k = k + 1 if prev_y is not None and abs(y1 - prev_y) < 0.5 else 0
        prev_y = y1
        a = pya.Annotation()
        a.p1 = pya.DPoint(x1 - 0.5, y2 + 0.5)
        a.p2 = pya.DPoint(x2 + 0.5, y1 - 0.5)
        a.style = pya.Annotation.StyleLine
        a.outline = pya.Annotation.OutlineBox
        a.fmt = name
        a.fmt_x = ""
        a.fmt_y = ""
        if k % 2 == 0:
            a.main_position = pya.Annotation.PositionP1
            a.main_xalign = pya.Annotation.AlignLeft
            a.main_yalign = pya.Annotation.AlignBottom
        else:
            a.main_position = pya.Annotation.PositionP2
            a.main_xalign = pya.Annotation.AlignRight
            a.main_yalign = pya.Annotation.AlignTop
        view.insert_annotation(a)

# scale bar: 20 um, below the core's lower left corner
s = pya.Annotation()
s.p1 = pya.DPoint(bb.left, bb.bottom - 4.0)
s.p2 = pya.DPoint(bb.left + 20.0, bb.bottom - 4.0)
s.style = pya.Annotation.StyleRuler
s.fmt = "20 um"
view.insert_annotation(s)

view.zoom_box(pya.DBox(bb.left - 4.0, bb.bottom - 10.0, bb.right + 4.0, bb.top + 4.0))
w = 900
h = int(round(w * (bb.height() + 14.0) / (bb.width() + 8.0)))
view.save_image(png, w, h)
