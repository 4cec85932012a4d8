* comparator slice

.subckt slice VDD VSS VINP VINN REFP REFN PHI1 PHI2 PHI1EB STB IB PD T
* input capacitors and switches
xsampler VDD VSS VINP VINN REFP REFN PHI1 PHI2 PHI1EB GP GN DP DN sampler
* preamp with its own bias diode
xpreamp VDD VSS GP GN DP DN IB PD preamp
* strongarm latch, sr latch and driver
xlatch VDD VSS DP DN STB T latch

* wire loads of the schematic, left out of the netlist that lvs compares with the layout
xwire_gp GP VSS cparasitic C=2f
xwire_gn GN VSS cparasitic C=2f
xwire_dp DP VSS cparasitic C=3f
xwire_dn DN VSS cparasitic C=3f

.ends slice
