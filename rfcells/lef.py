"""LEF view of a built top cell: its port labels as pins and the rest of its metal as obstructions."""

import klayout.db as db


class LefError(ValueError):
    pass


def decimal(count, units):
    """A length in LEF database units as microns, with no float rounding."""
    places = next(places for places in range(6) if 10 ** places % units == 0)
    scaled = count * (10 ** places // units)
    whole, part = divmod(abs(scaled), 10 ** places)
    sign = "-" if scaled < 0 else ""
    return f"{sign}{whole}.{part:0{places}d}" if places else f"{sign}{whole}"


def step(layout, kit):
    """LEF database units in one layout unit, which must be a whole number."""
    units = kit.LEF_DATABASE_UNITS
    ratio = layout.dbu * units
    if round(ratio) < 1 or abs(ratio - round(ratio)) > 1e-6:
        raise LefError(f"layout unit {layout.dbu} um is no whole number of the LEF database unit 1/{units} um")
    return round(ratio)


def layer_index(layout, kit, name):
    return layout.find_layer(*kit.LAYERS[name])


def labelled_pins(layout, top, kit):
    """Pin shapes under each label on a metal's pin purpose, by label text."""
    found = {}
    for metal in kit.LEF_METALS:
        index = layer_index(layout, kit, f"{metal}.pin")
        if index is None:
            continue
        shapes = list(top.shapes(index).each())
        pieces = [shape.polygon for shape in shapes if not shape.is_text()]
        for shape in shapes:
            if not shape.is_text():
                continue
            text = shape.text
            under = [piece for piece in pieces if piece.inside(db.Point(text.x, text.y))]
            if not under:
                raise LefError(f"cell {top.name}: label {text.string} on {metal}.pin lies on no pin shape")
            pins = found.setdefault(text.string, [])
            pins.extend((metal, piece) for piece in under if (metal, piece) not in pins)
    return found


def supply_use(layout, top, kit, pins):
    """GROUND for the net of a ptap ring, POWER for the net of an ntap ring, which lies in the n-well."""
    index = layer_index(layout, kit, kit.N_WELL_LAYER)
    well = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    shapes = db.Region([piece for _, piece in pins])
    return "POWER" if (shapes - well).is_empty() else "GROUND"


def pieces(region):
    """Merged polygons, those with holes cut into convex pieces, since LEF has no holes."""
    found = []
    for polygon in region.each():
        if polygon.holes():
            found.extend(db.Polygon(piece) for piece in polygon.decompose_convex(db.Polygon.PO_horizontal))
        else:
            found.append(polygon)
    return sorted(found, key=lambda piece: (piece.bbox().bottom, piece.bbox().left, str(piece)))


def geometry(piece, micron, indent):
    if piece.is_box():
        box = piece.bbox()
        return [f"{indent}RECT {micron(box.left)} {micron(box.bottom)} {micron(box.right)} {micron(box.top)} ;"]
    points = [f"{micron(point.x)} {micron(point.y)}" for point in piece.each_point_hull()]
    rows = [" ".join(points[start:start + 4]) for start in range(0, len(points), 4)]
    rows[0] = f"{indent}POLYGON {rows[0]}"
    rows[1:] = [f"{indent}  {row}" for row in rows[1:]]
    rows[-1] += " ;"
    return rows


def write(layout, name, ports, kit, ring_net=None, source=None):
    """LEF text of top cell name, with a PIN for each port in the order given."""
    top = layout.cell(name)
    if top is None:
        raise LefError(f"no cell {name} in the layout")
    bbox = top.bbox()
    if bbox.empty():
        raise LefError(f"cell {name} is empty")
    units = kit.LEF_DATABASE_UNITS
    scale = step(layout, kit)

    def micron(value):
        return decimal(value * scale, units)

    # pins
    labels = labelled_pins(layout, top, kit)
    stray = sorted(set(labels) - set(ports))
    if stray:
        raise LefError(f"cell {name}: pin labels {', '.join(stray)} name no port")
    for port in ports:
        if port not in labels:
            raise LefError(f"cell {name}: port {port} has no label on the pin purpose of any metal")

    # The shapes keep the cell's own coordinates, which the GDS shares, and ORIGIN moves its lower left corner to 0 0.
    lines = [f"# {source}"] if source else []
    lines += ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "UNITS",
              f"  DATABASE MICRONS {units} ;", "END UNITS", "", f"MACRO {name}", "  CLASS BLOCK ;",
              f"  FOREIGN {name} ;",
              f"  ORIGIN {micron(-bbox.left)} {micron(-bbox.bottom)} ;",
              f"  SIZE {micron(bbox.width())} BY {micron(bbox.height())} ;"]
    for port in ports:
        use = supply_use(layout, top, kit, labels[port]) if port == ring_net else "SIGNAL"
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for metal, lef_name in kit.LEF_METALS.items():
            shapes = [piece for layer, piece in labels[port] if layer == metal]
            if shapes:
                lines.append(f"      LAYER {lef_name} ;")
                for piece in pieces(db.Region(shapes)):
                    lines += geometry(piece, micron, "        ")
        lines += ["    END", f"  END {port}"]

    # obstructions
    obstructions = []
    for metal, lef_name in kit.LEF_METALS.items():
        index = layer_index(layout, kit, metal)
        if index is None:
            continue
        pins = db.Region([piece for port in ports for layer, piece in labels[port] if layer == metal])
        rest = pieces(db.Region(top.begin_shapes_rec(index)) - pins)
        if rest:
            obstructions.append(f"    LAYER {lef_name} ;")
            for piece in rest:
                obstructions += geometry(piece, micron, "      ")
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
