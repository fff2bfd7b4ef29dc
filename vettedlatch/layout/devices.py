from dataclasses import dataclass

from .cell import LayoutError
from .rules import snap


@dataclass
class Node:
    net: str
    left: float = 0.0
    right: float = 0.0
    contacts: int = 0


@dataclass
class Gate:
    net: str
    width: float
    length: float = 0.0


class Strip:
    """Items alternate Node and Gate, starting and ending on a Node.

    An n strip grows up from edge and a p strip grows down from it.
    """

    def __init__(self, cell, kind, x0, edge, items):
        if kind not in ("n", "p"):
            raise LayoutError(f"strip kind {kind} is neither n nor p")
        if len(items) < 3 or len(items) % 2 == 0:
            raise LayoutError("a strip alternates nodes and gates, starting and ending on a node")
        for index, item in enumerate(items):
            expected = Node if index % 2 == 0 else Gate
            if not isinstance(item, expected):
                raise LayoutError(f"item {index} of the strip should be a {expected.__name__}")
        self.cell = cell
        self.kind = kind
        self.items = items
        self.edge = edge
        rules = cell.rules
        self.contact = rules["Cnt_a"]
        self.enclosure = rules["Cnt_c"]
        self.to_gate = rules["Cnt_f"]
        self.least_length = rules["Gat_a1"] if kind == "n" else rules["Gat_a2"]
        self.least_contacted = snap(self.contact + 2 * self.enclosure)
        self.x = []
        x = x0 + self.enclosure + self.contact / 2
        for index, item in enumerate(items):
            if isinstance(item, Node):
                if index > 0:
                    x += self.contact / 2 + self.to_gate + item.left
                self.x.append(snap(x))
                x += self.contact / 2 + self.to_gate + item.right
            else:
                length = item.length or self.least_length
                if item.length and item.length < self.least_length - 1e-9:
                    raise LayoutError(f"gate {item.net} length {item.length} is under {self.least_length}")
                if item.width < rules["Act_a"] - 1e-9:
                    raise LayoutError(f"gate {item.net} width {item.width} is under the least Activ width {rules['Act_a']}")
                if item.width < self.least_contacted - 1e-9 and not self.enclosed(index):
                    raise LayoutError(
                        f"gate {item.net} width {item.width} is under the least contacted width {self.least_contacted}"
                    )
                item.length = length
                x += length / 2
                self.x.append(snap(x))
                x += length / 2
        self.left = snap(x0)
        self.right = snap(self.x[-1] + self.contact / 2 + self.enclosure)

    def enclosed(self, index):
        """Whether both nodes of a narrow gate take their contacts from a wider gate on their other side."""
        for node in (index - 1, index + 1):
            other = node - (index - node)
            if not 0 < other < len(self.items) or self.items[other].width < self.least_contacted - 1e-9:
                return False
        return True

    def span(self, width):
        if self.kind == "n":
            return snap(self.edge), snap(self.edge + width)
        return snap(self.edge - width), snap(self.edge)

    def node_width(self, index):
        widths = [self.items[i].width for i in (index - 1, index + 1) if 0 <= i < len(self.items)]
        return max(widths)

    def contact_rows(self, index):
        bottom, top = self.span(self.node_width(index))
        pitch = self.contact + self.cell.rules["Cnt_b"]
        room = top - bottom - 2 * self.enclosure
        fits = int((room - self.contact) / pitch + 1e-6) + 1
        count = self.items[index].contacts or fits
        if count > fits:
            raise LayoutError(f"node {self.items[index].net} holds at most {fits} contacts")
        middle = (bottom + top) / 2
        return [snap(middle + (k - (count - 1) / 2) * pitch) for k in range(count)]

    def draw(self):
        cell = self.cell
        for index in range(1, len(self.items), 2):
            gate = self.items[index]
            bottom, top = self.span(gate.width)
            cell.rect(
                "Activ",
                self.x[index - 1] - self.contact / 2 - self.enclosure,
                bottom,
                self.x[index + 1] + self.contact / 2 + self.enclosure,
                top,
            )
            extension = cell.rules["Gat_c"]
            half = gate.length / 2
            cell.rect("GatPoly", self.x[index] - half, bottom - extension, self.x[index] + half, top + extension)
        self.contacts = {}
        end = cell.rules["M1_c1"]
        for index in range(0, len(self.items), 2):
            rows = self.contact_rows(index)
            x = self.x[index]
            for y in rows:
                cell.contact(x, y)
            half = self.contact / 2
            box = cell.rect("Metal1", x - half, rows[0] - half - end, x + half, rows[-1] + half + end)
            self.contacts[index] = box
        return self
