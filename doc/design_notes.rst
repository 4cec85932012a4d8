Design notes
============

Each entry is a failure met while the converter was designed, with its cause and the fix that was kept. Figures of the first cut are from the schematic with estimated wire loads; later figures name their view.

Comparator
----------

Preamp tail at 148 uA instead of 100 uA
   The tail fingers were 1 um wide against a 0.5 um diode, and the minimum-length tail sits at 0.27 to 0.55 V of VDS while its copy sits at 0.12 V. The fingers now match the diode and the ratio is 1:7, which gives 100 uA at the typical corner's own tail VDS. The mirror copies at equal VDS only near the slow corner, so the tail current moves from 86 uA (slow) to 119 uA (fast).

Preamp gain of 3.0 instead of 4
   The pair's output resistance (about 17 kOhm) sits in parallel with the rppd load. The loads were lengthened to use the 0.30 V drop allowed at the slow corner, which gives 3.3 at the typical corner. A longer pair was tried and dropped: at L = 0.18 um the gate capacitance rises to 35 fF, and the attenuation costs more than the gain brings. A gain of 4 is not reached at L = 0.13 um within the slow corner's headroom.

Systematic comparator offset of -10.9 mV
   A NAND SR latch loaded the two StrongARM outputs by an amount that depended on its stored state, which acted as hysteresis. An inverter on each output keeps both loads equal, and a NOR SR latch follows them. The offset with no mismatch is now 0.08 mV.

Latch offset of 7.6 mV with a 2 um2 input pair
   The pair is now 4 um2 and the cross-coupled devices are 2 um / 0.26 um, which gives 5.2 mV over ten samples at the typical corner. Regeneration is slower as a result (0.56 ns for 0.1 mV at typical).

Tracking time constant of 155 ps at the slow corner
   The input switch was widened from 4 um to 6 um, which gives 140 ps.

Offset margin of the comparator
-------------------------------

Offset after auto-zero of 3.7 mV at fast, 4.2 mV on other seeds
   The first cut met offset_az on its 30 sign-off seeds (3.74 mV at fast) but not with margin. The terms inside the slice were found by running the offset bench at fast with mismatch kept in one block and removed from the others (``mm_ok=0`` appended to the other cells' devices in a copy of the netlists, then ``signoff sim signoff/flash4.toml offset --corner fast --samples 30``). The latch alone gave 4.0 mV at the input, the preamp alone 2.0 mV and the sampler alone 0.34 mV. The latch's own offset at fast was 7.6 mV, most of it from the minimum-area NMOS cross pair (7.0 mV with mismatch in that pair alone), and it was divided by a gain of only 3.25 and an attenuation of 0.62. Three changes were recorded, each on the same 30 seeds at fast (schematic):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - offset_az at fast
      * - 1
        - NMOS cascode on the pair, gates on VDD
        - 4.57 mV (the latch term alone fell only from 4.00 to 3.81 mV)
      * - 2
        - cascode, latch pair 16 um / 0.26 um, cross pair 4 um / 0.26 um, precharge 1 um, Cin 75 fF with a 9 um input switch
        - 2.83 mV
      * - 3 (kept)
        - as 2 with rppd loads of 27 um instead of 23 um, latch pair 20 um / 0.26 um in ten fingers and cross pair 5 um / 0.26 um
        - 2.30 mV (1.83 mV typ, 1.49 mV slow)

   The cascode removes the Miller part of the gate capacitance (16.7 fF with it, 14.4 fF without at fast) and raises the gain to 4.4 at fast, and the longer loads raise it further within the slow corner's headroom. The 100-sample run at fast (``signoff sim signoff/flash4.toml offset --corner fast --samples 100``, schematic) gives 2.52 mV. In the clean-clone sign-off run the 30 sign-off seeds give 1.61, 1.85 and 2.24 mV at slow, typ and fast. Power rose from 3.00 to 3.12 mW at typical.

   After the phase drivers and the SR latch were resized and the converter moved to signoff's own extraction of the slice, the same 100-sample command gives 2.33 mV at fast (commit 9215422, with the 6 um ladder switch and the new phases), against the 3.2 mV target. Over those samples the attenuation is 0.66 to 0.69 and the gain at the strobe 3.7 to 4.4.

Latch offset bench read the power-up state of its output
   ``latch_offset`` took the first rise of T as the decision, but T rises from its power-up state within the first nanosecond, so the measure at the ramp's start failed and each sample kept the index that ``vector()`` had put in its slot. Its 5.2 mV was such a figure. The search for the rise now starts after the first period, a sample whose measure fails keeps a marker that ends the run with an error, and the ramp spans +/-30 mV. The bench now runs at the fast corner, where the budget is set.

Settling before the strobe
--------------------------

Transition span 4% short, found at the end codes
   The linearity search at typ without mismatch gave a gain error of -0.58 LSB on the extracted slice, so the top code centres sat only 0.05 to 0.2 LSB inside their transitions and the function row held with little margin. About 1.8% of the 4% shortfall was the reference sources and the ladder's power-down switch; the rest was not traced at first. A Magic extraction of the same GDS by another script, which assigns shared diffusion to other fingers, read 3 to 4 wrong codes at typ, which showed how little margin there was. On signoff's own extraction the gain error was -0.6 to -0.8 LSB at fast and -0.86 to -0.96 LSB at slow with mismatch, and an input alternating between the centres of codes 2 and 13 read 14 for every code-13 sample at slow (design review, D2 and D3).

End transitions set by the preamp's settling at the strobe
   The slice on ideal reference voltages (``signoff sim signoff/slice.toml end_taps``, extracted, no mismatch) transitioned 11.5, 13.9 and 8.7 mV away from slice 8 at the end taps at typ, slow and fast. A transient at typ with slices 1, 8 and 15 each held at its ideal transition shows the mechanism. When PHI1 falls, the input switch's channel charge pulls each far plate down by 110 to 145 mV, by more on the side whose input is higher. PHI2 rose 0.26 ns after PHI1 fell, and the ladder switch had the preamp gates back within 1.2 mV of their settled difference 0.8 ns after CLK. The preamp's output, with a time constant of about 0.34 ns into the latch pair, still carried 30 mV of the excursion when STB rose at 1.05 ns, against a settled difference near zero. The attempts were made first as diagnostics on copies of the end_taps run deck at typ, then drawn:

   .. list-table::
      :header-rows: 1

      * - Change
        - End-tap error
      * - as found
        - 11.5 mV typ, 13.9 mV slow, 8.7 mV fast
      * - PHI2's gate fed from phi1_seed instead of PHI1 (PHI2 75 ps after PHI1 falls), diagnostic
        - 4.75 mV typ
      * - the same with STB 160 ps later, diagnostic
        - 2.93 mV typ
      * - the same with a 4 um ladder switch, diagnostic
        - 3.28 mV typ
      * - PHI2 from the released clock, so that it rises 50 ps before PHI1 falls and after PHI1EB, diagnostic
        - 1.76 mV typ, 2.52 mV slow, 1.00 mV fast
      * - attempt 1: PHI2 from the released clock and a 4 um ladder switch in two fingers, drawn and extracted
        - 0.94 mV typ, 1.17 mV slow, 0.53 mV fast
      * - attempt 1 with the switch's own gates on the bench's PHI2 load (design review, E1)
        - 1.17 mV typ, 1.58 mV slow, 0.64 mV fast
      * - 6 um ladder switch in three fingers, with its gates on the load
        - 1.17 mV typ, 1.35 mV slow, 0.59 mV fast
      * - attempt 2, kept: 6 um ladder switch and a 48 um PHI2 pull-up, so PHI2 closes the switches before PHI1 falls at every corner
        - 0.59 mV typ, 0.70 mV slow, 0.35 mV fast

   The sample is taken when PHI1EB opens the auto-zero switches, and after that the far plate only has to end at the tap, so the input and ladder switches may overlap. The ladder switch then takes over the far plate while the input switch lets go, and the input switch's charge goes into the ladder instead of swinging the preamp gates. The 6 um ladder switch restores the far plate three times as fast as the 2 um one and still fits the drawn slice's switch row (2242 um2, drc and lvs pass). Delaying the strobe was not kept, because it would take the 300 MS/s margin.

Code 13 read as 14 on a large step at slow
   An input alternating between the centres of codes 2 and 13 read 14 for every code-13 sample at slow. The slice alone keeps no measurable memory of its previous sample: with the slice on the end taps (``make block BENCH=az_memory``, extracted slice), its transition after a full-scale sample on the same side lies within 0.37 mV of the one after a mid-code sample at slow, as it was found. What moved the decision was the next input step, which the benches make 0.4 to 0.5 ns after CLK rises, during the decision. It couples into the far plates through the open input switches, and the slow preamp output still carried it at the strobe: a full-scale step during the decision moved the transition by 13.4 mV at slow, 6.7 mV at typ and 1.7 mV at fast. With the ladder switch closing as the input switch opens the far plate is held by the tap when the step comes. On the kept circuit (commit f8decd9) the same bench gives an auto-zero memory of -0.07, -0.07 and 0 mV and a step effect of -3.1, -0.37 and -0.44 mV at slow, typ and fast, and the steps row reads every code at every corner (clean-clone CI run of 9215422). At slow the step effect is larger than with attempt 1 (-1.25 mV), because PHI1 now falls 0.52 ns after CLK and the bench's step at 0.4 to 0.5 ns comes while the input switch is still closing.

Converter span short by the reference sources and the power-down switch
   The 5 Ohm reference sources and the 6 Ohm power-down switch sit in series with the 882 Ohm ladder and shorten its span by 1.8%, 0.25 LSB of gain error on their own. Attempt 2 made the ladder 1.8 kOhm (2 um x 29 um segments) with a 240 um switch, which brought the static span within 0.8% (``make block BENCH=ladder_wake``). The linearity search at typ without mismatch then read a gain error of -0.26 LSB and an INL of 0.10 LSB. The input switches' charge pulls every tap down by up to 69 mV as PHI1 falls, and the doubled ladder resistance doubled the taps' recovery time constant to about 0.23 ns, so the middle taps still sat 3 to 4 mV low at the strobe. That attempt was reverted. Attempt 3, kept: the 882 Ohm ladder with its end segments shortened by the series resistance around them, the top one by the 5 Ohm VREFP source (2 um x 13 um) and the bottom one by the VREFN source and the switch (2 um x 11.4 um). Taps 1 and 15 then sit within 0.6 mV of their ideal levels at every corner (ladder_wake), and the linearity search without mismatch reads a gain error of -0.10 LSB at typ and -0.08 LSB at slow, with an INL of 0.04 LSB (``signoff sim signoff/flash4.toml linearity --corner typ --samples 0 --at fclk=2e8``, extracted slice).

Linearity over 100 samples not finished
   ``signoff sim signoff/flash4.toml linearity --corner fast --samples 100`` was stopped twice. On commit 9215422 it ran samples 1 to 32 (worst DNL 0.256 LSB, worst INL 0.259 LSB). On commit cd63494, after the power-down change, which also changed the mismatch that each seed draws for the slice, it ran samples 1 to 36: the worst DNL is 0.291 LSB and the worst INL 0.268 LSB (sample 12), against the 0.5 LSB limit, and the gain error with mismatch spreads from -0.30 to +0.10 LSB. A linearity run at fast takes about 10 CPU minutes on signoff's extraction, so the 100 samples need about two hours on eight cores. The remaining 64 samples were run at commit dd7074c with another draw, because ``signoff sim`` takes no range of seeds (``signoff sim signoff/flash4.toml linearity --corner fast --samples 64 --seed 1``, seeds 10001 to 10064, on the same core netlists): worst DNL 0.284 LSB (seed 10019) and worst INL 0.290 LSB (seed 10052). Over the 100 samples the worst DNL is 0.291 LSB and the worst INL 0.290 LSB, with mean 0.17 and 0.17 LSB and standard deviation 0.044 and 0.047 LSB, and the gain error spreads from -0.34 to +0.10 LSB. The same run gave DNL 0.032 LSB at 300 MS/s at fast.

Linearity and offset over 100 samples with the drawn blocks
   With every block drawn the mismatch draws change, because each seed's values follow the order of the devices in the netlist. ``signoff sim signoff/flash4.toml linearity --corner fast --samples 100`` at commit f94d808 was stopped after samples 1 to 75, and 25 samples of another draw completed the hundred (``--samples 50 --seed 1``, seeds 10001 to 10025, same netlists; ``signoff sim`` takes no range of seeds, and the slowest runs were posted with ``benches/post/linearity.py`` after the stop). Over the 100 samples, on undamped trap, the worst DNL and INL are both 0.378 LSB (seed 59; 0.304 LSB when that sample is run again on gear and 0.342 LSB on the damped trap that the search now uses), against the 0.5 LSB limit, with mean 0.188 and 0.201 LSB and standard deviation 0.048 and 0.051 LSB; the gain error with mismatch spreads from -0.36 to +0.06 LSB. The offset after auto-zero over 100 samples at fast is 2.56 mV and before auto-zero 8.49 mV (``signoff sim signoff/flash4.toml offset --corner fast --samples 100``, commit 2560ddc). Seed 59 stands 3.9 standard deviations above the mean of the DNL. Its wide step is the last one, from transition 14 to transition 15 (1.38 LSB on undamped trap, 1.30 LSB on gear), with every other step within 0.18 LSB, so in that draw one end comparator sits 11 to 14 mV from its place, four to five times the offset sigma; its cause was not traced further.

Slice layout
------------

First drawn slice three times the planned node capacitance
   The first layout (27 um x 90 um) wired every device through full-width channels. Its extraction gave 13.7 fF of wiring on GP, 30.8 fF on DP with 13.1 fF from DP to DN, and 13 to 20 fF on each latch node. The converter on it gave a systematic offset near -9.5 mV and 10 wrong codes at typ, and the slice's decision time was 1.00 ns against 0.37 ns on the schematic. The second layout puts the auto-zero switches beside the preamp pair, splits each load into three series segments and shields DP from DN, which brings GP to 9.4 fF, DP to 20.2 fF and the DP-DN coupling to 3.1 fF, and the offset at fast to 1.92 mV (30 samples). The latch nodes are still 11 to 22 fF, so the decision time at slow is 1.42 ns.

Extracted converter missed function at typ: phase edges under the column's bus load
   With the second layout in all fifteen positions, function at typ read codes 1 and 10 to 14 one code off toward mid-scale (6 wrong codes), where the schematic read every code. Cause, found by probing the phase lines and slice 15's preamp inputs in the converter at typ (extracted and schematic side by side): each slice added 36 fF of bus wiring to every phase line (15 fF to each neighbouring bus at 0.3 um spacing), so the column loaded each line with 540 fF more than the schematic. PHI1EB reached 96% of VDD 567 ps after CLK (242 ps on the schematic), and the PMOS auto-zero switch, whose channel sits at the preamp's 0.8 V output level, stays on until its gate is within about 0.1 V of VDD, so the sample was still open when the bench's input stepped to the next code 0.4 ns after CLK. PHI2 and STB were late in the same way, so the preamp had not settled when the latch fired. Earlier, moving only the bus-to-bus coupling to ground did not help, because the lines stayed as slow.
   Fix, in two parts: the phase drivers were made about three times stronger (PHI1EB pmos 48 um, PHI1 nmos 18 um, PHI2 pmos 32 um, STB pmos 32 um, with their pre-drivers), which alone left 3 wrong codes at typ, 1 at slow and 4 at fast; and the third layout puts every input and the bias line between static neighbours (VINP beside VSS, VINN beside VDD, IB between VDD and PD) at 0.6 um pitch, which takes the phase lines to 20 to 29 fF a slice and removes the 15 fF from PHI1 to VINP and from VINN to IB. The converter on the third layout reads every code at typ, slow and fast (``signoff sim`` of function with the slice's layout key, each corner). A full ``signoff run`` with the layout key then met every built locked row at every corner on the extracted slice: offset_az 2.45 mV at fast against 2.28 mV for the schematic slice on the same seeds (7% higher), DNL 0.30 and INL 0.37 LSB, wake 14.4 ns, power 3.97 mW at typ (3.12 mW before, about 0.5 mW of it the phase lines' wiring) and pd_current 1.34 uA. The extracted converter then simulated about 2.4 times slower than the schematic one (function at typ: 319 s against 131 s before the driver change), so that run took 54 min on eight cores.

Extracted converter too slow for CI
   Magic writes every finger of a drawn transistor as its own instance, so the extracted slice held 85 transistors where the schematic holds 39, and the column of fifteen ran about twice as slow as the schematic column (function at typ, one run: 251 s against 127 s). Fix: ``layout/merge_fingers.py`` merges the fingers that share gate, bulk, length and both diffusion nets into one instance with the summed width and diffusion and ng set to the finger count (41 transistors), and every capacitor of the extraction is kept. The kit's mismatch scales with the total gate area, so the statistics do not change, only the draws. The configuration also sets KLU as ngspice's matrix solver. On the same function run at typ, KLU alone gave 142 s, merging alone 166 s and both 94 s, each reading the same codes as the unmerged netlist with the default solver (``signoff sim ... function --corner typ`` on copies of one run). The whole ``signoff run signoff/flash4.toml`` with the extracted slice in all fifteen positions then took 18 min 11 s on eight cores (992 s for the specification, 98 s for the planted fault), so the sign-off configuration now simulates the extracted slice.

Merged fingers changed what the kit's model computes
   The merged netlist read the same codes at typ, but it was not the same comparator. The kit's PSP model computes an instance of ng fingers differently from the same fingers one by one: the slice in the offset deck at typ without mismatch read an attenuation Cin/(Cin + Cp) of 0.748 merged against 0.720 on signoff's own extraction (0.704 with ng = 1 forced on the merged netlist), and slice 15 on ideal references transitioned 8.2 mV below its ideal level merged against 12.3 mV on the extraction (design review, D1). ``layout/merge_fingers.py`` was removed, and every converter bench simulates ``build/extracted/slice.spice`` exactly as ``signoff extract signoff/slice.toml slice`` writes it. KLU stays. One run of function at typ takes 138 s of CPU on it (``signoff sim signoff/flash4.toml function --corner typ``), against about 115 s merged.

Planted auto-zero fault not caught on the extracted slice
   With the slice's layout key, the fault sampler_az_crossed was not caught, because its patch crossed the auto-zero switches in the schematic sampler only and the converter simulated the slice extracted from the unchanged layout. The patch now crosses the same switches in ``layout/slice.tcl`` too (the slip carried into the drawing), so the extraction still matches its schematic and function at typ reads 15 wrong codes (``signoff sim`` of function at typ in a patched copy).

Sampler tracking time constant of 221 ps at slow
   The 75 fF Cin slowed the sampler's tracking to 221 ps at slow and 146 ps at typ (``sampler_track``, schematic), against the plan's 150 ps. Most of the time constant is the auto-zero path (PMOS switch and preamp output), so a 14 um input switch gives 210 ps and a 3 um auto-zero switch with it 183 ps. No fix is kept yet, and the case stands in ``signoff/pending``.

Slice decision time row set below the schematic's own figure
   The row slice_decision_time of ``signoff/slice.toml`` was set at 0.5 ns from the typical corner's schematic (0.37 ns). At slow the schematic itself took 0.61 ns, because the larger latch pair and cross pair regenerate more slowly at 1.08 V and 0 C. Three recorded attempts, each from ``signoff run signoff/slice.toml`` on the extracted slice at slow:

   1. Second layout, set inverters 0.3/0.5 um, SR latch 0.4/1 um, driver 0.8/1.5 um: 1.42 ns. Probing the slice alone showed the StrongARM itself deciding in 0.23 ns and the rest in the set inverter (0.25 ns), the SR latch (0.29 and 0.39 ns, the second through two series PMOS) and the driver (0.26 ns), each loading 4 to 5 fF of drawn wiring.
   2. Set inverters 1.0/1.5 um, SR latch 1.0/2.0 um, driver 1.5/2.0 um: 0.86 ns.
   3. Set inverters 1.5/2.0 um, SR latch 2.0/4.0 um, driver 2.5/2.0 um: 0.73 ns at slow, 0.44 ns at typ and 0.31 ns at fast.

   The remaining time is four gate stages after the StrongARM, kept so that the latch outputs see equal loads whatever the stored state. The row stays as set and stands in ``signoff/pending`` with 0.73 ns.

Core floorplan
--------------

The drawn slice was not a tile
   Every bus of the first drawn slice, VDD and VSS included, was one Metal4 line about 0.2 um wide over its 94.2 um height (41 Ohm a slice at 88 mOhm/sq). IB ran through the slice, so stacked slices would have shorted ib1 to ib15, and REFP and REFN left at one height on opposite edges, so slices side by side would have shorted each REFN to the next slice's REFP (design review, F1). With 41.4 Ohm a slice in series in the converter's supplies, fed from slice 1's end at typ, 13 of 18 codes were wrong.
   The core was planned first, as below, and the slice was redrawn as a tile of it. The fifteen slices stand side by side in one row, so every shared line crosses each slice from edge to edge at its own height and abuts the neighbour's. Comparator k takes tap k on its REFP side and tap 16 - k on its REFN side, so comparators k and 16 - k stand side by side and the ladder above them carries both of their taps (folded order, slice 8 at the right end). Every tap line is then about one slice pitch long instead of up to the row's length. The phases block stands at the row's left end and drives the phase lines into it, the inputs enter at the right end, and the bias and the encoder stand below the row.

   ::

        x = -33        0                                                          357 um
          +-----------+----------------------------------------------------------+
          | switch,   |  ladder: decoupling above, rsil units in folded order,   |  19.9 um
          | pins      |  tap pins straight above the slices' REFP and REFN pins  |
          +-----------+----+----+----+----+----+----+-- ... --+----+----+----+---+
          |           |    |    |    |    |    |    |         |    |    |    |   |
   CLK -->|  phases   |  1 | 15 |  2 | 14 |  3 | 13 |   ...   |  7 |  9 |  8 |   |  94.21 um
   PD  -->|  drivers ->  shared lines cross every slice edge to edge          <-- VINP, VINN
          |           |    |    |    |    |    |    |         |    |    |    |   |
          +-----------+----+----+----+----+----+----+-- ... --+----+----+----+---+
                        IB channel: bias outputs in position order to each IB pin
                                   +------+  +------------------+
                                   | bias |  | encoder          |  <-- IBIAS, D[3:0]
                                   +------+  +------------------+

   Lines through the tile, each at its own height and abutting at both edges:

   .. list-table::
      :header-rows: 1

      * - Line
        - Layer
        - Centre height
        - Width
        - Resistance a slice pitch (typical)
      * - VDD
        - TopMetal2
        - 4.0 um
        - 6.0 um
        - 0.044 Ohm
      * - VSS
        - TopMetal2
        - 22.5 um
        - 6.0 um
        - 0.044 Ohm
      * - STB
        - TopMetal1
        - 37.54 um
        - 1.64 um
        - 0.26 Ohm
      * - PD
        - Metal5
        - 55.2 um
        - 1.0 um
        - 2.1 Ohm
      * - PHI1EB
        - TopMetal1
        - 60.3 um
        - 1.64 um
        - 0.26 Ohm
      * - VINP, VINN
        - Metal5
        - 85.6 and 87.6 um
        - 1.5 um
        - 1.4 Ohm
      * - VSS shield
        - Metal5
        - 89.15 um
        - 0.6 um
        -
      * - PHI1, PHI2
        - Metal5
        - 90.7 and 92.7 um
        - 1.5 um
        - 1.4 Ohm

   REFP and REFN leave at the top edge (x = 3.3 and 20.5 um), T and IB at the bottom edge (x = 12.6 and 22.25 um), all on Metal4, so no per-slice pin reaches a neighbour. Inside the slice each net rises on its own Metal4 column to its line, as the buses did before; the supplies reach the latch's tracks through two stacks of 2 x 2 cuts each. ``signoff/slice_row.toml`` checks the tile as three abutted slices (``layout/slice_row.tcl``, drc and lvs against ``spice/slice_row.spice``, and a row of decisions beside switching neighbours). The tile also halved the wiring on each phase line (PHI1 29.3 to 11.6 fF a slice, PHI1EB 22.4 to 9.9 fF, STB 20.9 to 12.1 fF) and on IB (29.9 to 16.8 fF), because the lines no longer run beside each other for the slice's height.

STB beside IB at the tile's foot
   In the first tile each net's Metal4 column ran only between its own tracks, so the VSS column that had shielded IB from STB stopped at the preamp, and IB, which now leaves at the bottom edge, ran beside STB over the latch for 24 um. The extraction put 0.81 fF between them a slice, against 0.06 fF before, on a node of 17 fF that sets the tail current. The shield column now runs down to the strobe's lowest track, which brings it back to 0.04 fF.

Systematic offset and a shorter span with the drawn blocks
   With the slice as a tile and the ladder, bias and phases drawn, comparator 8 shows a systematic offset: the mean over the offset bench's samples is -1.7, -1.0 and -2.9 mV at typ, slow and fast (30 sign-off samples, commit a9f4acc) and -3.6 mV over 100 samples at fast, where it was near zero before; the model's own block simulation of one slice at tap 8 reads -2.3, -1.4 and -3.7 mV. It moves every transition alike and shows as the end points' offset error (-0.08 LSB at fast). The core's span at fast also fell, to a gain error of -0.17 LSB without mismatch against -0.11 LSB with the schematic phases; most of it came with the phases' new PHI1 timing (a copy of the gain-error deck at fast read -0.13 LSB with the new phases and -0.08 LSB with the previous ones, and the static nets' rewiring took it to -0.14 LSB on gear). The model's reference gain comes from the slice on ideal references, which does not show the loss, so model_agreement at fast went from 0.085 to 0.128 LSB against its 0.15 LSB row. Neither cause was traced further; both rows hold, with 0.078 and 0.022 LSB to spare at fast.

Floorplan bench
   ``benches/floorplan.sp`` places the fifteen extracted slices in the row's order with the phases, ladder and bias, and puts in series each line's resistance a slice pitch (the tile's widths and the kit's high-end sheet resistance at every corner: 103 mOhm/sq on Metal3 and Metal5, 21 on TopMetal1, 14.5 on TopMetal2), the via stacks from each line down to the slice (20 Ohm a single via1 to via4 cut, 4 Ohm a TopVia1, 2.2 Ohm a TopVia2) and each tap line from the ladder's tap bar to the slice's pin. The supplies are fed at both ends of the row, the phases drive the phase lines at the left end and the inputs enter at the right end. With the four blocks extracted, PHI1EB's edges reach the fifteen slices within 0.45, 0.44 and 0.50 ps of each other at typ, slow and fast, the largest supply drop at a slice's stacks while the latches decide is 3.8, 2.2 and 5.5 mV, and the longest tap line, a pin across its pair, is 10.3 Ohm (``signoff sim signoff/flash4.toml floorplan --corner typ,slow,fast``). Each is a row of ``signoff/flash4.toml``. The gap from PHI2's fall to PHI1's rise differs by at most 1.8 ps between slices.

Phases, bias and ladder
-----------------------

First phase generator about twice too slow
   Deep chains of small gates sat behind a heavily loaded NOR, so PHI1EB rose 0.45 ns after CLK. Stages were removed (PHI2 and STB now end directly on the clock NAND's output) and the NAND and drivers were enlarged.

Non-overlap that ate the auto-zero phase
   This entry describes the schematic phases before they were drawn; "Gap from PHI2's fall to PHI1's rise outside 80 to 150 ps" below gives the present circuit. On the extracted converter at slow PHI2 fell 0.39 ns after CLK fell, and PHI1 rose only 1.08 ns after it, 0.68 ns of a 2.5 ns track phase (design review, D4). PHI1's interlock took the heavily loaded PHI2 line itself, and two series 8 um PMOS then drove the PHI1EB and PHI1 drivers, whose 8 um and 12 um devices pulled the 0.4 pF and 1 pF lines. The interlock now takes phi2e, a small inverter's copy of PHI2 ahead of its line, the NOR's devices are 24 um and 20 um, the PHI1EB pull-down 16 um, the PHI1 pull-up 80 um with a 16 um pre-driver, and the PHI2 pull-down of 10 um sets the gap. On the column (``make block BENCH=phases_column``, fifteen extracted slices, ladder and bias) PHI1 rises 84, 135 and 56 ps after PHI2 falls at typ, slow and fast, and PHI1EB falls 54, 85 and 38 ps after it. The gap is a chain of gate delays, which spread by a factor of 2.4 from fast to slow, so the plan's 80 to 150 ps cannot hold at all three corners at once: it was set within 150 ps at slow, and at fast it is 56 ps. Both switches that overlap there only join the input to a tap at the start of tracking, which the track phase settles. Sweeping the pull-down gave 123 and 50 ps at slow and fast with 9 um, and 162 and 68 ps with 12 um. At 300 MS/s at slow, outside the specification's corners for that rate, the function bench (``signoff sim signoff/flash4.toml function --corner slow --at fclk=3e8``, commit f8decd9) reads every code after the first, which reads 9 for 8: one error in 18, where before the change it read 1 for the code-0 sample after code 8. The first sample follows the operating point at the start of the run, not a conversion, and the same sample reads correctly at 200 MS/s. The overdrive bench at 300 MS/s at slow read 63 of 64 codes one code toward the previous sample before the change, with the input still 14 mV from its new value when the sample is taken; it was not run again.

Strobe after the 300 MS/s deadline at the slow corner
   STB rose 1.53 ns after CLK at the slow corner, later than 0.2 ns before CLK falls at 300 MS/s. The delay line slows by 1.39 times from typical to slow, more than planned. Its channel length was cut from 0.40 um to 0.36 um, which gives 1.40 ns at slow and 1.00 ns at typical.

Power-down line carried the strobe into the tail currents
   With PD held low by a kit sg13g2_buf_1 in place of an ideal source, PD swung from -0.33 to +0.43 V at each strobe edge at slow, and every preamp's tail-mirror gate with it, because PD ran between STB and IB in the slice's bus stack (design review, D8). The pin now drives one inverter in the phases cell, a 1 um / 4 um inverter (PDC) drives the column and the bias, and a VSS track separates PD from STB in the slice. Its 1 um NMOS gives PDC a slow fall, so the 12.5 fF a slice from PD to IB pulls the tail lines only 0.04 V below VSS at release, against 0.145 V with the pin on the column. On ``signoff sim signoff/flash4.toml device_voltage --corner slow`` (working copy of this change) the pin stays within 3 mV of VSS while the converter runs, slice 1's tail-mirror gate within 0.726 to 0.734 V and the bias gate line within 0.428 to 0.429 V.

Phase-generator nodes beyond the rails
   The device-voltage bench (``benches/device_voltage.py``, the converter at fast through a wake, the overdrive pattern and a return to power-down) found 1.819 V across the PD inverter and 1.62 V on pdb_int, which a 0.5 um / 1 um inverter held against the clock NAND's NMOS at the output side (design review, D7). The fix kept puts pdb_int on the NMOS next to VSS, makes the pin's inverter 2 um / 4 um, and takes phi2e next to the PHI1 NOR's output. Every static control net then stays within 25, 37 and 26 mV of its rail at typ, slow and fast. The worst device voltage is 1.465 V at fast, against 1.32 V, after three recorded attempts, and the row stays in ``signoff/pending``:

   * Every two-input stack with the later input next to the output: 1.760 V. The late inputs are weakly driven (the delay line's end, the release latch's output), and the stack's output now coupled into them through the device next to it, so net19 went to -0.44 V and latch_qb to -0.36 V.
   * Only the PHI1 NOR reordered: 1.533 V, with phi2e pulled to -0.21 V by the same coupling through its 3 um NMOS.
   * phi2e's NMOS at 6 um: 1.468 V. That moved PHI1's rise to 39 ps after PHI2's fall at fast, so the NOR's PMOS went from 24 um to 16 um, which gives 85, 140 and 53 ps at typ, slow and fast (``make block BENCH=phases_column``) and 1.465 V.

   What is left cannot be sized away. Every node that switches overshoots its rail by the charge that its input edge couples through the driving stage's gate-drain capacitance: the PHI2 line, pulled up by 48 um, by 15 mV, the strobe delay line's nodes by about 0.1 V, and the extracted latch's outputs by 0.14 V. Where the device next to the supply in a clocked stack turns off last, its channel charge lifts the floating inner node by about 0.14 V. Since the limit equals the supply at fast, any overshoot misses it. At typ and slow the same bench reads 1.377 and 1.292 V. The kit's own logic misses it the same way: a chain of ``sg13g2_inv_1`` at a fan-out of three, driven by a 100 ps edge at fast (1.32 V, 70 C, ngspice on a deck outside CI), takes its outputs to 1.350 to 1.356 V and to -0.023 to -0.025 V, so the next stage's gate sees 1.356 V. The row is read at its instantaneous worst, and no CMOS stage with a finite gate-drain capacitance meets it.

Ladder decoupling outside the floorplan
   The first drawn ladder placed the two 1.35 pF MIM capacitors, each in two 25 um x 18 um units because the kit's generator allows no side over 30 um, with the switch in a block 126 um wide to the left of the row, where the floorplan leaves only the phases block's 33 um. The capacitors now stand above the string as ten 30 um x 6 um units, five for each end, and only the switch and the pins stay left of the row (7754 um2 against 9457 um2). A first placement 2.7 um above the Metal5 sense lines added up to 0.76 fF to taps 11 to 15 and almost nothing to the others; at 4.2 um the added coupling is 0.17 to 0.43 fF on taps 9 to 15 and at most 0.08 fF on the others. The tap-error row and the ladder's wake are unchanged (``signoff run signoff/ladder.toml``).

Via arrays without cuts
   The ladder's first via arrays were painted as single 0.19 um cut squares, and some of the phases block's via2 strips were 0.19 um wide. Magic's via layers are areas that it fills with cuts at its own pitch and border, so these gave no cuts in the GDS (561 drc errors in the ladder, opens that lvs caught in the phases). Each via is now painted as the area of its whole array, at least 0.2 um wide.

Ladder switch in wide fingers
   The 120 um power-down switch is drawn in eight fingers of 15 um, the widest that the strip allows, against 24 in the schematic before, so the converter simulates eight instances instead of 24. Its resistance at typ is 5.62 Ohm against 6.06 Ohm, which moves tap 1 at slow from 0.57 to 0.30 mV of its ideal level (``make block BENCH=ladder_wake``).

Bias row on the wake, not on the currents
   The extraction adds capacitance only, so the bias's fifteen output currents on it equal the schematic's to five digits, and no DC row could catch a drawing fault. The bias's row holds its wake instead: from the release of PD until every output stays within 5% of the settled mean of the fifteen, each output into a copy of the slice's bias node, the pin fed by a kit NMOS sink (``benches/bias/wake.sp``). The drawn pin line (14 fF, with the diode's units spread over 25 um to match the outputs) deepens the diode loop's ringing at release, to a peak 1.33 times the final current at fast against 1.07 on the schematic, so the row reads 2.16 ns at typ against 0.80 ns on the schematic, inside its 4 ns.

Strobe delay line too slow once drawn
   The first drawing of the phases block put all of a row's NMOS at one end and its PMOS at the other, so each of the seven 0.3 um / 0.6 um delay stages drove about 15 um of track (4 to 6 fF against 3 fF of gate) and the line took longer than half a clock period. Each stage is now a PMOS over its NMOS, wired to the next stage in the gap between them (1.5 fF a node), and the stages' length went from 0.36 um to 0.28 um, which gives STB 1.088 ns after CLK on the row bench at typ against the schematic's 1.087 ns before.

RCLK late under the drawn wiring
   The encoder's clock buffers (0.5 um / 1 um) drove 9.5 fF on their inner node and 6.7 fF on RCLK, so RCLK rose 0.42 ns after CLK on the column at typ and D settled 1.12 ns after its edge. The two inverters are now twice as wide, which gives 0.33 ns, and d_valid_ns reads 0.97, 1.58 and 0.66 ns at typ, slow and fast (``signoff sim signoff/flash4.toml function``), later than the 0.88, 1.43 and 0.62 ns of the schematic phases.

Generated buried layer in the phases block
   One NWell over a row of 1 um PMOS was 3.1 um tall, so the kit's deck generated nBuLay under it and flagged its spacing to the rings of the 0.3 um PMOS beside it. The merged well is drawn only over the first group of PMOS in those rows.

Gap from PHI2's fall to PHI1's rise outside 80 to 150 ps
   With the drawn phases and the tile's lighter lines, the phases' own row read 125, 204 and 84 ps at typ, slow and fast (``signoff sim signoff/phases.toml nonoverlap``): the gap was a chain of gate delays three stages longer than PHI2's own driver, which spreads by 2.4 times over the corners, so no sizing held the window (the entry above records two). Three directions were tried on the schematic, on copies of the row's run deck:

   1. An rppd of 2 um in series with phi2e into the PHI1 NOR: 168, 247 and 122 ps. The resistor's share spreads 1.55 times, because the NOR answers a slow input very differently at each corner, and the NOR's falling output pulled the resistor's far node to -0.43 to -0.68 V.
   2. An rppd of 4 um ahead of the phi2e inverter: 183, 261 and 137 ps, the gate-delay part still too large for any resistor to fit the window.
   3. Kept: PHI1's pre-driver became the upper half of a NAND whose lower input, phi2_rc, is phi2_1 through an rppd of 0.5 um x 4.5 um, and whose clock input is a new inverter of the released clock, so PHI1 falls two stages after clk_int as before while only the NAND and PHI1's driver follow the resistor. A 12 um PMOS on phi2_rc puts the NAND's trip near VDD/2, which cut the spread to about 1.33. The NOR with the phi2e interlock now drives only PHI1EB. Drawn and trimmed so that PHI1EB's rise, PHI2's rise, PHI1's fall and STB's rise after CLK moved by at most 8 ps, the row reads 111, 136 and 92 ps on the extraction, and on the column (``make block BENCH=phases_column``) PHI1 rises 108, 143 and 85 ps after PHI2 falls, with PHI2 still rising 57, 89 and 38 ps before PHI1 falls.

   A wider clk_int PMOS on the way (M25) coupled the clk_int stack's inner node into latch_qb, which dipped to -0.20 V at CLK's rise and took the device-voltage figure from 1.508 to 1.517 V; M25 went back to 8 um and M26 alone was widened.

Static control nets beside clock tracks
   On the first drawn phases the device-voltage bench read its static control nets up to 57 mV from their rails at fast (enable_late 57 mV, enable_3 51 mV), against 26 mV on the schematic and the 50 mV that the design review's D7 asks. The channel packer had put them on tracks beside clk_nand and CLK (1.6 to 2.9 fF each), and latch_q, the release latch's node, on a track between clk_nand and clk_nand_b, so it dipped 135 mV when clk_nand_b rose 60 ps after clk_nand fell. The channels of the first, second and fourth rows now take their tracks in a fixed order that keeps the static nets together and latch_q among them, a VDD track shields pdb_int from clk_nand, and latch_qb's riser no longer runs beside clk_nand's. The largest excursion is 22.5 mV at fast (``signoff sim signoff/flash4.toml device_voltage --corner fast``), and the worst device voltage 1.498 V.

Driver columns' metal3 regions too close
   Each driver column of the phases block lays three metal3 regions side by side over its width (the NMOS sources to the VSS rail, the output, the PMOS sources to the VDD rail), 0.22 um apart. All are wider than 0.39 um and run beside each other for 1.5 to 5.1 um, where the kit's M3.e asks 0.24 um: sixteen spaces, two in each column. The sign-off's drc passed them, because the kit's KLayout deck's M3.e separation check returns none of them; a plain metal3 space check with a projection over 1.0 um finds all sixteen. The regions are now 0.25 um apart, and that check reads none on metal2 to metal5 (``signoff run signoff/phases.toml``, SIGNOFF PASS, commit 28a463b).

Encoder
-------

D0 valid 1.07 ns after RCLK at the typical corner
   The code outputs were taken from inside the Gray-to-binary XOR chain, each with 25 fF of load. A buffer on each output, placed by a wrapper module before mapping, brings it to 0.69 ns at typical and 1.11 ns at slow.

Cell pins in the wrong order in the gate netlist
   Yosys's SPICE writer orders a cell's pins by its own view of the library, which differs from the kit's subcircuits (a221oi, dfrbpq). The netlist is now written from Yosys's JSON by pin name, against the kit's own subcircuit lines.

Clear released near an RCLK edge
   PD releases rst_n asynchronously, and a release swept across one clock period on the phases cell with the column's phase loads (``make block BENCH=phases_rstb``) lets RSTB rise as little as 0.29 ns before the first RCLK edge at fast (0.42 ns at typ, 0.69 ns at slow). That is within the recovery window of the Gray register's flip-flops behind their clear tree, so the first edge after a release could leave the register metastable. The register's clear now comes from a release flip-flop on RCLK, which rst_n clears and the next RCLK edge sets, so only that flip-flop sees the asynchronous edge and a miss there delays the first conversion by one clock. The first edge after release took the SR latches' held state before and now leaves D at 0, so the first conversion still appears on the second edge (wake at typ 12.94 ns against 12.93 ns, ``signoff sim signoff/flash4.toml wake --corner typ``).

Double bubbles far from the transition
   Two neighbouring levels flipped at levels 7 and 8 or 8 and 9 leave a run that sets the Gray MSB, so code 0 reads as 15 and code 15 as 0. A three-input vote cannot remove a double bubble, so the encoder bench reports them apart with the code error of each (122 of 182 give a wrong code, the worst by 15 LSB), and those beside the transition give 1 to 3 LSB.

Icarus and the kit's cell models
   Icarus prints 68 notices that it does not support ifnone with an edge-sensitive path in the kit's cell models and exits 0, and the gate netlist then simulates at zero delay. A compile piped into another command lost its exit status and made a missing output look like a compile error, so the encoder benches write the compiler's output to a log and judge its exit code.

Restarting RCLK in the encoder bench
   Enabling the gated RCLK on the same timestep as a falling clock edge raced into a false rising edge in Icarus. The benches change the enable only after the falling edge.

Power grid of the routed encoder
   The platform's grid rings the core on TopMetal1 and TopMetal2 and needs a core about 80 um wide (PDN-0185 at 46.6 um). The encoder has its own grid in ``flow/pdn.tcl``: Metal1 rails and Metal4 stripes, which are also its supply pins.

300 MHz report read at 200 MHz
   The flow runs the report hook inside a procedure, so the 300 MHz period was set as a local variable while the SDC is read at global level, and the report came back with an empty clock group. The period is now a global variable, and the report parser fails on an empty path group.

Model
-----

Tap list as a string parameter
   Icarus 13 takes neither packed nor unpacked array parameters and passes no string-typed parameter down the hierarchy. The ladder taps are an untyped string parameter in volts, tap 1 first, read with ``$sscanf``, and a missing or extra tap stops the run.

Noise operating point with the auto-zero switches open
   With the switches open, leakage set the preamp gates to 0.56 V instead of the 0.86 V auto-zero level at typ. Holding PHI1EB at VDD/2 kept the switches weakly on, but at fast they conducted and the gain read 0.064. The noise deck now finds the auto-zero level with the switches half on and then sets PHI1EB 50 mV below it (about 1e8 ohm), so the gates sit within 0.1 mV of the preamp output and the gain at fast reads 2.99. Noise is integrated from fclk/2 upward, because auto-zero cancels slower noise. The figure leaves out the latch's noise while it decides and the noise stored when auto-zero opens, and it is an estimate from .noise.

Plot names in ngspice
   ngspice numbers its plots for each run (ac2, noise3), so ``setplot noise2`` picked the wrong one. The noise deck reads the current plot and passes the gain on through a shell variable.

Agreement search cost
   On gear, the four passes of the agreement search took 450 CPU s at typ. With trap and a 1 ns step limit, as in gain_error, they take 331 s; six of the fifteen levels moved by one 0.02 LSB step and the largest difference went from 0.065 to 0.055 LSB.

Benches
-------

Benches ran at twice their CPU budget
   The first function run took 3.1 s of CPU for each simulated ns. An output step of 20 ps also capped ngspice's internal step, and the global reltol of 1e-4 doubled the work again. With a 100 ps output step and the default tolerance the function bench takes 1.2 s/ns. The linearity search at the default tolerance found the same fifteen levels as at reltol = 1e-4, but for one level one 0.02 LSB step apart, in 274 s of CPU instead of 585 s (core at typical, no mismatch, ngspice run on copies of the sign-off deck outside CI). The offset search keeps reltol = 1e-4 in its own deck, because it resolves 0.16 mV at the comparator input.

Four wrong codes at the slow corner
   The function bench first read D 1.2 ns after the clock edge that follows each sample, the plan's output time. At the slow corner RCLK rises 0.30 ns after CLK and D0 settles 1.01 ns after that, so codes whose D0 falls (4, 8, 12 and the first 8) were read as the next code up. The benches now read D 0.2 ns before the next rising edge of CLK, where the read channel's register captures it, and the function bench reports the latest settling of D after its edge as d_valid_ns (1.32 ns at the slow corner). The plan's 1 ns output time is not met at the slow corner.

Offset runs void at the slow corner
   Two to four of the thirty mismatch samples at the slow corner stopped with "Transient op failed, timestep too small". The first plain Newton step of the operating point diverged to NaN on every node, and gmin and source stepping then started from that point and failed too. A shunt resistor and a node set on the SR latch each moved the failures to other samples. With ``noopiter`` the operating point starts with gmin stepping, and all thirty samples converge. Each search run now also stops the deck when ngspice returns no data, instead of searching on with stale figures.

Planted fault not caught with one switch crossed
   A first planted fault tied only the VINP-side auto-zero switch to the opposite output. Both preamp gates then settle on the same drain in auto-zero, so the stored differential is still zero and the converter converts every code centre without mismatch (function_typ passed on the patched copy). Its effect is that the preamp's offset is no longer cancelled. The planted fault now crosses both switches, which cross-couples the preamp in auto-zero.

Sign-off over the two-core CPU budget
   A whole sign-off took about 246 CPU minutes as timed bench by bench on a loaded machine, against the 180 minutes that keep CI within two hours on two cores. The benches that decide by codes or by a settled level ran on gear with their 100 ps output step capping ngspice's internal step. Function, overdrive, wake, steps and gain_error now run on trap with a 1 ns step limit, and wake records eight codes after 25 ns: every code is unchanged at typ, slow and fast, wake moves by at most 0.01 ns, gain_error's fast level 15 by one search step, and d_valid_ns at slow reads 0.04 ns later (1.455 to 1.499 ns, run side by side with the previous benches). Trap raised the power-down current by 60% at typ and 9% at fast, so pd_current, offset and linearity stay on gear. On gear, a doubled trtol with a 1 ns step cut linearity by a third, but it loosens the tolerance of the figure it decides and was not kept, and the 1 ns step alone made it no faster. The clean-clone run of commit b052f65 took 243 CPU minutes, still over the budget (``signoff/pending``). With the model, encoder and flow benches, the clean-clone run of commit 0fcd6b8 took 256 CPU minutes and 35 min 35 s on eight cores, of which linearity took about 106 CPU minutes; the agreement search, a bisection like linearity's, runs on trap with a 1 ns step and a ±0.16 LSB window in four passes, because it has no mismatch.

Linearity search stopped at the strobe
   After the phases' metal3 gaps were widened, the clean-clone CI run of commit 28a463b stopped in the linearity search at typ, mismatch sample 2, with a time step too small 1.18 ns after CLK rose, while the latches decided; the run gave no value. Outside CI the stop followed neither the method nor the sample: trap at xmu 0.45 and 0.40 and gear each stopped in some sample, and another solver, more iterations, a larger gmin, a shunt resistance, a 10 uV vntol, a 10 pA abstol or a Norton clock source did not cure every case. Only a looser Newton current tolerance let every case finish: at 100 pA (``abstol=1e-10`` in ``benches/linearity.sp``, 0.07 uV on a 75 fF input capacitor over a 50 ps step) every stop tried finished, all nine samples at typ, slow and fast finished, and every level lies within one search step of the level found at 1 pA on the eight samples that ran both ways (extracted blocks, ``signoff sim signoff/flash4.toml linearity``, commit 594d9c8). The deeper cause inside the simulation was not traced.

Sign-off over 150 CPU minutes with the drawn blocks
   The drawn blocks add three configurations and the floorplan bench, and every converter run now simulates the phases' 117 extracted transistors, the ladder's and the bias's, against 105 instances in their schematics. Time is almost all in device evaluation: on function at typ, ngspice spent 113 of 124 s loading the matrix, 4.3 Newton iterations for each of 2089 time points with about 2100 PSP instances (``rusage all``). Measured again at the start of the drawing work (``python3 doc/bench_cost.py build/cost``, one bench a core at once), linearity took 641 CPU s a run, offset 25 s a run, overdrive 533, steps 497, wake 401 and agreement 393 s a run. Each attempt below was checked side by side with the deck it replaces, on the same netlists:

   1. Kept: the linearity search on trap with a 1 ns step limit at 200 MS/s. Without mismatch every transition stays within one search step (0.02 LSB) of gear's at typ, slow and fast, DNL and INL move by at most 0.0015 LSB, and a run takes 421, 420 and 437 s against 779, 701 and 740 s on gear. Trap alone (100 ps step limit) took 549, 528 and 572 s. The 300 MS/s run stays on gear, where trap moved a transition by two steps. In the first clean-clone run with every block drawn (commit 3465839) undamped trap stopped with a time step too small at the strobe in two of the nine linearity runs and in gain_error at fast, and on the 100-sample draw it had moved sample 59's transition 15 at fast by three steps against gear. Both searches now damp trap slightly (``xmu=0.45`` against 0.5): the stopped runs complete, and on typ sample 1 and fast sample 59 every transition lies within one step of gear's (fast sample 59: DNL 0.342 LSB against 0.304 on gear and 0.378 on undamped trap), in 399 and 382 s against 528 and 526 s on gear.
   2. Kept: the offset search alters its two input sources and runs again instead of changing a parameter and resetting, so ngspice no longer parses the netlist for each of its nine or so trials. Sample 1 at fast gives the same offset, raw offset, gain and attenuation to the printed digit in 13.3 s against 16.8 s. Trap in the offset search was tried and not kept: on the same 30 samples at fast it moved single offsets by up to 11 search steps (1.7 mV), mostly the same way.
   3. Not kept: looser tolerances on the code benches. On function at typ a trtol of 14 or a reltol of 2e-3 cut the run by 12% with every code unchanged, but d_valid_ns moved from 0.885 to 0.914 ns and the input kick by up to 7.5 mV; abstol 1e-10 with vntol 1e-5 moved nothing and saved nothing. The clean-clone run of commit a9f4acc, with every block drawn, took 211.5 CPU minutes and 30 min 44 s on eight cores (``/usr/bin/time -v bash .ci/run``), still over the 150 CPU minutes, so the CI time stays in ``signoff/pending``; the README's cost table gives each bench's share.

Offset sigma up by a third on the same seeds
   After the power-down change the 30-sample offset after auto-zero read 2.28, 1.95 and 2.71 mV at typ, slow and fast, against 1.62, 1.38 and 1.99 mV before, and the offset before auto-zero rose by the same ratio at every corner. The cause is the draw, not the comparator: the kit buffer on PD and the two new phases devices come before the slice in the netlist, so each seed now gives the slice's transistors other mismatch values. The per-sample offsets before auto-zero at typ correlate by 0.31 with those of the previous run, and after auto-zero by 0.06. Over 100 samples at fast (``signoff sim signoff/flash4.toml offset --corner fast --samples 100``, commit cd63494) the offset after auto-zero is 2.47 mV, against 2.33 mV over 100 samples before the change.

Corner crossings
----------------

The crossings that the specification's ranges allow were run on the schematic with ``signoff sim`` and ``make block``, outside CI. Their table, with the command for each run, is kept in ``doc/crossings.rst`` and included here.

.. include:: crossings.rst
