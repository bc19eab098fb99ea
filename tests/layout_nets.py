import klayout.db as kdb

from kasp import tech

STACK = ["poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3"]


class Nets:
    """Connectivity of a drawn cell, with nets named by its pin labels."""

    def __init__(self, cell):
        layout = cell.layout()
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        index = {name: layout.layer(*tech.LAYERS[name]) for name in tech.LAYERS}
        self.layers = {}
        diff = self.l2n.make_layer(index["diff"], "diff_all")
        poly = self.l2n.make_layer(index["poly"], "poly")
        self.gates = diff & poly
        self.layers["sd"] = diff - poly
        self.layers["poly"] = poly
        for name in STACK[1:]:
            self.layers[name] = self.l2n.make_layer(index[name], name)
        for name in ["sd"] + STACK:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.connect(self.layers["sd"], self.layers["licon"])
        for metal in ("li", "met1", "met2", "met3"):
            text = self.l2n.make_text_layer(index[metal + ".pin"], metal + "_pin")
            self.l2n.connect(self.layers[metal], text)
        self.l2n.extract_netlist()

    def name_at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], kdb.DPoint(point.x / 1000, point.y / 1000))
        return net.name if net is not None else None

    def gate_nets(self):
        """Centre and net of every transistor gate."""
        found = []
        for polygon in self.gates.merged().each():
            centre = polygon.bbox().center()
            found.append((centre, self.name_at("poly", centre)))
        return found

    def stripe_nets(self):
        return [(p.bbox().center(), self.name_at("sd", p.bbox().center()))
                for p in self.layers["sd"].merged().each()]


class Wiring:
    """Connectivity of the contacts and metals of a cell, from li1 up, with
    nets named by its pin labels. Poly is left out, so the two heads of a
    resistor are two nets; via3 over a MIM joins its top plate to met4 and
    via3 elsewhere joins met3 to met4."""

    METALS = ["li", "mcon", "met1", "via", "met2", "via2", "met3"]

    def __init__(self, cell):
        layout = cell.layout()
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        index = {name: layout.layer(*tech.LAYERS[name]) for name in tech.LAYERS}
        self.layers = {name: self.l2n.make_layer(index[name], name) for name in self.METALS + ["met4", "capm"]}
        self.layers["tap"] = self.l2n.make_layer(index["tap"], "tap")
        self.layers["licon"] = self.l2n.make_layer(index["licon"], "licon")
        via3 = self.l2n.make_layer(index["via3"], "via3")
        self.layers["via3_top"] = via3 & self.layers["capm"]
        self.layers["via3_bottom"] = via3 - self.layers["capm"]
        for layer in self.layers.values():
            self.l2n.connect(layer)
        chain = ["tap", "licon"] + self.METALS
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for lower, cut in (("capm", "via3_top"), ("met3", "via3_bottom")):
            self.l2n.connect(self.layers[lower], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers["met4"])
        for metal in ("li", "met1", "met2", "met3", "met4"):
            text = self.l2n.make_text_layer(index[metal + ".pin"], metal + "_pin")
            self.l2n.connect(self.layers[metal], text)
        self.l2n.extract_netlist()

    def net_at(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], kdb.DPoint(point.x / 1000, point.y / 1000))

    def name_at(self, layer, point):
        net = self.net_at(layer, point)
        return net.name if net is not None else None


def boxes(cell, name):
    """Merged shapes of a layer in a cell, as boxes sorted left to right."""
    index = cell.layout().layer(*tech.LAYERS[name])
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))
