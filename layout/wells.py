# Measure a net's p+ source/drain diffusion inside each n-well of a layout (KLayout)
#
# The bulk-driven pair's n-wells are the OTA's inputs, and every p+ diffusion on the common
# source inside them is a junction that the input's swing forward-biases. This script
# measures that diffusion from the drawn layers alone, with no device extraction: p+
# source/drain is diffusion under psdm, inside an n-well and off the poly; its nets come
# from the layout's own connectivity (licon, li, mcon, met1 to met4 and their vias) and its
# labels. Each n-well is named by the net of the n+ taps inside it.
#
#   klayout -b -r layout/wells.py -rd gds=build/extracted/sgm_ota1.gds -rd net=TAIL [-rd out=FILE]
#
# It prints one line for each n-well that holds diffusion on the net:
#   well NET area_um2 A perim_um P
# and a last line 'wells: ok'. Perimeter is that of the diffusion's outline, gate edges
# included, as the extracted netlist's ps and pd count it. A missing file, a layout with no
# label of the net or a well with no tap ends with 'wells: error: ...' and exit status 1.
import sys
import pya


def fail(msg):
    print(f"wells: error: {msg}")
    sys.stdout.flush()
    sys.exit(1)


try:
    gds = globals().get("gds", "")
    want = globals().get("net", "")
    out = globals().get("out", "")
    if not gds:
        fail("no layout: give -rd gds=FILE")
    if not want:
        fail("no net: give -rd net=NAME")

    layout = pya.Layout()
    try:
        layout.read(gds)
    except Exception as e:
        fail(f"{gds}: cannot be read ({str(e).splitlines()[0]})")
    top = layout.top_cell()
    if top is None:
        fail(f"{gds}: no top cell")

    # Read the SKY130 layers
    # Labels are on the drawing layers' label purposes (5) as Magic writes them.
    def lay(ln, dt):
        return layout.layer(ln, dt)

    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    nwell = l2n.make_layer(lay(64, 20), "nwell")
    diff = l2n.make_layer(lay(65, 20), "diff")
    tap = l2n.make_layer(lay(65, 44), "tap")
    psdm = l2n.make_layer(lay(94, 20), "psdm")
    nsdm = l2n.make_layer(lay(93, 44), "nsdm")
    poly = l2n.make_layer(lay(66, 20), "poly")
    licon = l2n.make_layer(lay(66, 44), "licon")
    li = l2n.make_layer(lay(67, 20), "li")
    mcon = l2n.make_layer(lay(67, 44), "mcon")
    met1 = l2n.make_layer(lay(68, 20), "met1")
    via1 = l2n.make_layer(lay(68, 44), "via1")
    met2 = l2n.make_layer(lay(69, 20), "met2")
    via2 = l2n.make_layer(lay(69, 44), "via2")
    met3 = l2n.make_layer(lay(70, 20), "met3")
    via3 = l2n.make_layer(lay(70, 44), "via3")
    met4 = l2n.make_layer(lay(71, 20), "met4")
    labels = {}
    for name, (ln, dt) in {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}.items():
        labels[name] = l2n.make_text_layer(lay(ln, dt), name + "_label")

    # Derive source/drain and taps
    # psd is p+ diffusion off the poly inside a well; ntap is n+ tap, which ties a well.
    psd = (diff & psdm & nwell) - poly
    ntap = tap & nsdm & nwell
    l2n.register(psd, "psd")
    l2n.register(ntap, "ntap")

    # Connect the layers
    for a in (psd, ntap, poly, licon, li, mcon, met1, via1, met2, via2, met3, via3, met4, nwell):
        l2n.connect(a)
    for a, b in ((psd, licon), (ntap, licon), (poly, licon), (licon, li), (li, mcon), (mcon, met1),
                 (met1, via1), (via1, met2), (met2, via2), (via2, met3), (met3, via3), (via3, met4),
                 (nwell, ntap)):
        l2n.connect(a, b)
    for name, t in labels.items():
        l2n.connect(t, {"li": li, "met1": met1, "met2": met2, "met3": met3, "met4": met4}[name])
    l2n.extract_netlist()
    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None:
        fail(f"{gds}: no circuit for the top cell {top.name}")

    # Find the net
    nets = [n for n in circuit.each_net() if n.name and n.name.upper() == want.upper()]
    if not nets:
        fail(f"{gds}: no label {want} on any metal, li or well tap")
    if len(nets) > 1:
        fail(f"{gds}: {len(nets)} separate nets are labelled {want}")
    target = l2n.shapes_of_net(nets[0], psd, True)

    # Measure each n-well
    rows = []
    for n in circuit.each_net():
        wells = l2n.shapes_of_net(n, nwell, True)
        if wells.is_empty():
            continue
        for w in wells.merged().each():
            wr = pya.Region(w)
            part = (target & wr).merged()
            if part.is_empty():
                continue
            if not n.name:
                fail(f"{gds}: an n-well at {w.bbox()} holds {want} diffusion but has no labelled tap")
            dbu = layout.dbu
            rows.append((n.name, part.area() * dbu * dbu, part.perimeter() * dbu, w.bbox().left, w.bbox().bottom))
    if not rows:
        fail(f"{gds}: no {want} diffusion inside any n-well")

    lines = []
    for name, a, p, x, y in sorted(rows, key=lambda r: (r[0], r[4], r[3])):
        lines.append(f"well {name} area_um2 {a:.4f} perim_um {p:.3f} at {x * layout.dbu:.2f} {y * layout.dbu:.2f}")
    lines.append("wells: ok")
    text = "\n".join(lines) + "\n"
    if out:
        with open(out + ".tmp", "w") as f:
            f.write(text)
        import os
        os.replace(out + ".tmp", out)
    sys.stdout.write(text)
except SystemExit:
    raise
except Exception as e:
    fail(f"{type(e).__name__}: {e}")
