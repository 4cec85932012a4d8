from schematic import Sch, symbol


def nmos(s, name, d, g, s_, w, l, ng=1, note=""):
    s.n(name, d, g, s_, "VSS", w, l, ng, note)


def pmos(s, name, d, g, s_, w, l, ng=1, note=""):
    s.p(name, d, g, s_, "VDD", w, l, ng, note)


def ports(s, names):
    for kind, net in names:
        s.port(kind, net)


# sampler
s = Sch()
sampler_ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VINP"), ("ipin", "VINN"), ("ipin", "REFP"), ("ipin", "REFN"),
                 ("ipin", "PHI1"), ("ipin", "PHI2"), ("ipin", "PHI1EB"), ("iopin", "GP"), ("iopin", "GN"), ("iopin", "DP"), ("iopin", "DN")]
ports(s, sampler_ports)
for side, vin, ref, gate, drain, far, first in (("P", "VINP", "REFP", "GP", "DP", "fp", 1), ("N", "VINN", "REFN", "GN", "DN", "fn", 4)):
    tell = side == "P"
    nmos(s, f"M{first}", vin, "PHI1", far, "9u", "0.13u", 3, "tracking tau under 150 ps at slow" if tell else "")
    nmos(s, f"M{first + 1}", ref, "PHI2", far, "2u", "0.13u", 1, "settles within the compare phase" if tell else "")
    s.cmim(f"C{1 if tell else 2}", gate, far, "7.0e-6", "7.0e-6", "75 ff with fringe, top plate at the gate" if tell else "")
    pmos(s, f"M{first + 2}", gate, "PHI1EB", drain, "2u", "0.13u", 1, "loop pole well above the output pole" if tell else "")
s.write("sampler", "comparator.py")
symbol("sampler", [(net, "out" if kind == "opin" else "in" if kind == "ipin" else "inout") for kind, net in sampler_ports])

# preamp
s = Sch()
preamp_ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "GP"), ("ipin", "GN"), ("opin", "DP"), ("opin", "DN"), ("iopin", "IB"), ("ipin", "PD")]
ports(s, preamp_ports)
nmos(s, "M1", "cp", "GP", "tail", "9u", "0.13u", 4, "gm/id near 15 at 50 ua")
nmos(s, "M2", "cn", "GN", "tail", "9u", "0.13u", 4)
nmos(s, "M7", "DP", "VDD", "cp", "9u", "0.13u", 4, "cascode on vdd keeps miller off the gate")
nmos(s, "M8", "DN", "VDD", "cn", "9u", "0.13u", 4)
s.rppd("R1", "VDD", "DP", "1e-6", "27e-6", note="about 7 kohm, 0.30 v drop at slow")
s.rppd("R2", "VDD", "DN", "1e-6", "27e-6")
nmos(s, "M3", "tail", "IB", "VSS", "3.5u", "0.13u", 7, "seven diode fingers, 100 ua at the tail's own vds")
nmos(s, "M4", "copy", "IB", "VSS", "0.5u", "0.13u", 1, "10 ua, one tail finger")
nmos(s, "M5", "IB", "IB", "copy", "0.5u", "0.5u", 1, "holds the diode drain near 0.1 v")
nmos(s, "M6", "IB", "PD", "VSS", "0.5u", "0.13u", 1, "pulls the tail gate low in power-down")
s.write("preamp", "comparator.py")
symbol("preamp", [(net, "out" if kind == "opin" else "in" if kind == "ipin" else "inout") for kind, net in preamp_ports])

# latch
s = Sch()
latch_ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("ipin", "STB"), ("opin", "T")]
ports(s, latch_ports)
nmos(s, "M1", "x1", "INP", "common", "20u", "0.26u", 10, "wide for gm ahead of the cross pair")
nmos(s, "M2", "x2", "INN", "common", "20u", "0.26u", 10)
nmos(s, "M3", "common", "STB", "VSS", "4u", "0.13u", 1, "no static current in reset")
nmos(s, "M4", "outn", "outp", "x1", "5u", "0.26u", 2, "largest offset term of the latch")
nmos(s, "M5", "outp", "outn", "x2", "5u", "0.26u", 2)
pmos(s, "M6", "outn", "outp", "VDD", "2u", "0.26u", 1, "longer than minimum for matching")
pmos(s, "M7", "outp", "outn", "VDD", "2u", "0.26u", 1)
pmos(s, "M8", "outn", "STB", "VDD", "1u", "0.13u", 1, "precharge while stb is low")
pmos(s, "M9", "outp", "STB", "VDD", "1u", "0.13u", 1)
pmos(s, "M10", "x1", "STB", "VDD", "1u", "0.13u", 1)
pmos(s, "M11", "x2", "STB", "VDD", "1u", "0.13u", 1)
nmos(s, "M12", "setp", "outn", "VSS", "0.3u", "0.13u", 1, "equal loads on both outputs whatever the stored state")
pmos(s, "M13", "setp", "outn", "VDD", "0.5u", "0.13u", 1)
nmos(s, "M14", "setn", "outp", "VSS", "0.3u", "0.13u", 1)
pmos(s, "M15", "setn", "outp", "VDD", "0.5u", "0.13u", 1)
pmos(s, "M16", "sq", "setn", "VDD", "1u", "0.13u", 1, "sr latch holds through auto-zero")
pmos(s, "M17", "q", "qb", "sq", "1u", "0.13u", 1)
nmos(s, "M18", "q", "setn", "VSS", "0.4u", "0.13u", 1)
nmos(s, "M19", "q", "qb", "VSS", "0.4u", "0.13u", 1)
pmos(s, "M20", "sqb", "setp", "VDD", "1u", "0.13u", 1)
pmos(s, "M21", "qb", "q", "sqb", "1u", "0.13u", 1)
nmos(s, "M22", "qb", "setp", "VSS", "0.4u", "0.13u", 1)
nmos(s, "M23", "qb", "q", "VSS", "0.4u", "0.13u", 1)
pmos(s, "M24", "T", "qb", "VDD", "1.5u", "0.13u", 1, "drives the encoder input and wire")
nmos(s, "M25", "T", "qb", "VSS", "0.8u", "0.13u", 1)
s.write("latch", "comparator.py")
symbol("latch", [(net, "out" if kind == "opin" else "in" if kind == "ipin" else "inout") for kind, net in latch_ports])
