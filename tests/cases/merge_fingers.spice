* two fingers of one pair device, one drawn flipped, a lone switch and a shorted dummy
.subckt cell VDD VSS A B Y
X0 Y A tail VSS sg13_lv_nmos ad=0.4p pd=2.6u as=0.2p ps=1.3u w=2u l=0.13u pre_layout=0
X1 tail A Y VSS sg13_lv_nmos ad=0.2p pd=1.3u as=0.4p ps=2.6u w=2u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X3 tail tail tail VSS sg13_lv_nmos ad=0.2p pd=1.3u as=3p ps=20u w=2u l=0.26u pre_layout=0
X4 tail tail tail VSS sg13_lv_nmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=2u l=0.26u pre_layout=0
X5 Y A tail VSS sg13_lv_nmos ad=0.4p pd=2.6u as=0.2p ps=1.3u w=2u l=0.26u pre_layout=0
C0 Y VSS 1.5f
X6 A Y cap_cmim l=7u w=7u
.ends cell
