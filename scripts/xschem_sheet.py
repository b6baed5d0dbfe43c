"""Pieces of an xschem schematic typed out by a script"""

HEADER = """v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""


def text(body, x, y, size):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}\n"


class Sheet:
    """Collects xschem objects and numbers the labels."""

    def __init__(self):
        self.lines = []
        self.label_count = 0
        self.transistor_count = 0

    def add(self, line):
        self.lines.append(line)

    def label(self, x, y, net, flip=1):
        self.label_count += 1
        self.add(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                 f"{{name=l{self.label_count} lab={net}}}\n")

    def transistor(self, kind, name, x, y, width, length, gate, drain, source, bulk):
        self.transistor_count += 1
        model = f"sg13_lv_{kind}"
        self.add(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={length:g}u w={width:g}u ng=1 m=1 model={model} spiceprefix=X}}\n")
        self.label(x - 20, y, gate, flip=0)
        if kind == "pmos":
            self.label(x + 20, y - 30, source)
            self.label(x + 20, y + 30, drain)
        else:
            self.label(x + 20, y - 30, drain)
            self.label(x + 20, y + 30, source)
        self.label(x + 20, y, bulk)

