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
