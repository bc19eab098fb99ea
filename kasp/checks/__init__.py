import klayout.db as kdb

from kasp import tech


def region(layout, cell, name):
    """Shapes of a layer in a cell and below it; empty where the layer is absent."""
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))
