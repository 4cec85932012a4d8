.subckt core VDD VSS VINP VINN VREFP VREFN IBIAS CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 RCLK RSTB

* references, bias and clock
xladder VREFP VREFN PDB VSS tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder
xbias VDD VSS IBIAS pdc PDB ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 bias
xphases VDD VSS CLK PD PDB phi1 phi2 phi1eb stb RCLK RSTB pdc phases

* comparator k takes tap k on the VINP side and tap 16-k on the VINN side
xslice1 VDD VSS VINP VINN tap1 tap15 phi1 phi2 phi1eb stb ib1 pdc T1 slice
xslice2 VDD VSS VINP VINN tap2 tap14 phi1 phi2 phi1eb stb ib2 pdc T2 slice
xslice3 VDD VSS VINP VINN tap3 tap13 phi1 phi2 phi1eb stb ib3 pdc T3 slice
xslice4 VDD VSS VINP VINN tap4 tap12 phi1 phi2 phi1eb stb ib4 pdc T4 slice
xslice5 VDD VSS VINP VINN tap5 tap11 phi1 phi2 phi1eb stb ib5 pdc T5 slice
xslice6 VDD VSS VINP VINN tap6 tap10 phi1 phi2 phi1eb stb ib6 pdc T6 slice
xslice7 VDD VSS VINP VINN tap7 tap9 phi1 phi2 phi1eb stb ib7 pdc T7 slice
xslice8 VDD VSS VINP VINN tap8 tap8 phi1 phi2 phi1eb stb ib8 pdc T8 slice
xslice9 VDD VSS VINP VINN tap9 tap7 phi1 phi2 phi1eb stb ib9 pdc T9 slice
xslice10 VDD VSS VINP VINN tap10 tap6 phi1 phi2 phi1eb stb ib10 pdc T10 slice
xslice11 VDD VSS VINP VINN tap11 tap5 phi1 phi2 phi1eb stb ib11 pdc T11 slice
xslice12 VDD VSS VINP VINN tap12 tap4 phi1 phi2 phi1eb stb ib12 pdc T12 slice
xslice13 VDD VSS VINP VINN tap13 tap3 phi1 phi2 phi1eb stb ib13 pdc T13 slice
xslice14 VDD VSS VINP VINN tap14 tap2 phi1 phi2 phi1eb stb ib14 pdc T14 slice
xslice15 VDD VSS VINP VINN tap15 tap1 phi1 phi2 phi1eb stb ib15 pdc T15 slice

* wire loads of the input and tap nets
xwinp VINP VSS cparasitic C=40f
xwinn VINN VSS cparasitic C=40f
xwtap1 tap1 VSS cparasitic C=8f
xwtap2 tap2 VSS cparasitic C=8f
xwtap3 tap3 VSS cparasitic C=8f
xwtap4 tap4 VSS cparasitic C=8f
xwtap5 tap5 VSS cparasitic C=8f
xwtap6 tap6 VSS cparasitic C=8f
xwtap7 tap7 VSS cparasitic C=8f
xwtap8 tap8 VSS cparasitic C=8f
xwtap9 tap9 VSS cparasitic C=8f
xwtap10 tap10 VSS cparasitic C=8f
xwtap11 tap11 VSS cparasitic C=8f
xwtap12 tap12 VSS cparasitic C=8f
xwtap13 tap13 VSS cparasitic C=8f
xwtap14 tap14 VSS cparasitic C=8f
xwtap15 tap15 VSS cparasitic C=8f
.ends core
