from schematic import Sch, symbol

U = dict(w="1.25u", l="0.25u")
s = Sch()
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "IBIAS"), ("ipin", "PD"), ("ipin", "PDB")] + [("opin", f"IB{k}") for k in range(1, 16)]
for kind, net in ports:
    s.port(kind, net)

# mirror diode, five units
s.p("M1", "IBIAS", "gate", "VDD", "VDD", "6.25u", U["l"], 5, note="five units of 1.25u/0.25u for 50 ua, small gate line")

# power-down switches
s.n("M2", "IBIAS", "PDB", "gate", "VSS", "2u", note="opens the diode in power-down")
s.p("M3", "IBIAS", "PD", "gate", "VDD", "2u")
s.p("M4", "gate", "PDB", "VDD", "VDD", "0.5u", note="gate line to vdd")
s.n("M5", "IBIAS", "PD", "VSS", "VSS", "1u", note="pin to vss, so the sink starves")

# outputs, one unit each
for k in range(1, 16):
    s.p(f"M{5+k}", f"IB{k}", "gate", "VDD", "VDD", U["w"], U["l"], 1, note="10 ua into the slice diode" if k == 1 else "")

s.cpara("C1", "gate", "VSS", "10f", note="gate line wire")

s.write("bias", "bias.py")
symbol("bias",
       [("VDD", "inout"), ("VSS", "inout"), ("IBIAS", "inout"), ("PD", "in"), ("PDB", "in")] + [(f"IB{k}", "out") for k in range(1, 16)])
