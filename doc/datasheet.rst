tracer-flash datasheet
======================

tracer-flash is a 4-bit, 200 MS/s flash ADC macro on IHP SG13G2 for the read-channel front end of a disk-drive controller. It sleeps between sector bursts and gives a valid code within a few clock cycles of wake. Converter figures come from the sign-off run named in the README's results table, with the comparator slice, the ladder, the bias and the phases each extracted from its own layout and the slice in all fifteen positions. Block figures come from the block benches named beside them, on the schematic unless they say otherwise.

Block diagram
-------------

::

               VREFP                                   IBIAS      CLK    PD
                 |                                       |         |      |
              +--+--+ t15 ... t1  +-------------------+  +--+--+  +-+------+-+
              |ladder|----------->| slice 1 .. 15     |<-|bias |  | phases   |
              | rsil |  taps      |  sampler (Cin,    |  |mirror|  | gate,    |
              | 16 R |            |   3 switch pairs) |  +-----+  | release  |
              +--+--+    VINP --->|  preamp (rppd)    |<----------| latch,   |
                 |       VINN --->|  latch + SR latch |  PHI1     | strobe,  |
               VREFN              +---------+---------+  PHI1EB   | drivers  |
                                            | T1..T15    PHI2 STB +----+-----+
                                     +------+-------+             RCLK |
                                     | encoder (SV) |<-----------------+
                                     | bubble, Gray,|
                                     | register, bin|
                                     +------+-------+
                                            | D[3:0]

Operation
---------

Fifteen comparators share the differential input and one reference ladder. Comparator k takes ladder tap k on the VINP side and tap 16 - k on the VINN side, so its differential reference is (k - 8) x 37.5 mV and every tap but t8 serves two comparators.

Each comparator uses input-series auto-zero. While CLK is low (PHI1 high, PHI1EB low) the input switches connect the far plate of each 75 fF input capacitor to VINP or VINN, and PMOS switches tie each preamp gate to its own drain. The preamp then sits in unity feedback near 0.9 V and the capacitors store the input plus the preamp's offset. After CLK rises, PHI1EB opens the auto-zero switches first, so the sample is taken at a node of fixed voltage. PHI2 then closes the ladder switches while PHI1 opens the input switches, so each far plate passes from the input to its tap without floating, and the input switch's channel charge goes into the ladder rather than into the preamp gates. The preamp gates move by the reference minus the input, scaled by the attenuation Cin/(Cin + Cp), and the stored offset cancels to Vos/(1 + A). STB fires the StrongARM latch once the preamp has settled, and a NOR SR latch holds the decision until the next strobe.

The sign chain is as follows. The sampler inverts, the preamp inverts because each gate drives the drain it is tied to in auto-zero, and the latch is wired straight, so T_k is 1 for an input above transition k.

The encoder takes the fifteen SR latch outputs. Each bit is replaced by the majority of itself and its two neighbours, which removes a single bubble. The corrected code is turned into Gray code and registered on RCLK, a copy of the gated clock about 0.2 ns after the next rising edge of CLK. The register's asynchronous clear follows PD, and its release is taken on RCLK by one flip-flop. Gray to binary follows the register, so D changes once a cycle and holds the code of the sample taken one clock earlier.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V supply (1.08 to 1.32 V) and ground
   * - VINP, VINN
     - analog input
     - differential input, each 0.10 to 0.40 V about a 0.25 V common mode (0.6 V peak-to-peak differential); each pin carries fifteen 75 fF sampling capacitors while CLK is low
   * - VREFP, VREFN
     - analog input
     - ladder ends, 0.40 V and 0.10 V, from sources of 5 Ohm; about 0.36 mA flows through the ladder at typ (power bench)
   * - IBIAS
     - analog input
     - 50 uA drawn out of the pin by an external sink, through the macro's PMOS diode; pulled to VSS in power-down
   * - CLK
     - input
     - 200 MHz, 50% duty, VDD levels; the rising edge samples
   * - PD
     - input
     - power-down, active high, asynchronous; drives one 2 um / 4 um inverter, so any logic cell on VDD can drive it
   * - D[3:0]
     - output
     - offset-binary code of the sample taken one clock earlier; 0 while PD is high; each bit drives a flip-flop input and 20 fF

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - Cell
     - Contents
     - Main figures (block benches, typical)
   * - ladder
     - 16 rsil segments of 2 um x 14.5 um in folded order along the row, the top one shortened to 13 um for the 5 Ohm VREFP source and the bottom one to 11.4 um for the 5 Ohm VREFN source and the switch, an NMOS power-down switch of 120 um in eight fingers at the VREFN end, 1.36 pF of cmim decoupling at both ends in five units each
     - 0.86 kOhm in all, taps 1 and 15 within 0.6 mV of their ideal levels at every corner with 5 Ohm sources, taps settled to 0.1 LSB 0.16 ns after EN rises (``ladder_wake``)
   * - bias
     - PMOS diode of five 1.25 um / 0.25 um units from VDD, fifteen single-unit outputs of 10 uA, a transmission gate between IBIAS and the gate line, gate line pulled to VDD and pin pulled to VSS in power-down
     - 10.0 uA an output, gate line about 75 fF with its 14 fF of extracted wiring, every output within 5% of the fifteen's mean 2.2 ns after release at typ on the extraction (``signoff/bias.toml``)
   * - sampler
     - per side a 9 um NMOS input switch on PHI1, a 6 um NMOS ladder switch in three fingers on PHI2, a 75 fF cmim (top plate at the preamp gate) and a 2 um PMOS auto-zero switch on PHI1EB
     - Cin 75 fF, 1.5 fF of auto-zero switch at the gate (``sampler_cp``)
   * - preamp
     - NMOS pair 9 um / 0.13 um under NMOS cascodes with their gates on VDD, rppd loads of about 7 kOhm, a minimum-length tail mirrored from a local diode whose drain is held near the tail's VDS by a series device, and a power-down clamp on the diode node
     - 97 uA, gain 4.6, output time constant 0.23 ns, auto-zero level 0.86 V (0.77 V at slow), 15.9 fF at each gate (``preamp_dc``)
   * - latch
     - StrongARM latch with a 20 um / 0.26 um input pair in ten fingers and a 5 um / 0.26 um NMOS cross pair, an inverter on each output, a NOR SR latch and a driver for the encoder input
     - offset sigma 4.1 mV at fast (``latch_offset``)
   * - phases
     - an inverter on the PD pin and a driver (PDC) for the power-down inputs of the column and the bias, a static NAND2 with the inverted power-down on the NMOS next to VSS, a release latch that opens while CLK is low, non-overlap with PHI1EB from a NOR interlock and PHI1 from an rppd-timed NAND, a long-channel strobe delay line, drivers for fifteen slices
     - see the timing table
   * - encoder
     - three-input bubble vote, thermometer to Gray, a release flip-flop on RCLK for the clear, the Gray register with asynchronous clear, Gray to binary and an sg13g2_buf_2 on each output, synthesised by Yosys onto the kit's cells
     - 76 cells in 2829 um2 routed by the OpenROAD flow, setup slack 2.54 ns at slow (see Encoder)

Timing
------

.. image:: timing.png

CLK, PD at the pin and the code on D through a wake at typ, with the input at code 10 (``wake`` bench at typ, first release phase, in the clean-clone CI run of commit a9f4acc, every analog block extracted). D reads 0 while PD is high. The first RCLK edge after release sets the encoder's release flip-flop and leaves D at 0, and the next one registers the first conversion.


Times after CLK rises, at the 50% points on the converter's own column: the phases, ladder, bias and fifteen slices, each from signoff's extraction, with PD held low through a kit sg13g2_buf_1 (``make block BENCH=phases_column CORNER=typ``, and slow and fast, on the netlists of commit f94d808). The ladder switches close before the input switches open, after the auto-zero switches have taken the sample. PHI1 rises 108, 143 and 85 ps after PHI2 falls at typ, slow and fast. At 300 MS/s STB rises 0.59 ns before CLK falls at typ and 0.08 ns at slow.

.. list-table::
   :header-rows: 1

   * - Event
     - typ
     - slow
     - fast
   * - PHI1EB rises (sampling instant)
     - 0.25 ns
     - 0.38 ns
     - 0.17 ns
   * - PHI2 rises (ladder switches close)
     - 0.26 ns
     - 0.41 ns
     - 0.19 ns
   * - PHI1 falls (input switches open)
     - 0.33 ns
     - 0.51 ns
     - 0.23 ns
   * - STB rises
     - 1.07 ns
     - 1.58 ns
     - 0.82 ns
   * - RCLK rises
     - 0.33 ns
     - 0.52 ns
     - 0.23 ns
   * - STB falls, after CLK falls
     - 0.27 ns
     - 0.41 ns
     - 0.19 ns
   * - PHI2 falls, after CLK falls
     - 0.35 ns
     - 0.54 ns
     - 0.25 ns
   * - PHI1EB falls (auto-zero starts), after CLK falls
     - 0.42 ns
     - 0.67 ns
     - 0.30 ns
   * - PHI1 rises (tracking starts), after CLK falls
     - 0.46 ns
     - 0.68 ns
     - 0.33 ns

D changes once a cycle, after RCLK, and holds until after the next rising edge of CLK, where the read channel's register captures it. The converter benches read D 0.2 ns before that edge, and the function bench reports as d_valid_ns the latest time after the edge at which any bit of D settled. The encoder's slowest output (D0 after a change from 0 to 15) settles 0.69 ns after RCLK at typical and 1.11 ns at slow, from its gate-level block bench.

Electrical characteristics
--------------------------

Over the three corners of the specification (slow: ss, 1.08 V, 0 C; typ: tt, 1.2 V, 27 C; fast: ff, 1.32 V, 70 C) at 200 MS/s, with 0.40 V and 0.10 V on the ladder from 5 Ohm sources and 50 uA drawn from IBIAS. Converter figures are from the clean-clone CI run of commit a9f4acc (``signoff run signoff/flash4.toml``), with signoff's extraction of the slice in all fifteen positions and of the ladder, bias and phases, and the encoder's gate netlist on the kit's cells. Min and max name the corner that gives them.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Bench
   * - resolution
     -
     - 4 bit
     -
     -
   * - sample rate
     -
     - 200 MS/s
     -
     - 300 MS/s at typ in ``overdrive_300`` and ``dnl_300``
   * - LSB, differential
     -
     - 37.5 mV
     -
     -
   * - input range, differential
     -
     - 0.6 V peak-to-peak about 0.25 V
     -
     -
   * - latency
     -
     - 1 clock
     -
     -
   * - power, VDD, VREFP, VREFN and IBIAS
     -
     - 3.98 mW
     -
     - ``power`` (typ only)
   * - power-down current, supply and reference pins
     -
     -
     - 1.46 uA (fast)
     - ``pd_current`` (fast only)
   * - wake, first valid code after PD falls
     - 11.55 ns (fast)
     - 11.80 ns
     - 12.35 ns (slow)
     - ``wake``
   * - D settled after the clock edge that follows its sample
     - 0.67 ns (fast)
     - 0.98 ns
     - 1.61 ns (slow)
     - ``function`` (d_valid_ns)
   * - comparator offset sigma after auto-zero, 30 samples
     - 1.63 mV (slow)
     - 1.96 mV
     - 2.35 mV (fast)
     - ``offset``
   * - comparator offset sigma before auto-zero, 30 samples
     - 6.28 mV (slow)
     - 6.65 mV
     - 7.08 mV (fast)
     - ``offset`` (raw_offset_mv)
   * - largest DNL, 3 samples
     - 0.20 LSB (slow)
     - 0.22 LSB
     - 0.27 LSB (fast)
     - ``linearity``
   * - largest INL, 3 samples
     - 0.15 LSB (slow)
     - 0.18 LSB
     - 0.23 LSB (fast)
     - ``linearity``
   * - gain error, no mismatch
     - -0.17 LSB (fast)
     - -0.06 LSB
     - -0.03 LSB (slow)
     - ``gain_error``
   * - offset error, no mismatch
     - -0.078 LSB (fast)
     - -0.055 LSB
     - -0.023 LSB (slow)
     - ``gain_error``
   * - phase margin of the preamp in auto-zero (schematic)
     - 86.8 deg (slow)
     - 89.2 deg
     - 91.1 deg (fast)
     - ``az_loop``
   * - largest voltage across a thin-oxide device
     -
     -
     - 1.498 V (fast)
     - ``device_voltage`` (fast only)

ENOB near Nyquist comes from the model and is given under "Model" below.

Over 100 mismatch samples at fast, run outside CI (README, Results), the largest DNL and INL are 0.38 LSB on undamped trap (0.30 LSB on gear for the same sample), and the offset sigma after auto-zero is 2.56 mV.

Specification
-------------

Every row of the specification and the project's own rows, with the worst figure over the corners and samples of one sign-off run and its margin to the limit (positive where the row holds). The table is written by ``doc/results.py`` from the run's ``spec/values.csv``.

.. results: written by doc/results.py

Figures of the signoff run of 2026-12-25 04:07, clean clone of a9f4acc.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Margin
     - Where
     - View
     - Status
   * - offset_az
     - at most 4.0 mV
     - 2.348 mV
     - 1.65 mV
     - fast, sigma of 30 samples
     - slice, ladder, bias, phases extracted
     - met
   * - offset_raw
     - reported
     - 7.084 mV
     -
     - fast, sigma of 30 samples
     - slice, ladder, bias, phases extracted
     - reported, stretch
   * - az_stability
     - at least 60 deg
     - 86.81 deg
     - 26.8 deg
     - slow
     - schematic
     - met
   * - function_typ
     - at most 0
     - 0
     - 0
     - typ
     - slice, ladder, bias, phases extracted, encoder gate netlist
     - met
   * - function
     - at most 0
     - 0
     - 0
     - typ, slow, fast
     - slice, ladder, bias, phases extracted, encoder gate netlist
     - met
   * - dnl
     - at most 0.5 LSB
     - 0.2717 LSB
     - 0.228 LSB
     - fast sample 2
     - slice, ladder, bias, phases extracted
     - met
   * - inl
     - at most 0.5 LSB
     - 0.2341 LSB
     - 0.266 LSB
     - fast sample 2
     - slice, ladder, bias, phases extracted
     - met
   * - wake
     - at most 20 ns
     - 12.35 ns
     - 7.65 ns
     - slow
     - slice, ladder, bias, phases extracted, encoder gate netlist
     - met
   * - overdrive
     - at most 0
     - 0
     - 0
     - typ, slow, fast
     - slice, ladder, bias, phases extracted, encoder gate netlist
     - met
   * - power
     - at most 5.0 mW
     - 3.983 mW
     - 1.02 mW
     - typ
     - slice, ladder, bias, phases extracted, encoder gate netlist
     - met
   * - pd_current
     - at most 2.0 uA
     - 1.455 uA
     - 0.545 uA
     - fast
     - slice, ladder, bias, phases extracted, encoder gate netlist
     - met
   * - enob
     - at least 3.6 bit
     - 3.892 bit
     - 0.292 bit
     - slow
     - model, parameters from block simulations on the extracted blocks
     - met
   * - model_agreement
     - at most 0.15 LSB
     - 0.1281 LSB
     - 0.0219 LSB
     - fast
     - model against the converter, analog blocks extracted
     - met
   * - encoder_bench
     - at most 0
     - 0
     - 0
     - typ
     - RTL in Icarus
     - met
   * - encoder_reset
     - at most 0
     - 0
     - 0
     - typ
     - RTL and gate netlist in Icarus
     - met
   * - encoder_setup
     - at least 0 ns
     - 2.536 ns
     - 2.54 ns
     - typ
     - routed encoder, OpenROAD
     - met
   * - encoder_hold
     - at least 0 ns
     - 0.2095 ns
     - 0.209 ns
     - typ
     - routed encoder, OpenROAD
     - met
   * - encoder_route
     - at most 0
     - 0
     - 0
     - typ
     - routed encoder, OpenROAD
     - met
   * - dnl_300
     - at most 0.5 LSB
     - 0.0244 LSB
     - 0.476 LSB
     - typ fclk=300000000.0
     - slice, ladder, bias, phases extracted
     - met, stretch
   * - overdrive_300
     - at most 0
     - 0
     - 0
     - typ fclk=300000000.0
     - slice, ladder, bias, phases extracted, encoder gate netlist
     - met, stretch
   * - steps
     - at most 0
     - 0
     - 0
     - typ, slow, fast
     - slice, ladder, bias, phases extracted, encoder gate netlist
     - met
   * - gain_error
     - -0.25 to 0.25 LSB
     - -0.1719 LSB
     - 0.0781 LSB
     - fast
     - slice, ladder, bias, phases extracted
     - met
   * - device_voltage
     - at most 1.32 V
     - 1.498 V
     - -0.178 V
     - fast
     - slice, ladder, bias, phases extracted, encoder gate netlist
     - missed, listed in signoff/pending
   * - floorplan_skew
     - at most 10 ps
     - 0.49 ps
     - 9.51 ps
     - fast
     - slice, ladder, bias, phases extracted
     - met
   * - floorplan_supply_drop
     - at most 10 mV
     - 5.548 mV
     - 4.45 mV
     - fast
     - slice, ladder, bias, phases extracted
     - met
   * - floorplan_tap_line
     - at most 20 Ohm
     - 10.25 Ohm
     - 9.75 Ohm
     - typ, slow, fast
     - slice, ladder, bias, phases extracted
     - met

.. end of results

Input drive
-----------

The converter samples on its own input capacitors, so the input pins carry the sampling charge. When CLK falls and tracking starts, the fifteen far plates, which held their taps, join the input lines; when CLK rises, the auto-zero and input switches open and the ladder switches close. Each of these draws charge through the source, and the pins leave their sources for a few hundred picoseconds. The benches drive each pin from 50 Ohm, and the table gives the largest distance of either pin from its source within 1 ns after each edge, and of the difference of the pins from the difference of the sources (``kick_*`` of the function bench, slice, ladder, bias and phases extracted, ``signoff sim signoff/flash4.toml function --corner typ,slow,fast`` at commit 852950c).

.. list-table::
   :header-rows: 1

   * - Kick with 50 Ohm sources
     - typ
     - slow
     - fast
   * - after the sampling edge, one pin
     - 83 mV
     - 78 mV
     - 116 mV
   * - after the sampling edge, differential
     - 84 mV
     - 94 mV
     - 119 mV
   * - after tracking starts, one pin
     - 152 mV
     - 111 mV
     - 195 mV
   * - after tracking starts, differential
     - 119 mV
     - 102 mV
     - 142 mV

The source must settle the kick within the track phase. With larger sources, run outside the sign-off (``make records``, which passes ``--at rsource=`` to the function bench and to a 128-sample coherent sine at 61/128 of the clock and -0.5 dBFS, ENOB from the transistor converter's codes beside that of an ideal quantizer, 4.03 bit):

.. list-table::
   :header-rows: 1

   * - Source on each pin
     - Function, code errors (typ / fast)
     - Sine, ENOB (typ / fast)
   * - 50 Ohm
     - 0 / 0
     - 3.99 / 4.00 bit
   * - 200 Ohm
     - 0 / 0
     - 3.88 / 3.94 bit
   * - 500 Ohm
     - 1 / 1
     - 3.62 / 3.80 bit
   * - 1 kOhm
     - 9 / not run
     - 3.29 bit / not run

The converter meets its function row with up to 200 Ohm on each pin and misses it at 500 Ohm, where the kick after tracking starts (317 mV at typ) is no longer settled at the sampling edge. The 50 and 200 Ohm rows are from ``make records`` at commit fc82739, and the 500 Ohm and 1 kOhm rows from the same command with another corner and source (``signoff sim signoff/flash4.toml function sine --corner typ --at rsource=500``) at commit fec1590; the two commits differ only in the phases' gap at CLK's fall.

References and gain
-------------------

The ladder is designed for reference sources of 5 Ohm on each of VREFP and VREFN, as the converter benches drive them. Its top segment is 5 Ohm short of the others for the VREFP source, and its bottom segment 11 Ohm short for the VREFN source and the power-down switch (5.6 Ohm at typ as drawn in eight 15 um fingers), so taps 1 and 15 sit within 0.6 mV of their ideal levels at every corner (``make block BENCH=ladder_wake``). Each ohm of source resistance on one pin changes the gain error by 0.016 LSB, which narrows the span for more resistance and widens it for less. With 15 Ohm on both pins in a copy of the ladder block bench, the span of the comparators' references fell by 11.7 mV (0.31 LSB) against 5 Ohm. From that sensitivity and the fast corner's figure below, the gain-error row holds for equal sources from 0 to 7 Ohm on each pin (by arithmetic).

Gain and offset error are taken from the end transitions 1 and 15, found by bisection on the core without mismatch (``gain_error`` bench, every analog block extracted), in the clean-clone CI run of commit a9f4acc. The margin of the end code centres is the distance from the centre of code 14 to transition 15, and from the centre of code 1 to transition 1 (0.5 LSB ideally).

.. list-table::
   :header-rows: 1

   * - Figure
     - min
     - typ
     - max
   * - gain error (span of transitions 1 to 15 less 14 LSB)
     - -0.17 LSB (fast)
     - -0.06 LSB
     - -0.03 LSB (slow)
   * - offset error (centre of transitions 1 and 15)
     - -0.078 LSB (fast)
     - -0.055 LSB
     - -0.023 LSB (slow)
   * - margin of the end code centres
     - 0.34 LSB (fast, code 14)
     - 0.41 LSB
     - 0.46 LSB (slow, code 14)

The comparator's own part, one slice on ideal reference voltages (``end_taps`` in ``signoff run signoff/slice.toml`` of the same run, extracted), puts slices 1 and 15 within 0.59, 0.76 and 0.41 mV of slice 8 at typ, slow and fast. With mismatch the three linearity samples of the same run give a gain error of -0.20 to -0.08, -0.12 to -0.02 and -0.28 to -0.14 LSB at typ, slow and fast. The core's span at fast is shorter with the drawn phases than it was with the schematic ones (-0.11 LSB without mismatch), and the comparator alone on ideal references does not show it, so the difference lies in the column's timing; its cause was not traced further.

Power-down and wake
-------------------

The PD pin drives one 2 um / 4 um inverter in the phases cell, and a second inverter inside the macro drives the power-down inputs of the bias and of the fifteen slices, so the pin can be driven from any logic cell of the user's supply. With PD high, the bias transmission gate opens, the gate line is pulled to VDD and the IBIAS pin to VSS, so the external sink starves. Each slice clamps its local diode node to VSS. The ladder switch opens, and the clock stops at a static NAND2 whose power-down input is the transistor next to VSS, so while CLK runs only the node between its two NMOS moves and no current is drawn. The release latch behind it holds every phase in the track and auto-zero state and lets the first clock after release through whole. PD also clears the Gray register, so D reads 0.

The wake bench starts from the DC power-down state with the input at code 10, releases PD at four phases of CLK 1.25 ns apart, and counts from the release to the time at which D settles on the first code from which it stays correct for eight cycles. The Gray register's clear is released by a flip-flop on RCLK, because RSTB can rise as little as 0.29 ns before an RCLK edge (fast, ``make block BENCH=phases_rstb``). The first RCLK edge after release therefore leaves D at 0, and the second registers the first conversion. The SR latches are not cleared in power-down, so the state that they held is never registered.

Device voltages
---------------

The thin-oxide devices are rated for 1.32 V. The device-voltage bench (``device_voltage``, every analog block extracted) runs the converter at fast through a wake, the overdrive pattern and a return to power-down, and reads every transistor of the phases, bias and ladder blocks and of slice 1. While the converter runs, every static control net (PD, PDC, PDB, the inverted power-down line and the release chain) stays within 22.5 mV of its rail at fast, once the drawn phases keep those nets off the clock tracks (57 mV before, design notes). Switching nodes overshoot their rails for a few tens of picoseconds by the charge that their input edges couple through the driving gate, and the worst voltage across a device is 1.498 V at fast (1.465 V with the schematic phases), on the inner nodes of clocked stacks in the phases cell during the wake and on the extracted latch's outputs. A chain of the kit's own sg13g2_inv_1 at a fan-out of three overshoots the same way at fast (1.356 V, ngspice outside CI), so a limit equal to the fast supply is missed by any CMOS stage with real edges. That figure misses the project's 1.32 V row and is listed in ``signoff/pending``.

Changes from the original
-------------------------

tracer-flash carries the comparator of the read-channel flash described in "A 500-MSample/s, 6-Bit Nyquist-Rate ADC for Disk-Drive Read-Channel Applications" (I. Mehr and D. Dalton, IEEE JSSC, July 1999) to IHP SG13G2. The published figures of the original are from its abstract.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Item
     - Original
     - tracer-flash
   * - process
     - 0.35 um CMOS
     - SG13G2 sg13_lv thin-oxide devices, rsil and rppd resistors, cmim capacitors
   * - supply
     - 3.3 V
     - 1.2 V (1.08 to 1.32 V)
   * - resolution and rate
     - 6 bits, 500 MS/s
     - 4 bits, 200 MS/s (300 MS/s at typ as a stretch)
   * - power
     - 225 mW at 300 MS/s
     - 3.98 mW at 200 MS/s, typ
   * - linearity
     - DNL under 0.32 LSB, INL under 0.2 LSB
     - DNL 0.27 LSB, INL 0.23 LSB worst over three mismatch samples at each corner

Process, supply and input range
   The thin-oxide devices allow 1.2 V, so the input range is 0.6 V peak-to-peak differential about a 0.25 V common mode. The low common mode keeps 0.83 V of gate drive on the NMOS input switches at 1.08 V, so single NMOS switches sample without bootstrapping.

Resolution
   Four bits give an LSB of 37.5 mV, so an offset sigma of 4 mV after auto-zero is about a tenth of an LSB and the kT/C noise of the 75 fF input capacitors (about 0.6 mV at the input at 70 C, see Known limits) is small against it. Fifteen comparators replace sixty-three, which cuts the input and clock load by four.

Ladder
   One rsil ladder of sixteen segments (0.86 kOhm) is shared by both sides, each comparator taking tap k on one side and tap 16 - k on the other, so every tap but the middle one serves two comparators. The end segments are shortened by the designed reference source resistance and the power-down switch, which is placed at the VREFN end so that it adds to a known segment.

Comparator
   The input-series auto-zero is kept: each comparator samples on its own input capacitor, so no track-and-hold is needed. At 1.2 V only one resistively loaded preamp stage fits (gain about 4), with NMOS cascodes that keep the Miller capacitance off the sampling node, followed by a StrongARM latch and an SR latch. The ladder switches close before the input switches open so that the input switch's charge goes into the ladder.

Power-down
   Added for burst operation between sectors. PD starves the bias mirror, opens the ladder, blocks CLK at a static NAND2 and clears the Gray register, and the first valid code follows within 20 ns (12.35 ns at slow).

Encoder
   A three-input majority vote removes single bubbles ahead of a Gray encoder, so a metastable or late comparator changes one Gray bit only. The Gray code is registered with an asynchronous clear and converted to binary after the register. The encoder is synthesised onto the kit's standard cells and placed and routed by the kit's OpenROAD flow.

Comparator offset
-----------------

The offset after auto-zero, referred to the input, is the latch's offset over the preamp's gain at the strobe, the preamp's own offset over 1 + A and the mismatch of the auto-zero switches' charge, all divided by the attenuation Cin/(Cin + Cp). The table gives each term at the fast corner, where the budget is set, from the block benches named (``make block BENCH=NAME CORNER=fast``, schematic, 30 mismatch samples where a sigma is given).

.. list-table::
   :header-rows: 1

   * - Term at the fast corner
     - Block bench
     - Figure
     - At the gate
     - At the input
   * - latch offset over the gain at the strobe
     - ``latch_offset``, ``offset`` (gain_strobe)
     - 4.1 mV over 3.85
     - 1.06 mV
     - 1.38 mV
   * - preamp offset over 1 + A
     - ``preamp_offset``, ``preamp_dc``
     - 4.9 mV over 5.4
     - 0.92 mV
     - 1.19 mV
   * - auto-zero charge injection
     - ``az_injection``
     - 0.21 mV
     - 0.21 mV
     - 0.27 mV
   * - sum in quadrature
     -
     -
     - 1.42 mV
     - 1.85 mV

.. list-table::
   :header-rows: 1

   * - Capacitance at the fast corner
     - Block bench
     - Value
   * - Cin (cmim 7 um x 7 um, bcs)
     - ``sampler_cp``
     - 67.3 fF
   * - preamp gate, outputs held at AC ground
     - ``preamp_dc``
     - 14.4 fF
   * - Miller part through the cascoded pair
     - ``preamp_dc``
     - 2.3 fF
   * - auto-zero switch
     - ``sampler_cp``
     - 1.5 fF
   * - wire
     - estimate in spice/slice.spice (9.4 fF in the drawn slice)
     - 2.0 fF
   * - attenuation Cin/(Cin + Cp)
     - ``offset`` (attenuation)
     - 0.74 to 0.78 over 100 samples (schematic); 0.66 to 0.69 on the extracted slice

Measured inside the converter's slice with mismatch kept in one block at a time (30 samples at fast, schematic), the latch gives 1.42 mV, the preamp 1.60 mV and the sampler 0.25 mV, 2.15 mV in quadrature against 2.24 mV with all mismatch on in the sign-off run. The preamp term is larger in place than on its own bench because the minimum-length tail mirror's mismatch moves the preamp's current and gain with it. The latch also shows a systematic offset of -3.4 mV on its own bench, -0.9 mV at the input after the gain and attenuation.

.. list-table::
   :header-rows: 1

   * - offset_az sigma
     - slow
     - typ
     - fast
     - fast, 100 samples
   * - every analog block extracted
     - 1.63 mV
     - 1.96 mV
     - 2.35 mV
     - 2.56 mV

The 30-sample figures are from the clean-clone CI run of commit a9f4acc, whose ``signoff run signoff/flash4.toml`` simulates signoff's own extraction of every analog block. The 100-sample figure is from ``signoff sim signoff/flash4.toml offset --corner fast --samples 100``, run outside CI at commit 2560ddc, whose analog circuits are those of a9f4acc. Over those 100 samples the offset spreads from -11.3 to 1.2 mV about a mean of -3.6 mV, the attenuation is 0.67 to 0.70 and the gain at the strobe 3.5 to 4.2. The mean is a systematic offset of comparator 8 in the drawn converter (-1.7 and -1.0 mV at typ and slow over the 30 sign-off samples); before the slice became a tile and the other blocks were drawn it was near zero. Its cause was not traced; it moves every transition alike and shows as the offset error of the end points (-0.08 LSB at fast).

.. image:: offset.png

Offset after auto-zero of the thirty sign-off samples at each corner, from the same CI run. The offset terms in the tables above were measured on the schematic before the slice was drawn and have not been measured again on the extraction.

.. image:: comparator.png

The comparator cells as drawn: sampler, preamp and latch (``make comparator_png``).

Model
-----

``model/`` holds a real-number SystemVerilog model of the converter, run in Icarus. Each comparator's sampler tracks the differential input through a first-order time constant TAU while CLK is low and holds it on the rising edge, adding the kT/C noise of its two input capacitors, sqrt(2kT/Cin), from a seeded generator. Comparator k decides on the strobe whether the held input exceeds OFFSET + GAIN x (tap k - tap 16 - k) plus its own offset draw and noise. The fifteen taps are a parameter list, and the thermometer code goes to the encoder RTL of ``rtl/encoder.sv`` unchanged. The number of bits is a parameter, and a 6-bit model runs in the project's tests without change.

The parameters come from block simulations that the same command bench runs at the same corner on signoff's netlists (every analog block extracted):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
     - typ
     - slow
     - fast
   * - taps
     - ladder DC with the 5 Ohm sources and the power-down switch
     - tap 1 118.71 mV, tap 15 381.31 mV
     -
     -
   * - tracking time constant TAU
     - a 20 mV input step at the top of the input range through 50 Ohm, auto-zero phase
     - 154.6 ps
     - 243.8 ps
     - 111.5 ps
   * - offset OFFSET
     - one slice's transition at tap 8 (``end_taps``)
     - -2.256 mV
     - -1.377 mV
     - -3.662 mV
   * - reference gain GAIN
     - transitions at the end tap against tap 8
     - 0.99833
     - 0.99777
     - 0.99888
   * - comparator noise, input-referred
     - .noise of the comparator in its compare state, an estimate from .noise
     - 237 uV
     - 221 uV
     - 276 uV
   * - kT/C noise of both Cin
     - from Cin and temperature
     - 332 uV
     - 317 uV
     - 355 uV

The noise figure leaves out the latch's noise while it decides and the noise stored when auto-zero opens. ngspice has no periodic noise analysis, so it stands as an estimate.

``enob`` drives the model with a coherent sine of 511 cycles in 1024 samples (99.8 MHz at 200 MS/s) at -0.5 dBFS, with the comparators' offsets drawn at 4 mV sigma (the specification's limit for offset_az) from a fixed seed, and takes SINAD from the FFT of the codes. ``agreement`` compares the model's fifteen transition levels, without noise or offset draw, with those that a bisection finds on the transistor core without mismatch (±0.16 LSB window, 0.02 LSB step).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ENOB, model (SINAD)
     - 3.90 bit (25.3 dB)
     - 3.89 bit (25.2 dB)
     - 3.91 bit (25.3 dB)
   * - largest difference of the transition levels, model against transistors
     - 0.065 LSB
     - 0.025 LSB
     - 0.128 LSB
   * - gain error, model and transistors
     - -0.01 and -0.08 LSB
     - -0.04 and -0.04 LSB
     - -0.01 and -0.11 LSB

The figures are from the clean-clone CI run of commit a9f4acc. The model's reference gain follows the slice on ideal references and does not see the span that the core loses at fast, so the levels differ most at the end transitions there (0.128 LSB against the 0.15 LSB row). An ideal 4-bit quantiser gives 4.01 bit on the same record (``measure/sinad.py``). With taps t4 and t6 swapped in the ladder schematic (the planted fault), ENOB at typ falls to 3.19 bit.

.. image:: spectrum.png

The model's output spectrum at typ, from the enob run of the same CI run.

Encoder
-------

The encoder is verified in Icarus on its RTL and on the gate netlist that Yosys maps onto the kit's cells (zero delay, because Icarus skips the cells' timing). Both benches are command benches of ``signoff/flash4.toml`` without corners.

``encoder_bench`` drives every ordered pair of codes, a single bubble at every level of every code, bubbles at levels 1, 2, 14 and 15, and sixteen power-down clears with RCLK running or stopped, and checks D before and after each RCLK edge against a reference model written apart from the RTL (count-based vote, Gray as code XOR code/2, binary by table). Double bubbles, two neighbouring levels flipped, cannot be corrected by a three-input vote and are counted apart with the code error that each gives. ``encoder_reset`` holds rst_n low from time zero with RCLK stopped, starts RCLK, releases rst_n while RCLK runs and T changes, and counts every unknown bit of D from the start.

.. list-table::
   :header-rows: 1

   * - Figure
     - RTL
     - gate netlist
   * - checks
     - 2880
     - 2880
   * - failures
     - 0
     - 0
   * - unknown outputs after reset (240 samples)
     - 0
     - 0
   * - double bubbles, of which read a wrong code
     - 182, 122
     - same codes as the RTL

A double bubble beside the transition gives a code error of 1 to 3. Two flipped levels far from it can leave a run that sets the Gray MSB, so code 0 reads as 15 and code 15 as 0 (the largest error, 15 LSB, seen once in each direction). The figures are from the clean-clone CI run of commit 0fcd6b8 and from ``signoff sim signoff/flash4.toml encoder_bench`` and ``encoder_reset`` at commit 767ad55, which read the same. The planted fault that writes the vote of level 9 as the AND of its neighbours reads code 9 as 8 and gives 352 failures (commit 388695e, before the release flip-flop).

The same RTL, with the output buffers of ``synth/encoder_drive.sv``, goes through the kit's stock OpenROAD flow (``flow/encoder.mk``, ``flow/encoder.sdc``; ``make flow``). The flow repairs setup at the slow library (1.08 V, 125 C) and hold at the fast one (1.32 V, -40 C), both outside the converter's own corners, with a 5% derate early and late. The SDC takes its delays from the converter, counted from RCLK at the encoder's pin:

.. list-table::
   :header-rows: 1

   * - Port
     - Delay
     - From
   * - T, latest settling
     - 1.781 ns (slow)
     - STB 1.584 ns and RCLK 0.523 ns after CLK (``make block BENCH=phases_column CORNER=slow``), slice decision 0.720 ns after STB (``decide`` in ``signoff/slice.toml``, extracted)
   * - T, earliest change
     - 0.596 ns (fast)
     - STB 0.824 ns and RCLK 0.228 ns after CLK at fast, decision time taken as zero
   * - D, required before the next RCLK
     - 0.723 ns (slow)
     - RCLK 0.523 ns after CLK and the 0.2 ns before CLK at which the benches read D
   * - D, earliest change allowed
     - 0.072 ns (fast)
     - RCLK 0.228 ns after CLK less the hold time of sg13g2_dfrbp_1 (0.156 ns)
   * - rst_n
     - not timed
     - clears only the release flip-flop

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - setup slack at 200 MHz, slow
     - 2.536 ns
   * - setup slack at 300 MHz, slow (reported)
     - 0.869 ns
   * - hold slack, fast
     - 0.210 ns
   * - violations after detailed routing and the antenna check
     - 0
   * - die area
     - 2829 um2
   * - standard-cell area, cells (fill excluded)
     - 904 um2, 76 cells
   * - flow run time
     - 56 s on two threads, 66 CPU s

The figures are from the clean-clone CI run of commit a9f4acc, with the SDC's delays from the column with every block extracted. The flow removes the wrapper's output buffers and places its own sg13g2_buf_2 port buffers, so the routed netlist differs from the gate netlist that the converter benches simulate. Slow and fast share one set of extraction rules, and the pins are placed on every side rather than facing the comparator column.

.. image:: encoder_layout.png

The routed encoder (``make encoder_png``).

Layout
------

Every analog block is drawn by its own Magic script, which places the kit's devices and every wire, and each has its own configuration of kind analog with drc, lvs against its schematic, signoff's extraction and one row on the block alone. ``signoff/flash4.toml`` gives all four blocks their layouts, so every converter bench simulates their extractions (wiring capacitance, no wire resistance), unchanged.

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Size
     - Area
     - Its own row
   * - slice
     - ``layout/slice.tcl``
     - 23.8 um x 94.21 um
     - 2242 um2
     - end_tap_error, decision time, area (``signoff/slice.toml``)
   * - ladder
     - ``layout/ladder.tcl``
     - 389.7 um x 19.9 um
     - 7754 um2
     - largest tap error at its pins with 5 Ohm sources (``signoff/ladder.toml``)
   * - bias
     - ``layout/bias.tcl``
     - 39.1 um x 12.0 um
     - 470 um2
     - wake of the fifteen outputs into copies of the slice's bias node (``signoff/bias.toml``)
   * - phases
     - ``layout/phases.tcl``
     - 33.0 um x 94.21 um
     - 3109 um2
     - gap from PHI2's fall to PHI1's rise with the column's loads, 80 to 150 ps (``signoff/phases.toml``)

The slice is a tile of the core's row (design notes, "Core floorplan"). Its supplies cross it on TopMetal2 (VDD at 4.0 um and VSS at 22.5 um from its foot, 6 um wide), STB and PHI1EB on TopMetal1 (1.64 um), and PD, VINP, VINN, a VSS shield, PHI1 and PHI2 on Metal5, each from edge to edge, so fifteen slices abutted side by side join every shared line. REFP and REFN leave at the top edge toward the ladder, IB and T at the bottom edge toward the bias and the encoder, all on Metal4 and away from the edges. Inside, each net rises on its own Metal4 column to its line; each input and the bias line have only static neighbours, and a VSS column keeps STB from IB and PD. ``signoff/slice_row.toml`` checks three abutted slices (``layout/slice_row.tcl``): drc, lvs against ``spice/slice_row.spice``, and one row on the extracted row, in which the middle slice decides half an LSB either side of its transition every cycle while its neighbours hold half an LSB from theirs (``benches/slice_row/neighbours.sp``). Each phase line carries 9 to 12 fF of wiring a slice, half of what the slice's full-height buses carried before. The slice's decision time at slow misses its own row (0.72 ns against 0.5 ns, listed in ``signoff/pending``).

The ladder lays its sixteen rsil units in folded order along the row (segment 1, 16, 2, 15, ..., 8, 9), each joined to the next of its half over the unit between them, so taps k and 16 - k stand over the pair of slices that use them; each tap's two pins hang on a Metal5 sense line that meets the string at one point, so both slices of a pair see the same point. The decoupling stands above the string as ten 30 um x 6 um MIM units, 1.36 pF at each end, and the power-down switch (eight fingers of 15 um) at the left end over the phases block. The bias places the diode's five units among the fifteen outputs in one row with dummies at both ends, its gate line under the row (14 fF of wiring, about 75 fF with its gates), and its outputs leave at the top in the row's position order. The phases block stands at the row's left end, its line drivers at its right edge on the lines' own layers and heights.

The lines' resistance, which the extraction leaves out, is put in series in the floorplan bench (``benches/floorplan.sp``) from the drawn widths and the kit's high-end sheet and via resistance: PHI1EB reaches the fifteen slices within 0.5 ps, the supplies drop at most 5.6 mV at a slice while the latches decide, and the longest tap line is 10.3 Ohm, each at every corner.

.. image:: slice_layout.png

.. image:: slice_row_layout.png

.. image:: phases_layout.png

.. image:: bias_layout.png

.. image:: ladder_layout.png

Known limits
------------

The bias outputs vary by about 10% over the corners because the outputs' VDS differs from the diode's, and the minimum-length preamp tail copies its diode by its own VDS rather than by its width (81, 97 and 116 uA at slow, typ and fast for 10 uA in). At the slow corner the tail runs at 0.15 to 0.28 V of VDS over mismatch, partly in triode. The preamp's output time constant into the latch is 0.21 to 0.25 ns on the schematic block bench and near 0.34 ns in the extracted slice at typ, so an excursion of the preamp gates shortly before the strobe is still seen by the latch. The ladder switches therefore close before the input switches open (design notes, "Settling before the strobe"). Noise is an estimate: kT/C of the input capacitors and .noise of the comparator in its compare state, both in the model's parameters (Model section), without the latch's noise while it decides. On the drawn phases STB rises 1.58 ns after CLK at slow, 0.08 ns before CLK falls at 300 MS/s, where the plan asks 0.2 ns; the 300 MS/s rows are judged at typ, where the margin is 0.59 ns. The converter's lines between its blocks are ideal nets until the core is drawn; their planned resistance is in the floorplan bench only.

Plots
-----

``doc/plots.py`` draws these and the other plots of this datasheet (timing, offset histogram, model spectrum) from a finished sign-off run. They are from the clean-clone CI run of commit a9f4acc, with every analog block extracted.

.. image:: transfer.png

Codes read from the converter at every code centre, typical corner.

.. image:: linearity.png

DNL and INL from the transition levels of the linearity search, three mismatch samples at each corner.

.. image:: wake.png

D after PD falls at four phases of CLK, typical corner.
