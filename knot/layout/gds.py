import gdstk

from knot.layout.tech import LAYERS

# Shapes of one layer are merged before writing, so that every layer holds
# plain polygons whatever the order in which the generator drew them.
MERGED = {"Activ", "GatPoly", "Metal1", "Metal2", "NWell", "pSD", "ThickGateOx"}


def to_library(cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(to_cell(cell))
    return library


def to_cell(cell):
    out = gdstk.Cell(cell.name)
    by_layer = {}
    for layer, box, _ in cell.shapes.rects:
        by_layer.setdefault(layer, []).append(gdstk.rectangle(box[:2], box[2:]))
    for layer, polygons in sorted(by_layer.items()):
        number, datatype = LAYERS[layer]
        if layer in MERGED:
            polygons = gdstk.boolean(polygons, [], "or", precision=1e-3)
        for polygon in polygons:
            polygon.layer, polygon.datatype = number, datatype
            out.add(polygon)
    for layer, x, y, text in cell.shapes.texts:
        number, datatype = LAYERS[layer]
        out.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    return out


def write(cell, path):
    library = to_library([cell])
    library.write_gds(str(path))
