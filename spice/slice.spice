* comparator slice

.subckt slice VDD VSS VINP VINN REFP REFN PHI1 PHI2 PHI1EB STB IB PD T
* input capacitors and switches
xsampler VDD VSS VINP VINN REFP REFN PHI1 PHI2 PHI1EB GP GN DP DN sampler
* preamp with its own bias diode
xpreamp VDD VSS GP GN DP DN IB PD preamp
* strongarm latch, sr latch and driver
xlatch VDD VSS DP DN STB T latch

.ends slice
