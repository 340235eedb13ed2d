"""Sheet of an xschem leaf schematic, written device by device on a grid."""


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.slot = 0
        self.fins = {}

    def place(self):
        x = (self.slot % 10) * 240
        y = (self.slot // 10) * 200
        self.slot += 1
        return x, y

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")

    def ports(self, ports):
        for number, (kind, net) in enumerate(ports, start=1):
            self.lines.append(f"C {{{kind}.sym}} -400 {40 * number} 0 0 {{name=p{number} lab={net}}}")

    def mos(self, name, kind, drain, gate, source, fins, note):
        x, y = self.place()
        model = "pmos_lvt" if kind == "pmos" else "nmos_lvt"
        body = "vdd" if kind == "pmos" else "vss"
        self.lines.append(f"C {{{kind}4.sym}} {x} {y} 0 0 {{name={name} model={model} w=0 l=20n "
                          f"extra=\"nfin={fins}\" m=1}}")
        top, bottom = (source, drain) if kind == "pmos" else (drain, source)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y + 30, bottom)
        self.label(x - 20, y, gate)
        self.label(x + 20, y, body)
        self.note(x, y, note)
        self.fins[gate] = self.fins.get(gate, 0) + fins

    def passive(self, name, symbol, top, bottom, value, note):
        x, y = self.place()
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} value=\"{value}\" m=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(x, y, note)

    def inverter(self, name, source, output, fins, note):
        self.mos(f"M{name}p", "pmos", output, source, "vdd", fins, note)
        self.mos(f"M{name}n", "nmos", output, source, "vss", fins, note)

    def text(self):
        return "\n".join(self.lines) + "\n"
