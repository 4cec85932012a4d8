Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand. They worked concrete cases through it by reading and arithmetic and reported the faults that they could show. Each fault was fixed in the plan before design work, and each is covered by a bench or a run of the project. A second reading of the plan later added case S1. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Comparator 8 at +18.75 mV with the latch outputs crossed: the sampler gives -15.9 mV at the preamp inputs, the preamp inverts it to +64 mV, and a crossed latch then reads T8 = 0, so every code is wrong.
     - high
     - The sign chain is fixed: the sampler inverts, the preamp inverts, the latch is wired straight.
     - ``function`` at every code centre (function_typ and function); ``benches/blocks/slice_sign.sp`` at +/-1 LSB around one transition
   * - R2
     - ff, 1.32 V, 70 C, PD high: the bench's NMOS sink stays biased and draws 25 uA from VDD through a bias line that is pulled up.
     - high
     - A switch between IBIAS and the gate line opens in power-down; only the line is pulled up and the pin is pulled to VSS, so the sink starves.
     - ``pd_current`` with the sink biased throughout (it prints ``sink_ua`` beside ``idd_ua``)
   * - R3
     - ff, PD high, CLK at 200 MHz: a latch clock gate takes 18.3 fJ a cycle, 2.8 uA from VDD before leakage.
     - high
     - CLK first meets a static NAND2 with PD inverted, CLK on the transistor next to VSS, and the release latch sits behind it.
     - ``pd_current`` with CLK running at 200 MHz
   * - R4
     - ss, 1.08 V, 0 C, release after a long sleep: a 0.4 pF bias line slewed by 25 uA and 80 fF tail gates charged by 10 uA put the first valid code at 22 to 27 ns.
     - high
     - IBIAS of 50 uA, a gate line under 90 fF, minimum-length tails with the diode drain at the tail's VDS, tail-gate nodes under 25 fF and local diode nodes clamped in power-down.
     - ``wake`` from the DC power-down state at four release phases 1.25 ns apart, at every corner
   * - R5
     - The Gray register had no reset, so D kept its code through power-down and a wake bench with an unchanged input read about 0 ns whatever the analog did.
     - high
     - PD clears the Gray register asynchronously, so D reads 0 in power-down.
     - ``wake`` with the input at code 10, which is neither end of the range nor the cleared code, and D correct for eight cycles; encoder_reset in Icarus is still open
   * - R6
     - ss, 1.08 V, 0 C, rppd wcs: a 0.8 V output common mode at 50 uA a side needs 8.76 kOhm and leaves 1.16 V of stack in a 1.08 V supply, so the tail falls into triode.
     - high
     - Load drop at most 0.30 V at the slow corner, pair at L = 0.13 um near gm/Id = 15, tail VDS of 0.10 V.
     - ``az_loop`` and ``function`` at the slow corner; ``offset`` prints ``az_level_v`` and ``tail_vds_v``
   * - R7
     - ff, 70 C: an attenuation of 0.78 and a gain of 3.3 give 3.65 mV of offset sigma, inside the standard error of a 30-sample sigma from the 4 mV limit.
     - high
     - The budget is set at the fast corner with a latch offset sigma under 5 mV, 2.7 mV in all.
     - ``offset`` (offset_az) at every corner, 30 samples each
   * - R8
     - CI time: linearity at 8 passes of 15 cycles and the fault reruns came to about 345 CPU minutes, beyond two cores in 120 minutes.
     - high
     - Six passes from +/-0.64 LSB, faults aimed at short benches, and a CPU budget for each bench.
     - CPU seconds per run of each bench, recorded in the README
   * - R9
     - A swap of taps t5 and t6 costs about 0.31 bit, so the planted ladder fault might leave ENOB near 3.6 and go uncaught.
     - medium
     - The planted ladder fault swaps t4 and t6, about 0.8 bit.
     - enob through the model's taps, once the model is built (open in ``signoff/pending``)
   * - R10
     - 300 MS/s at the slow corner: a strobe at 1.4 ns after CLK rose came after CLK fell.
     - low
     - Strobe at 1.1 ns typical and at least 0.2 ns before CLK falls at 300 MS/s at the slow corner.
     - dnl_300 and overdrive_300
   * - S1
     - The linearity search starts at +/-0.64 LSB and stops at its range limit. A layout asymmetry that moves every level by +0.4 LSB, with comparator 8 a further 0.55 LSB high, leaves a true DNL and INL of 0.55 LSB, but the search stops at +0.64 LSB and reports 0.24 LSB. With every latch stuck at 0, every search ends at the limit and DNL reads 0.
     - high
     - A search end counts only once a trial has landed on that side of the transition. A search that never saw one side is widened by 1.28 LSB on that side and searched again, up to 3.2 LSB from the ideal level; a transition still not bracketed ends the run with an error, so no figure is printed. The offset search follows the same rule.
     - ``linearity`` and ``offset``; ``tests/test_linearity_search.py`` runs the linearity search in ngspice against ideal comparators with levels moved by +0.3, +0.8, +2.1 and -1.3 LSB (found within 0.03 LSB), by +5.3 LSB and with every latch stuck at 0 (the run fails and prints no level)

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, run whole on a clean clone, and run on cases outside its own benches: mismatch seeds that sign-off never uses and the converter at seven corner crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - offset_az at fast was 3.74 mV on the 30 sign-off seeds and 4.24 and 4.69 mV on two other sets of 30 seeds (schematic), so the design's sigma was near 4.2 mV against 4 mV before layout. Cp was 24 to 30 fF, about half of it Miller capacitance, and the latch offset was taken over a gain of 3.1 to 3.3.
     - high
     - The comparator was redesigned with its terms measured (see the design notes): a cascode on the pair, longer loads, a 75 fF Cin and a larger latch pair and cross pair. offset_az at fast is 2.24 mV on the sign-off seeds in the clean-clone sign-off run and 2.52 mV over 100 samples (schematic).
     - ``offset`` at every corner on the extracted slice; the 100-sample run at fast recorded in the design notes
   * - C2
     - The leaf schematics were written by a script as grids of devices with a label on each pin and no wires, so none could be read as a circuit.
     - high
     - Every leaf cell is drawn in xschem with wires and the script is gone. ``make render`` draws them to build/render.
     - the rendered schematics; the drawn sampler carries the planted fault ``sampler_az_crossed``
   * - C3
     - The overdrive bench alternated +full scale and mid-code only, so comparators 1 to 7 never recovered from a negative overdrive.
     - medium
     - Within the 64 cycles the input now runs +full scale, -0.5 LSB, -full scale, +0.5 LSB.
     - ``overdrive`` at every corner
   * - C4
     - No block bench had run at the crossings of the specification's ranges.
     - medium
     - Each block's shortest bench and the offset bench were run at seven crossings.
     - the crossings table in ``doc/crossings.rst``

Review of the revised comparator
--------------------------------

The revised comparator section (cascoded preamp, 75 fF Cin, larger latch) was read against the specification alone, with schematic simulations of a slice rebuilt from its device table at the worst corner of each case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - K1
     - Kickback of the 20 um x 0.26 um latch pair at fast: within 60 ps of STB the common mode of DP and DN falls from 0.95 V to 0.63 V and their difference from -56.5 mV to -18.6 mV, so the latch regenerates from a third of the settled signal. At slow the cascode is left with 0.07 V of VDS for about 100 ps.
     - medium
     - None in the circuit. The latch term measured inside the slice (mismatch in the latch alone, 1.42 mV at the input at fast) agrees with the latch's own offset over the gain at the strobe (1.38 mV), so the kickback does not cost offset margin. Every decision of the benches is correct.
     - ``offset`` and ``linearity`` at every corner; the confined mismatch runs in the design notes
   * - K2
     - The offset budget does not close: the block terms give 1.92 mV at the input at fast against 2.30 mV measured on the design's first run, and the latch's mean of -3.4 mV is systematic.
     - low
     - The terms inside the slice were measured with mismatch confined to one block at a time (latch 1.42 mV, preamp 1.60 mV, sampler 0.25 mV, 2.15 mV in quadrature). The preamp term is larger in place because the tail mirror's mismatch moves the operating point and the gain with it. The figure before auto-zero is reported as offset_raw.
     - ``offset``; the datasheet's offset table
   * - K3
     - If STB kept toggling in power-down, each latch would fire with DP = DN = VDD and fifteen slices would draw 0.8 mA at fast.
     - high if the strobe ran, none as built
     - The phase generator blocks CLK at a static NAND2 in power-down, so STB stays low.
     - ``pd_current`` with CLK running at the fast corner
   * - K4
     - The preamp output time constant into the latch is 0.19 to 0.23 ns, not the 0.12 to 0.15 ns first stated, so the preamp is 93% settled at the strobe at fast.
     - low
     - The datasheet gives the block bench's figures (0.21 ns fast, 0.23 ns typ, 0.25 ns slow). The gain at the strobe is measured by the offset bench.
     - ``preamp_dc`` block bench; ``offset`` prints gain_strobe
   * - K5
     - The minimum-length tail mirror does not copy 1:7: for 10 uA in, the tail carries 81, 97 and 116 uA at slow, typ and fast, set by its VDS, and at slow the tail is in triode (VDS 0.18 V against 0.21 V needed).
     - low
     - None. The short tail keeps the tail-gate node small for the wake. The spread of the auto-zero level that follows is printed by the offset bench, and function, offset and linearity hold at slow.
     - ``offset`` prints az_level_v and tail_vds_v at every corner

Review of the drawn slice
-------------------------

The converter with the drawn slice in all fifteen positions was run whole on a clean clone, read as netlists and waveforms, and run on cases outside its own benches: the slice alone on ideal reference voltages, diagnostic changes of its strobe and switches, signoff's own extraction in place of the merged one, mismatch seeds that signoff never uses, a transistor sine near Nyquist at three corners, the function bench at seven crossings, clock stops, and power-down in mid-conversion.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - The converter simulated a netlist that was not the extraction. With each transistor's fingers merged into one instance, the kit's PSP model gave the slice at typ an attenuation of 0.748 against 0.720 on ``signoff extract``'s own netlist, and slice 15 on ideal references transitioned 8.2 mV low against 12.3 mV. The same codes at typ did not show it.
     - high
     - ``layout/merge_fingers.py`` is removed, and every converter bench simulates signoff's extraction unchanged. Every figure that came from the merged netlist was run again, except the 100-sample linearity run at fast, of which samples 1 to 32 were run (design notes).
     - every converter row; the README's results table and the datasheet
   * - D2
     - The end transitions were set by the settling at the strobe. On ideal references slice 15 transitioned 12.0 mV low and slice 1 10.8 mV high against 0.6 mV for slice 8 at typ (13.9 mV apart at slow). The input switch's charge kicks the far plates by 110 to 145 mV as PHI1 falls, PHI2 restored them late, and the preamp output, with a time constant near 0.34 ns, still carried the excursion at the strobe. With the ladder's 1.8% of series resistance the converter's gain error was -0.6 to -0.96 LSB with mismatch, and the end code centres sat within about 0.05 LSB of their transitions.
     - high
     - PHI2 is taken from the released clock, so a 6 um ladder switch takes each far plate as the input switch lets go, after PHI1EB has taken the sample. The ladder's end segments are shortened by the 5 Ohm reference sources and the power-down switch. The end-tap error is 0.59, 0.70 and 0.35 mV at typ, slow and fast (``signoff sim signoff/slice.toml end_taps``).
     - ``end_tap_error`` in ``signoff/slice.toml``; ``gain_error`` at every corner in ``signoff/flash4.toml``
   * - D3
     - An input that alternates each cycle between the centres of codes 2 and 13 read 14 for every code-13 sample at slow (10 errors in 18). Transition 14 sat about 0.4 LSB low (D2), and the previous sample's 11 LSB overdrive took the rest of the margin.
     - high
     - D2's fix, and a steps bench: for each transition, the code just below it follows code 0 and the code just above it follows code 15, and no code error is allowed. The auto-zero memory is measured on the slice alone.
     - ``steps`` at every corner; ``make block BENCH=az_memory``
   * - D4
     - The non-overlap ate the auto-zero phase. At slow on the converter PHI2 fell 0.39 ns after CLK fell and PHI1 rose 1.08 ns after it, 0.68 ns from the end of compare to the start of tracking against 80 to 150 ps planned. At 300 MS/s at slow the function bench read code 1 for the code-0 sample after code 8.
     - low for the stretch rows, and it shortens the auto-zero phase behind D3
     - PHI1's interlock is taken from a copy of PHI2 ahead of its line, with stronger PHI1 and PHI1EB drivers. PHI1 then rose 84, 135 and 56 ps after PHI2 fell at typ, slow and fast, under the plan's 80 ps at fast, because a chain of gate delays spreads by 2.4 times between the corners. Once the phases were drawn, PHI1's rise was timed by an rppd delay from phi2_1 into a NAND, which holds 108, 143 and 85 ps on the column and 111, 136 and 92 ps on the phases' own row (design notes).
     - ``phases_nonoverlap`` in ``signoff/phases.toml`` at every corner; ``make block BENCH=phases_column``; a function run at 300 MS/s at slow, recorded in the design notes
   * - D5
     - Project files credited runs and schematics to manual work instead of naming what ran and with which command.
     - low
     - The files say what ran, with which command, and that the schematics are drawn in xschem rather than generated.
     - reading the documents
   * - D6
     - ``signoff/flash4.toml`` sets KLU for every bench, and ngspice refuses .noise under KLU.
     - medium
     - A deck that runs .noise adds ``.option sparse``, which overrides the configuration's KLU. No deck of the converter runs .noise yet.
     - the model's noise bench, when it is built

Review of the settling change
-----------------------------

The change that lets the ladder switch close as the input switch opens (PHI2 from the released clock, a wider ladder switch, the ladder's shortened end segments) was read against the specification and the plan and run on the extracted converter at the corners and crossings, with the release of power-down swept across the clock's phase.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - The end-tap bench loaded PHI2 with the gates of the old 2 um ladder switches. With the gates of the wider switch the slice at slow read 1.52 mV against the 1.5 mV row, 1.88 mV at fs_cold_low.
     - medium
     - The slice benches load PHI2 with the switch's own gates. The ladder switch grew to 6 um and the PHI2 pull-up to 48 um, which gives 0.59, 0.70 and 0.35 mV at typ, slow and fast.
     - ``end_tap_error`` in ``signoff/slice.toml``
   * - E2
     - The auto-zero switch is off before the ladder switch conducts by a race of gate delays, not by an interlock: from the kit's DC curves applied to the converter's phase waveforms, the margin is 78 ps at slow, 24 ps at typ and about 1 ps at fast. Where the order reverses, the far plate is already moving toward the tap while the preamp is still closed, which scales the stored difference by a fraction and moves no transition.
     - low
     - None. An interlock on PHI1EB would put PHI2 after PHI1's fall and undo the settling gain (4.75 mV of end-tap error at typ in the design notes). The measured effect at fast is an end-tap error of 0.35 mV and a gain error within the row.
     - ``end_tap_error`` and ``gain_error`` at fast
   * - E3
     - The ladder's end segments are trimmed for 5 Ohm reference sources, and the datasheet gave no source resistance. The ladder alone moves by about 0.016 LSB of gain error for each ohm on one pin, so a source of 7 to 8 Ohm on each pin would take the gain error past 0.25 LSB.
     - low
     - The datasheet states 5 Ohm per reference pin as an operating condition, with the sensitivity.
     - the datasheet's reference section
   * - E4
     - The datasheet, its timing table and the decide bench's phase sources described the old order, PHI1 opening before PHI2 closes.
     - low
     - The datasheet's operation text and timing table follow the new order, and ``benches/fixture/slice_drive.spice`` raises PHI2 between PHI1EB and PHI1.
     - ``decide`` in ``signoff/slice.toml``; reading the datasheet

Review of the power-down path
-----------------------------

The converter's netlists were read again, and copies of the sign-off decks were run on signoff's own extraction with PD driven from a kit buffer in place of an ideal source, looking at the voltage across every device in the phases cell and at PD, IB and the bias gate line through each cycle.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D7
     - Control nodes of the phase generator left the rails. At fast the inverted power-down line pdb_int swung from 1.04 to 1.59 V every cycle: it was held by a 0.5 um / 1 um inverter and gated the clock NAND's 8 um NMOS at the output side, whose source and drain swing with CLK. That put 1.59 V across the gate oxide of the gates it drives. In the PHI1 NOR the node between the two PMOS held 1.51 V for a large part of each cycle, and the strobe delay line's nodes swung about 0.1 V beyond both rails.
     - high
     - The PD pin drives one 2 um / 4 um inverter, the clock NAND takes pdb_int on the NMOS next to VSS, and the PHI1 NOR takes phi2e, the later of its inputs at the clock's rise, next to its output, so its inner node is drained rather than left floating at VDD. Every static control net now stays within 25, 37 and 26 mV of its rail at typ, slow and fast. A device-voltage row of the project's own reads the worst gate-source, gate-drain and drain-source voltage of every thin-oxide transistor in the phases, bias and ladder blocks and in slice 1. It was 1.465 V at fast against 1.819 V before (1.498 V on the drawn phases, whose static nets stay within 22.5 mV), and it stays unmet: every switching node overshoots its rail by the Miller charge of its input edge (the 48 um-driven PHI2 line by 15 mV, the delay line by about 0.1 V, the extracted latch's outputs by 0.14 V), and clocked stacks still lift their inner node by about 0.14 V (design notes).
     - ``device_voltage`` (``static_excursion_mv`` and ``device_max_v``) at fast in ``signoff/flash4.toml``, listed in ``signoff/pending``
   * - D8
     - PD picked up the strobe and carried it into every tail current. In the slice's bus stack PD ran between STB and IB, 11.7 fF to STB and 12.2 fF to IB a slice, 176 fF from STB to PD over the column. With a kit sg13g2_buf_1 holding PD low at slow, PD swung from -0.33 to +0.43 V at each strobe edge, every preamp's tail-mirror gate moved from 0.59 to 0.84 V and the bias gate line from 0.410 to 0.446 V. Every converter bench tied PD to an ideal 0 V source, so it never showed.
     - high
     - The column and the bias take PDC, a 1 um / 4 um inverter's copy of PD inside the phases cell, not the pin. In the slice a VSS track runs between PD and STB, so PD's neighbours are IB and VSS and IB's are VDD and PD (PD to STB 0.02 fF a slice). Every converter bench, pd_current and wake drive the pin from a kit sg13g2_buf_1 on the bench supply (``benches/fixture/pins.spice``). At slow the pin now stays within 3 mV of VSS while the converter runs, the tail-mirror gate of slice 1 within 0.726 to 0.734 V and the bias gate line within 0.428 to 0.429 V.
     - every converter bench; ``device_voltage`` at fast; the slow run of the same bench recorded in the design notes
   * - D9
     - The datasheet's timing table and the 300 MS/s strobe margin came from the block bench phases_timing, which loads each phase line with 100 fF. At slow PHI2 rose 0.65 ns after CLK there and 0.81 ns in the converter, STB 1.40 and 1.48 ns.
     - medium
     - The table is taken from the converter's own column, fifteen extracted slices with the ladder and bias (``make block BENCH=phases_column``), at every corner, and names its commit. The strobe rises 0.17 ns before CLK falls at 300 MS/s at slow there.
     - ``make block BENCH=phases_column CORNER=slow`` (and typ, fast), read for the datasheet

Review of the completed specification
-------------------------------------

Every row of the specification was built when the converter was run whole on a clean clone (``.ci/run`` of f636d21, eight cores: exit 0 in 36 min 8 s and 256 CPU minutes) and checked on cases outside its own benches: held-out offset and linearity seeds, a transistor sine near Nyquist at three corners, far-pair steps and the function bench at seven crossings. One fresh reviewer read the netlists and waveforms and ran copies of the sign-off decks with the slice's bus resistance added.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - The drawn slice was not a tile. Every bus, VDD and VSS included, was one 0.2 um Metal4 line over the slice's 94.2 um (41 Ohm a slice); IB ran through the slice, so stacked slices would short ib1 to ib15, and REFP and REFN left at one height on opposite edges, so abutted slices would short each REFN to the next REFP. With 41.4 Ohm a slice in series in the supplies, fed from one end at typ, 13 of 18 codes were wrong; fed from both ends at slow, INL without mismatch moved from 0.017 to 0.180 LSB.
     - high
     - The core's floorplan was fixed first (design notes, "Core floorplan"): one row of slices side by side in folded order under the ladder, the phases at its left end, the bias and the encoder below. The slice was redrawn as a tile of that row, with every shared line crossing it edge to edge (supplies on TopMetal2, PHI1EB and STB on TopMetal1, the others on Metal5) and REFP, REFN, IB and T leaving at its top and bottom edges. The ladder, bias and phases are drawn as blocks of the same floorplan, and the converter simulates all four extractions. The line resistance that the extraction leaves out is put in series in the floorplan bench, which holds the supply drop, the sampling skew and the tap lines as rows. The core itself is drawn next; its own skew row and the converter on its extraction close the case.
     - ``signoff/slice.toml`` (the tile and three abutted slices, drc and lvs); ``floorplan_skew``, ``floorplan_supply_drop`` and ``floorplan_tap_line`` at every corner in ``signoff/flash4.toml``
   * - F2
     - The input pins kick back, and the datasheet stated neither the kick nor the source impedance it assumes: at fast with the benches' 50 Ohm sources VINP and VINN jumped by +44 and -56 mV at each sampling edge, mostly in common mode.
     - medium
     - The code benches print the largest distance of each pin from its source after the sampling edge and after the falling edge that starts tracking, on one pin and between the two (``measure/kick.py``), and the datasheet gives them at every corner with the 50 Ohm source they assume. ``make records`` runs function and a 128-sample sine near Nyquist with 50 and 200 Ohm sources (``--at rsource=200``); the records are in the datasheet's input section.
     - ``kick_sample_mv`` and ``kick_track_mv`` of ``function`` at every corner; ``make records``
   * - F3
     - The margin between the auto-zero switch's opening and the ladder switch's closing at fast was put at about 1 ps by the project (E2) and at about 20 ps by the reviewer, from the kit's device curves applied to the converter's waveforms; the two methods differ in where they call a switch open.
     - low
     - Recomputed with one stated method: the channel resistance of the 2 um auto-zero PMOS and of the ladder switch's three 2 um fingers against gate voltage, each with 1 mV across a channel held at its own level (the auto-zero level and tap 8), from the kit's model (``make block BENCH=switch_curves CORNER=fast``), applied to PHI1EB and PHI2 at slice 8 in the floorplan bench at fast (``doc/switch_order.py``). The ladder switch falls through 10 kOhm 27.7 ps after the auto-zero switch rises through it, and through 100 kOhm 10.4 ps after (auto-zero level 0.933 V). The order holds, by less than a gate delay.
     - ``doc/switch_order.py`` on the floorplan bench's ``switches.txt`` at fast
   * - F4
     - Power-down released close to a rising CLK edge was exercised only on the phases cell with lumped loads; the wake bench releases PD at least 1.05 ns before a rising edge.
     - low
     - The wake bench's ``edge_sweep`` releases PD in 25 ps steps from 150 ps before to 150 ps after the second rising edge, thirteen releases, at slow and fast (``make records``). At every release D goes from its cleared 0 straight to the input's code and holds it for every following read (twelve reads), with no wrong code. The first valid code settles at the same time for all thirteen releases within 2 ps, so the wake shortens by the release's own delay, from 11.45 to 11.14 ns at slow and from 10.70 to 10.40 ns at fast, and no release half-takes a clock edge.
     - ``signoff sim signoff/flash4.toml wake --corner slow --at edge_sweep=1`` (and fast), recorded
   * - F5
     - The converter benches simulate the encoder's Yosys netlist, not the routed one with its buffers and clock tree, so d_valid describes another netlist than the macro's.
     - low
     - Open: once the encoder is placed in the macro, the benches simulate the routed netlist.
     - function and wake on the macro
