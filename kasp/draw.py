import klayout.db as kdb

from kasp import tech

METALS = ["li", "met1", "met2", "met3", "met4"]


class DrawError(ValueError):
    pass


# klayout frees a layout that no Python name holds, and its cells with it, so
# every layout made here is kept for the life of the process
_layouts = []


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    _layouts.append(layout)
    return layout


def layer(cell, name):
    number, datatype = tech.LAYERS[name]
    return cell.layout().layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    for value in (x1, y1, x2, y2):
        if value % tech.GRID:
            raise DrawError(f"{name} edge at {value} nm is off the {tech.GRID} nm grid")
    if x2 <= x1 or y2 <= y1:
        raise DrawError(f"empty {name} rectangle {x1},{y1} {x2},{y2}")
    box = kdb.Box(x1, y1, x2, y2)
    cell.shapes(layer(cell, name)).insert(box)
    return box


def cut_count(length, size, space):
    return max(0, (length - size) // (size + space) + 1)


def cuts(cell, name, x1, y1, x2, y2, size, space, minimum=1):
    """Centre an array of square cuts in a box, and return the count."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    nx = cut_count(x2 - x1, size, space)
    ny = cut_count(y2 - y1, size, space)
    if nx * ny < minimum:
        raise DrawError(f"no room for a {name} cut in {x1},{y1} {x2},{y2}")
    pitch = size + space
    x0 = tech.snap((x1 + x2 - (nx * pitch - space)) // 2, up=False)
    y0 = tech.snap((y1 + y2 - (ny * pitch - space)) // 2, up=False)
    for i in range(nx):
        for j in range(ny):
            rect(cell, name, x0 + i * pitch, y0 + j * pitch,
                 x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def strap(cell, metal, start, end, width):
    """Straight wire of a metal from one point to another, on the axis between them."""
    (x1, y1), (x2, y2) = start, end
    if x1 != x2 and y1 != y2:
        raise DrawError(f"strap from {start} to {end} is neither horizontal nor vertical")
    half = width // 2
    if x1 == x2:
        return rect(cell, metal, x1 - half, y1, x1 + width - half, y2)
    return rect(cell, metal, x1, y1 - half, x2, y1 + width - half)


def pin(cell, metal, text, box):
    """Port label on a metal, placed on the pin purpose over a drawn shape."""
    rect(cell, metal + ".pin", box.left, box.bottom, box.right, box.top)
    centre = box.center()
    cell.shapes(layer(cell, metal + ".pin")).insert(
        kdb.Text(text, kdb.Trans(centre.x, centre.y)))


def pin_boxes(cell):
    """Metal and box of each port labelled in a cell."""
    found = {}
    for metal in METALS:
        index = layer(cell, metal + ".pin")
        boxes = [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text_pos
                found[shape.text_string] = (metal, next(box for box in boxes if box.contains(point)))
    return found


def pins(cell):
    """Port names labelled in a cell, by metal."""
    found = {}
    for metal in METALS:
        index = layer(cell, metal + ".pin")
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, set()).add(metal)
    return found
