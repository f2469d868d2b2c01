from knot.layout import template
from knot.layout.tech import RULES

USES = {"VDD": "POWER", "VSS": "GROUND"}

# where a via may slide along a vertical Metal1 pin, in um
ACCESS_STEP = 0.01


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


def access_points(boxes, blocked=()):
    """Places (x, y) where a Via1 fits on one of the boxes at a Metal2 track
    x = 0.24 + 0.48 k, with its Metal2 landing Mn.b clear of every blocked box."""
    side = RULES["V1.a"] / 2 + RULES["V1.c"]
    end = RULES["V1.a"] / 2 + RULES["V1.c1"]
    landing = (max(RULES["Mn.a"], RULES["V1.a"] + 2 * RULES["Mn.c"]) / 2, RULES["V1.a"] / 2 + RULES["Mn.c1"])
    found = []
    for x0, y0, x1, y1 in boxes:
        k = 0
        while True:
            x = template.COLUMN_OFFSET + template.COLUMN_PITCH * k
            if x > x1:
                break
            k += 1
            ys = []
            if x - end >= x0 - 1e-9 and x + end <= x1 + 1e-9 and y1 - y0 >= 2 * side - 1e-9:
                ys.append((y0 + y1) / 2)
            if x - side >= x0 - 1e-9 and x + side <= x1 + 1e-9 and y1 - y0 >= 2 * end - 1e-9:
                steps = int((y1 - y0 - 2 * end) / ACCESS_STEP + 1e-9)
                ys += [y0 + end + i * ACCESS_STEP for i in range(steps + 1)]
            for y in ys:
                pad = (x - landing[0], y - landing[1], x + landing[0], y + landing[1])
                if all(gap(pad, other) >= RULES["Mn.b"] - 1e-9 for other in blocked):
                    found.append((round(x, 3), round(y, 3)))
    return found


def on_track(boxes):
    """True when a Via1 fits on one of the boxes at a Metal2 track."""
    return bool(access_points(boxes))


def gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5 if dx > 0 and dy > 0 else max(dx, dy)


def rect(box):
    return f"      RECT {box[0]:.3f} {box[1]:.3f} {box[2]:.3f} {box[3]:.3f} ;"


def cell_lef(cell):
    sites_of(cell.width)
    metal1, metal2 = {}, {}
    for layer, box, net in cell.shapes.rects:
        if layer == "Metal1":
            metal1.setdefault(net, []).append(box)
        elif layer == "Metal2":
            metal2.setdefault(net, []).append(box)
    obstruction = sorted(box for net, boxes in metal2.items() if net not in cell.ports for box in boxes)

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
        # a signal pin is reached on its own Metal2 or through a Via1 clear of the obstructions
        if port not in USES and not metal2.get(port) and not access_points(boxes, obstruction):
            raise ValueError(f"{cell.name}: pin {port} has no Metal2 of its own and no Metal2 track with room "
                             f"for a Via1 clear of the obstructions")
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {cell.directions[port]} ;",
            f"    USE {USES.get(port, 'SIGNAL')} ;",
        ]
        if port in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect(box) for box in sorted(boxes)]
        if metal2.get(port):
            lines.append("      LAYER Metal2 ;")
            lines += [rect(box) for box in sorted(metal2[port])]
        lines += ["    END", f"  END {port}"]

    inner = sorted(box for net, boxes in metal1.items() if net not in cell.ports for box in boxes)
    if inner or obstruction:
        lines.append("  OBS")
        if inner:
            lines.append("      LAYER Metal1 ;")
            lines += [rect(box) for box in inner]
        if obstruction:
            lines.append("      LAYER Metal2 ;")
            lines += [rect(box) for box in obstruction]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
