from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent
HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PR = "sg13g2_pr/"


class Sch:
    def __init__(self):
        self.lines = []
        self.cnt = 0
        self.col = 0
        self.row = 0
        self.ports = []

    def lab(self, x, y, net, left):
        self.cnt += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.cnt} lab={net}}}")

    def pos(self):
        x = 200 + self.col * 260
        y = 200 + self.row * 160
        self.col += 1
        if self.col >= 8:
            self.col = 0
            self.row += 1
        return x, y

    def note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {x-60} {y+40} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l="0.13u", ng=1, note=""):
        x, y = self.pos()
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.lines.append(f"C {{{PR}{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        self.lab(x - 20, y, g, True)
        self.lab(x + 20, y, b, False)
        if kind == "n":
            self.lab(x + 20, y - 30, d, False); self.lab(x + 20, y + 30, s, False)
        else:
            self.lab(x + 20, y - 30, s, False); self.lab(x + 20, y + 30, d, False)
        self.note(x, y, note)

    def n(self, *a, **k): self.mos("n", *a, **k)
    def p(self, *a, **k): self.mos("p", *a, **k)

    def two(self, sym, props, a, b, note):
        x, y = self.pos()
        self.lines.append(f"C {{{PR}{sym}.sym}} {x} {y} 0 0 {{{props}}}")
        self.lab(x, y - 30, a, False)
        self.lab(x, y + 30, b, False)
        self.note(x, y, note)

    def rppd(self, name, a, b, w, l, body="VSS", note=""):
        self.two("rppd", f"name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1", a, b, note)

    def cmim(self, name, a, b, w, l, note=""):
        self.two("cap_cmim", f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X", a, b, note)

    def port(self, kind, net):
        self.ports.append((kind, net))

    def text(self, s):
        self.lines.append(s)

    def write(self, name, script):
        out = [HDR.rstrip("\n")]
        for i, (kind, net) in enumerate(self.ports):
            out.append(f"C {{{kind}.sym}} -200 {-400 + 20*i} 0 0 {{name=p{i+1} lab={net}}}")
        out += self.lines
        out.append(f"T {{drawn by cells/draw/{script}, edit the script and not this file}} -200 -480 0 0 0.3 0.3 {{}}")
        (CELLS / f"{name}.sch").write_text("\n".join(out) + "\n")


def symbol(name, ports, width=260):
    """ports: list of (net, dir) in port order; inputs left, outputs right"""
    left = [p for p in ports if p[1] != "out"]
    right = [p for p in ports if p[1] == "out"]
    h = max(len(left), len(right)) * 20 + 20
    L = ["v {xschem version=3.4.5 file_version=1.2}",
         "G {}",
         f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
         "V {}", "S {}", "E {}",
         f"P 4 5 -{width//2} -10 {width//2} -10 {width//2} {h} -{width//2} {h} -{width//2} -10 {{}}",
         f"T {{@symname}} -{width//2 - 10} {h + 5} 0 0 0.3 0.3 {{}}",
         f"T {{@name}} -{width//2 - 10} -30 0 0 0.2 0.2 {{}}"]
    pos = {}
    for i, (n, d) in enumerate(left):
        pos[n] = (-width//2 - 20, 10 + 20*i, d, 0)
    for i, (n, d) in enumerate(right):
        pos[n] = (width//2 + 20, 10 + 20*i, d, 1)
    for n, d in ports:
        x, y, dd, side = pos[n]
        dirn = {"in": "in", "out": "out", "inout": "inout"}[dd]
        L.append(f"B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={n} dir={dirn}}}")
        if side == 0:
            L.append(f"L 4 {x} {y} {x+20} {y} {{}}")
            L.append(f"T {{{n}}} {x+25} {y-6} 0 0 0.2 0.2 {{}}")
        else:
            L.append(f"L 4 {x-20} {y} {x} {y} {{}}")
            L.append(f"T {{{n}}} {x-25} {y-6} 0 1 0.2 0.2 {{}}")
    (CELLS / f"{name}.sym").write_text("\n".join(L) + "\n")
