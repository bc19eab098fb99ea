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
