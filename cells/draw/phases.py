from schematic import Logic, symbol

P = dict(
    dl_n="0.3u", dl_p="0.6u", dl_l="0.36u", dl_stages=7,
    drv_n="3u", drv_p="6u", drv_ngn=2, drv_ngp=3, pre_n="2u", pre_p="4u",
    nand_n="8u", nand_p="6u", eb_p="16u", phi1_n="6u", phi2_n="6u", phi2_p="12u", stb_n="6u", seed_n="4u", nor_n="3u", nor_p="8u",
    rclk_stages=2,
)
D = dict(wn=P["drv_n"], wp=P["drv_p"], ngn=P["drv_ngn"], ngp=P["drv_ngp"])

s = Logic()
for kind, net in [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "CLK"), ("ipin", "PD"), ("opin", "PDB"),
                  ("opin", "PHI1"), ("opin", "PHI2"), ("opin", "PHI1EB"), ("opin", "STB"), ("opin", "RCLK"), ("opin", "RSTB")]:
    s.port(kind, net)

# power-down input
s.inv("PD", "pdb_int")

# clock gate
s.n(s.nm(""), "clk_nand", "pdb_int", "clk_nand_mid", "VSS", P["nand_n"], ng=2, note="clk on the nmos next to vss, so nothing moves in power-down")
s.n(s.nm(""), "clk_nand_mid", "CLK", "VSS", "VSS", P["nand_n"], ng=2)
s.p(s.nm(""), "clk_nand", "pdb_int", "VDD", "VDD", "2u", ng=1)
s.p(s.nm(""), "clk_nand", "CLK", "VDD", "VDD", P["nand_p"], ng=2)
s.inv("clk_nand", "clk_nand_b")

# enable delay
s.inv("pdb_int", "enable_1", note="reaches the latch after the nand has closed it")
s.inv("enable_1", "enable_2")
s.inv("enable_2", "enable_3")
s.inv("enable_3", "enable_late")

# release latch
s.n(s.nm(""), "enable_late", "clk_nand", "latch_q", "VSS", "0.5u", note="open while clk is low")
s.p(s.nm(""), "enable_late", "clk_nand_b", "latch_q", "VDD", "0.5u")
s.inv("latch_q", "latch_qb")
s.p(s.nm(""), "latch_hold_p", "latch_qb", "VDD", "VDD", "0.3u", note="clocked feedback")
s.p(s.nm(""), "latch_q", "clk_nand", "latch_hold_p", "VDD", "0.3u")
s.n(s.nm(""), "latch_q", "clk_nand_b", "latch_hold_n", "VSS", "0.3u")
s.n(s.nm(""), "latch_hold_n", "latch_qb", "VSS", "VSS", "0.3u")

# gated clock
s.p(s.nm(""), "clk_int_mid", "latch_qb", "VDD", "VDD", P["nor_p"], ng=2)
s.p(s.nm(""), "clk_int", "clk_nand", "clk_int_mid", "VDD", P["nor_p"], ng=2)
s.n(s.nm(""), "clk_int", "latch_qb", "VSS", "VSS", P["nor_n"])
s.n(s.nm(""), "clk_int", "clk_nand", "VSS", "VSS", P["nor_n"])

# track phases, released once phi2 is low
s.nor2("PHI2", "clk_int", "phi1_seed", "phi1_seed_mid", wn=P["seed_n"], wp="4u", note="phi2 feedback sets the non-overlap")
s.inv("phi1_seed", "PHI1EB", wn="3u", wp=P["eb_p"], ngn=2, ngp=4, note="pmos sized for the sampling edge")
s.inv("phi1_seed", "phi1_1", wn=P["pre_n"], wp=P["pre_p"])
s.inv("phi1_1", "PHI1", wn=P["phi1_n"], wp="6u", ngn=2, ngp=3)

# compare phase, released once phi1 is low
s.nor2("PHI1", "clk_nand", "phi2_seed", "phi2_seed_mid", wn="2u", wp="4u", note="ends on clk_nand to save two stages")
s.inv("phi2_seed", "phi2_1", wn=P["pre_n"], wp=P["pre_p"])
s.inv("phi2_1", "PHI2", wn=P["phi2_n"], wp=P["phi2_p"], ngn=2, ngp=4)

# strobe delay line
prev = "clk_int"
for i in range(P["dl_stages"]):
    nxt = f"strobe_{i+1}" if i < P["dl_stages"] - 1 else "strobe_late_b"
    s.inv(prev, nxt, wn=P["dl_n"], wp=P["dl_p"], l=P["dl_l"], note="long channel, so the delay tracks the corner" if i == 0 else "")
    prev = nxt
s.nor2("strobe_late_b", "clk_nand", "stb_seed", "stb_seed_mid", wn="2u", wp="4u")
s.inv("stb_seed", "stb_1", wn=P["pre_n"], wp=P["pre_p"])
s.inv("stb_1", "STB", wn=P["stb_n"], wp="8u", ngn=2, ngp=4)

# register clock
prev = "clk_int"
for i in range(P["rclk_stages"]):
    nxt = f"rclk_{i+1}" if i < P["rclk_stages"] - 1 else "RCLK"
    s.inv(prev, nxt, wn="0.5u", wp="1u")
    prev = nxt

# power-down outputs
s.inv("pdb_int", "rstb_1")
s.inv("rstb_1", "RSTB", wn="0.5u", wp="1u")
s.inv("pdb_int", "pdb_1", wn="0.5u", wp="1u")
s.inv("pdb_1", "PDB", wn="1.5u", wp="3u", note="drives the ladder switch gate")

# wire across fifteen slices
for net in ["PHI1", "PHI2", "PHI1EB", "STB"]:
    s.cpara(f"C{net.lower()}", net, "VSS", "60f")

s.write("phases", "phases.py")
symbol("phases",
       [("VDD", "inout"), ("VSS", "inout"), ("CLK", "in"), ("PD", "in"), ("PDB", "out"), ("PHI1", "out"),
        ("PHI2", "out"), ("PHI1EB", "out"), ("STB", "out"), ("RCLK", "out"), ("RSTB", "out")])
