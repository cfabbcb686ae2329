# ----------------------------------------------------------------------------
# bf_cfgbit2.py  two configuration bits and a tap, as a block
# ----------------------------------------------------------------------------

import gdstk

from layout.cells import bf_cfgbit, bf_tap
from layout.primitives import Drawing

NAME = "bf_cfgbit2"
BITS = 2
SUPPLIES = ("VDD", "VSS")
PORTS = {f"{port}{bit}": direction
         for bit in range(BITS)
         for port, direction in bf_cfgbit.PORTS.items() if port not in SUPPLIES}
PORTS.update({supply: "INOUT" for supply in SUPPLIES})
CLASS = "BLOCK"


def pin_boxes(drawing):
    """Each labelled pin of a drawn cell as {net: (layer, box)}."""
    found = {}
    for name, (number, datatype) in drawing.layers.items():
        if not name.endswith(".pin"):
            continue
        layer = name.split(".")[0]
        text_number, text_type = drawing.layers[layer + ".text"]
        texts = [label for label in drawing.cell.labels
                 if label.layer == text_number and label.texttype == text_type]
        for polygon in drawing.cell.polygons:
            if (polygon.layer, polygon.datatype) != (number, datatype):
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            for label in texts:
                x, y = label.origin
                if x0 <= x <= x1 and y0 <= y <= y1:
                    found[label.text] = (layer, (x0, y0, x1, y1))
    return found


def draw(template):
    t = template
    bit = bf_cfgbit.draw(t)
    tap = bf_tap.draw(t)
    drawing = Drawing(NAME, t)
    width = round(BITS * bit.width + tap.width, 6)

    # the bits abut, and the pin inset keeps their word and bit lines apart
    pins = pin_boxes(bit)
    for index in range(BITS):
        x = round(index * bit.width, 6)
        drawing.cell.add(gdstk.Reference(bit.cell, (x, 0)))
        for layer, net, box in bit.metal:
            drawing.metal.append((layer, block_net(net, index), shifted(box, x)))
        for layer, net, box in bit.cuts:
            drawing.cuts.append((layer, block_net(net, index), shifted(box, x)))
        for port, (layer, box) in pins.items():
            if port not in SUPPLIES:
                drawing.pin(layer, f"{port}{index}", shifted(box, x))

    # tap at the right end ties the wells of both bits
    x = round(BITS * bit.width, 6)
    drawing.cell.add(gdstk.Reference(tap.cell, (x, 0)))
    drawing.metal.extend((layer, net, shifted(box, x)) for layer, net, box in tap.metal)
    drawing.cuts.extend((layer, net, shifted(box, x)) for layer, net, box in tap.cuts)

    half = t.rail_width / 2
    drawing.pin("Metal1", "VSS", (0, -half, width, half))
    drawing.pin("Metal1", "VDD", (0, t.bit_pitch - half, width, t.bit_pitch + half))
    drawing.boundary(width, t.bit_pitch)
    return drawing


def block_net(net, index):
    """Name of a bit's net in the block: supplies shared, ports numbered, the rest local."""
    if net in SUPPLIES:
        return net
    if net in bf_cfgbit.PORTS:
        return f"{net}{index}"
    return f"x{index}_{net}"


def shifted(box, x):
    return (round(box[0] + x, 6), box[1], round(box[2] + x, 6), box[3])
