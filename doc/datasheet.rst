tracer-flash datasheet
======================

tracer-flash is a 4-bit, 200 MS/s flash ADC macro on IHP SG13G2 for the read-channel front end of a disk-drive controller. It sleeps between sector bursts and gives a valid code within a few clock cycles of wake. Every figure in this datasheet comes from the schematic with estimated wire loads, in the sign-off run named in the README's results table, unless its own run is named beside it.

Operation
---------

Fifteen comparators share the differential input and one reference ladder. Comparator k takes ladder tap k on the VINP side and tap 16 - k on the VINN side, so its differential reference is (k - 8) x 37.5 mV and every tap but t8 serves two comparators.

Each comparator uses input-series auto-zero. While CLK is low (PHI1 high, PHI1EB low) the input switches connect the far plate of each 50 fF input capacitor to VINP or VINN, and PMOS switches tie each preamp gate to its own drain. The preamp then sits in unity feedback near 0.9 V and the capacitors store the input plus the preamp's offset. After CLK rises, PHI1EB opens the auto-zero switches first, so the sample is taken at a node of fixed voltage. PHI1 then opens the input switches, and PHI2 moves the far plates to the ladder taps. The preamp gates move by the reference minus the input, scaled by the attenuation Cin/(Cin + Cp), and the stored offset cancels to Vos/(1 + A). STB fires the StrongARM latch once the preamp has settled, and a NOR SR latch holds the decision until the next strobe.

The sign chain is as follows. The sampler inverts, the preamp inverts because each gate drives the drain it is tied to in auto-zero, and the latch is wired straight, so T_k is 1 for an input above transition k.

The encoder takes the fifteen SR latch outputs. Each bit is replaced by the majority of itself and its two neighbours, which removes a single bubble. The corrected code is turned into Gray code and registered on RCLK, a copy of the gated clock about 0.2 ns after the next rising edge of CLK. Gray to binary follows the register, so D changes once a cycle and holds the code of the sample taken one clock earlier.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - Cell
     - Contents
     - Main figures (block benches, typical)
   * - ladder
     - 16 rsil segments of 2 um x 14.5 um, an NMOS power-down switch of 120 um at the VREFN end, 1.35 pF cmim decoupling at both ends
     - 882 Ohm in all, switch 0.7% of it, taps settled to 0.1 LSB 0.16 ns after EN rises
   * - bias
     - PMOS diode of five 1.25 um / 0.25 um units from VDD, fifteen single-unit outputs of 10 uA, a transmission gate between IBIAS and the gate line, gate line pulled to VDD and pin pulled to VSS in power-down
     - 10.3 uA an output, gate line 71 fF, 95% of the current 0.7 ns after release (0.9 ns at slow)
   * - sampler
     - per side a 6 um NMOS input switch on PHI1, a 2 um NMOS ladder switch on PHI2, a 50 fF cmim (top plate at the preamp gate) and a 2 um PMOS auto-zero switch on PHI1EB
     - tracking time constant 89 ps with a 50 Ohm source (140 ps at slow)
   * - preamp
     - NMOS pair 9 um / 0.13 um, rppd loads of about 6 kOhm, a 1:7 tail mirror from a local diode whose drain is held near the tail's VDS by a series device, and a power-down clamp on the diode node
     - 100 uA, gain 3.3, auto-zero level 0.90 V (0.80 V at slow), Cp 24 fF
   * - latch
     - StrongARM latch with a 4 um2 input pair, an inverter on each output, a NOR SR latch and a driver for the encoder input
     - offset sigma 5.2 mV over ten samples, 0.1 mV resolved in 0.56 ns
   * - phases
     - static NAND2 with CLK on the NMOS next to VSS, a release latch that opens while CLK is low, cross-coupled NOR non-overlap, a long-channel strobe delay line, drivers for fifteen slices
     - see the timing table

Timing
------

Times after CLK rises, from the phases block bench (``make block BENCH=phases_timing``) with the loads of fifteen slices estimated as capacitors.

.. list-table::
   :header-rows: 1

   * - Event
     - typ
     - slow
     - fast
   * - PHI1EB rises (sampling instant)
     - 0.19 ns
     - 0.30 ns
     - 0.13 ns
   * - PHI1 falls
     - 0.23 ns
     - 0.37 ns
     - 0.16 ns
   * - PHI2 rises
     - 0.43 ns
     - 0.68 ns
     - 0.29 ns
   * - STB rises
     - 1.00 ns
     - 1.40 ns
     - 0.81 ns
   * - RCLK rises
     - 0.22 ns
     - 0.35 ns
     - 0.14 ns
   * - STB falls, after CLK falls
     - 0.21 ns
     - 0.32 ns
     - 0.15 ns

D changes once a cycle, after RCLK, and holds until after the next rising edge of CLK, where the read channel's register captures it. The converter benches read D 0.2 ns before that edge, and the function bench reports as d_valid_ns the latest time after the edge at which any bit of D settled. The encoder's slowest output (D0 after a change from 0 to 15) settles 0.69 ns after RCLK at typical and 1.11 ns at slow, from its gate-level block bench.

Power-down and wake
-------------------

With PD high, the bias transmission gate opens, the gate line is pulled to VDD and the IBIAS pin to VSS, so the external sink starves. Each slice clamps its local diode node to VSS. The ladder switch opens, and the clock stops at a static NAND2 whose CLK input is the transistor next to VSS, so no node inside the macro moves while CLK runs. The release latch behind it holds every phase in the track and auto-zero state and lets the first clock after release through whole. PD also clears the Gray register, so D reads 0.

The wake bench starts from the DC power-down state with the input at code 10, releases PD at four phases of CLK 1.25 ns apart, and counts from the release to the time at which D settles on the first code from which it stays correct for eight cycles. The first code that the register takes after release is the state that the SR latches held through power-down (15 in the wake plot), not a conversion, because the latches are not cleared in power-down.

Changes from the original
-------------------------

The original converter is 6 bits at 500 MS/s in 0.35 um CMOS from 3.3 V. tracer-flash keeps its comparator (input-series auto-zero on the comparators' own sampling capacitors, a preamp and a latch) and its distributed sampling without a track-and-hold. The resolution is cut to 4 bits, which relaxes offset and noise. The supply is 1.2 V, which leaves room for one resistively loaded preamp stage, and NMOS input switches work only because the input common mode is 0.25 V. A power-down mode with a fast wake is added for burst operation, with a bias switch that starves the external sink, a static clock gate and a register clear.

Known limits of the first cut
-----------------------------

The preamp gain is 3.3 at the typical corner and 3.1 at fast, below the planned 4 and 3.3, because the pair's output resistance shunts the load within the slow corner's headroom. The gate capacitance is 24 fF instead of 14 fF, so the attenuation is about 0.64 instead of 0.78. Both raise the offset after auto-zero above the planned 2.7 mV at the fast corner. The bias outputs vary by about 10% over the corners because the outputs' VDS differs from the diode's. Charge injection, noise and the corner crossings have not been characterised on their own.

Plots
-----

``doc/plots.py`` draws these from a finished sign-off run.

.. image:: transfer.png

Codes read from the converter at every code centre, typical corner.

.. image:: linearity.png

DNL and INL from the transition levels of the linearity search, three mismatch samples at each corner.

.. image:: wake.png

D after PD falls at four phases of CLK, typical corner.
