from knot import template
from knot.tech import RULES

USES = {"VDD": "POWER", "VSS": "GROUND"}


def site_lef():
    return "\n".join([
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {template.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template.SITE_WIDTH:.3f} BY {template.HEIGHT:.3f} ;",
        f"END {template.SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ])


def sites_of(width):
    count = round(width / template.SITE_WIDTH)
    if abs(count * template.SITE_WIDTH - width) > 1e-6 or count < 1:
        raise ValueError(f"width {width} um is not a whole number of {template.SITE_WIDTH} um sites")
    return count


def on_track(boxes):
    """True when a Via1 fits on one of the boxes at a Metal2 track x = 0.24 + 0.48 k."""
    side = RULES["V1.a"] / 2 + RULES["V1.c"]
    end = RULES["V1.a"] / 2 + RULES["V1.c1"]
    for x0, y0, x1, y1 in boxes:
        k = 0
        while True:
            x = template.COLUMN_OFFSET + template.COLUMN_PITCH * k
            if x > x1:
                break
            fits_across = x - end >= x0 - 1e-9 and x + end <= x1 + 1e-9 and y1 - y0 >= 2 * side - 1e-9
            fits_along = x - side >= x0 - 1e-9 and x + side <= x1 + 1e-9 and y1 - y0 >= 2 * end - 1e-9
            if fits_across or fits_along:
                return True
            k += 1
    return False


def rect(box):
    return f"      RECT {box[0]:.3f} {box[1]:.3f} {box[2]:.3f} {box[3]:.3f} ;"


def cell_lef(cell):
    sites_of(cell.width)
    metal1, metal2 = {}, []
    for layer, box, net in cell.shapes.rects:
        if layer == "Metal1":
            metal1.setdefault(net, []).append(box)
        elif layer == "Metal2":
            metal2.append(box)

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {cell.width:.3f} BY {template.HEIGHT:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]
    for port in cell.ports:
        boxes = metal1.get(port)
        if not boxes:
            raise ValueError(f"{cell.name}: pin {port} has no Metal1")
        if port not in USES and not on_track(boxes):
            raise ValueError(f"{cell.name}: pin {port} covers no Metal2 track with room for a Via1")
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {cell.directions[port]} ;",
            f"    USE {USES.get(port, 'SIGNAL')} ;",
        ]
        if port in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect(box) for box in sorted(boxes)]
        lines += ["    END", f"  END {port}"]

    inner = sorted(box for net, boxes in metal1.items() if net not in cell.ports for box in boxes)
    metal2 = sorted(metal2)
    if inner or metal2:
        lines.append("  OBS")
        if inner:
            lines.append("      LAYER Metal1 ;")
            lines += [rect(box) for box in inner]
        if metal2:
            lines.append("      LAYER Metal2 ;")
            lines += [rect(box) for box in metal2]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
