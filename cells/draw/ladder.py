from schematic import Sch, symbol
P = dict(rw="2u", rl="14.5u", sw="120u", sng=24, cw="30u")

s = Sch()
ports = [("iopin", "VREFP"), ("iopin", "VREFN"), ("ipin", "EN"), ("iopin", "VSS")] + [("opin", f"T{k}") for k in range(1, 16)]
for kind, net in ports:
    s.port(kind, net)

# string from the top
nodes = ["VREFP"] + [f"T{k}" for k in range(15, 0, -1)] + ["bottom"]
for i in range(16):
    s.rsil(f"R{i+1}", nodes[i], nodes[i+1], P["rw"], P["rl"], note="about 56 ohm, 0.9 kohm in all" if i == 0 else "")

# power-down switch
s.n("M1", "bottom", "EN", "VREFN", "VSS", P["sw"], "0.13u", P["sng"], note="under 1% of the string at slow, source at vrefn so vgs is negative when off")

# decoupling
s.cmim("C1", "VREFP", "VSS", P["cw"], P["cw"], note="1.35 pf")
s.cmim("C2", "bottom", "VSS", P["cw"], P["cw"])

s.write("ladder", "ladder.py")
symbol("ladder",
       [("VREFP", "inout"), ("VREFN", "inout"), ("EN", "in"), ("VSS", "inout")] + [(f"T{k}", "out") for k in range(1, 16)])
