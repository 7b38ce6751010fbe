# Test case for layout/wells.py (tests/wells.test): draws a small made-up layout (KLayout)
#
#   klayout -b -r tests/cases/wells_layout_case.py -rd out=FILE.gds [-rd variant=NAME]
#
# Two n-wells, tapped INN (left) and INP (right). In the left well a p+ diffusion 4 um
# tall from x 1 to 5 is cut by a poly gate from x 2.5 to 3.5 into two strips of 1.5 x 4 um:
# the left one on TAIL, the right one on N0. In the right well a p+ strip of 2 x 4 um is on
# TAIL. TAIL is one net, joined by li. By hand: INN holds 6 um2 of TAIL diffusion with
# 11 um of outline, INP 8 um2 with 12 um. Variants: 'nolabel' drops the TAIL label, 'notap'
# drops the right well's tap.
import pya

out = globals().get("out", "")
variant = globals().get("variant", "")
if not out:
    raise SystemExit("wells_layout_case.py: give -rd out=FILE.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("wells_case")


def box(ln, dt, x0, y0, x1, y1):
    top.shapes(layout.layer(ln, dt)).insert(pya.DBox(x0, y0, x1, y1))


def label(text, ln, x, y):
    top.shapes(layout.layer(ln, 5)).insert(pya.DText(text, x, y))


def well(x, net, tapped=True):
    """An n-well from x to x + 10 um with an n+ tap on NET at its right side"""
    box(64, 20, x, 0, x + 10, 10)
    if tapped:
        box(65, 44, x + 8, 1, x + 9, 3)
        box(93, 44, x + 7.9, 0.9, x + 9.1, 3.1)
        box(66, 44, x + 8.4, 1.9, x + 8.57, 2.07)
        box(67, 20, x + 8, 1.5, x + 9, 3)
        label(net, 67, x + 8.5, 2.5)


def strip(x0, x1, cx, name=""):
    """A contacted p+ strip of diffusion from x0 to x1, 4 um tall, with li at cx"""
    box(65, 20, x0, 1, x1, 5)
    box(94, 20, x0 - 0.5, 0.5, x1 + 0.5, 5.5)
    box(66, 44, cx - 0.085, 2, cx + 0.085, 2.17)


# Left well, tapped INN: a diffusion cut by a gate into a TAIL strip and an N0 strip
well(0, "INN")
strip(1, 5, 1.685)
box(66, 20, 2.5, 0, 3.5, 6)
box(67, 20, 1.2, 1.5, 2.2, 4.4)
box(66, 44, 4.1, 2, 4.27, 2.17)
box(67, 20, 3.8, 1.5, 4.8, 4.2)
label("N0", 67, 4.3, 3)

# Right well, tapped INP: one TAIL strip
well(20, "INP", variant != "notap")
strip(21, 23, 21.985)
box(67, 20, 21.5, 1.5, 22.5, 4.4)

# TAIL joins the two strips by li above the diffusions
box(67, 20, 1.2, 4.4, 22.5, 4.8)
if variant != "nolabel":
    label("TAIL", 67, 1.7, 3)

layout.write(out)
