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


# Left well, tapped INN
box(64, 20, 0, 0, 10, 10)
box(65, 44, 8, 1, 9, 3)
box(93, 44, 7.9, 0.9, 9.1, 3.1)
box(66, 44, 8.4, 1.9, 8.57, 2.07)
box(67, 20, 8, 1.5, 9, 3)
label("INN", 67, 8.5, 2.5)
box(65, 20, 1, 1, 5, 5)
box(94, 20, 0.5, 0.5, 5.5, 5.5)
box(66, 20, 2.5, 0, 3.5, 6)
box(66, 44, 1.6, 2, 1.77, 2.17)
box(67, 20, 1.2, 1.5, 2.2, 4.4)
box(66, 44, 4.1, 2, 4.27, 2.17)
box(67, 20, 3.8, 1.5, 4.8, 4.2)
label("N0", 67, 4.3, 3)

# Right well, tapped INP
box(64, 20, 20, 0, 30, 10)
if variant != "notap":
    box(65, 44, 28, 1, 29, 3)
    box(93, 44, 27.9, 0.9, 29.1, 3.1)
    box(66, 44, 28.4, 1.9, 28.57, 2.07)
    box(67, 20, 28, 1.5, 29, 3)
    label("INP", 67, 28.5, 2.5)
box(65, 20, 21, 1, 23, 5)
box(94, 20, 20.5, 0.5, 23.5, 5.5)
box(66, 44, 21.9, 2, 22.07, 2.17)
box(67, 20, 21.5, 1.5, 22.5, 4.4)

# TAIL joins the two strips by li above the diffusions
box(67, 20, 1.2, 4.4, 22.5, 4.8)
if variant != "nolabel":
    label("TAIL", 67, 1.7, 3)

layout.write(out)
