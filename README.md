# tracer-flash

tracer-flash is a 4-bit, 200 MS/s flash ADC hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for the read-channel front end of a disk-drive controller. It carries the auto-zero comparator of a published 6-bit, 500 MS/s read-channel flash (I. Mehr and D. Dalton, "A 500-MSample/s, 6-Bit Nyquist-Rate ADC for Disk-Drive Read-Channel Applications", IEEE JSSC, July 1999) to this process, cut to 4 bits and a 1.2 V supply, and adds a power-down mode with a fast wake for burst operation.

Fifteen comparators sample the differential input on their own 75 fF input capacitors. In the auto-zero phase each preamp is closed in unity feedback while the far plate of its input capacitor tracks the input. In the compare phase that plate switches to a tap of one rsil ladder, so the capacitor holds both the preamp's offset and the difference between input and reference. A cascoded, resistively loaded preamp drives a StrongARM latch, and an SR latch holds the decision for the encoder. The encoder removes single bubbles by a three-input majority, turns the thermometer code into Gray code, registers it with an asynchronous clear and converts it to binary, so a code leaves the macro one clock after its sample. With PD high every static current stops, the clock is blocked at a static NAND2 and D reads 0. The first valid code follows the release of PD within 20 ns.

```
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
```

## Results

Every converter figure below is simulated with each analog block extracted from its own layout (wiring capacitance, no wire resistance): the comparator slice (`layout/slice.tcl`) in all fifteen positions, the ladder, the bias and the phases, with the encoder's gate netlist on the kit's cells. The View column says so for each row, and az_stability, whose bench opens the loop inside the slice, runs the schematic cells. Each simulated block is signoff's own extraction of its drawing, unchanged (`make pex` writes the same netlists to build/extracted). The slice is a tile of the core's planned row, and the floorplan rows put the row's line resistance, which the extraction leaves out, in series with the extracted blocks. A row without a figure is not built yet and stands in `signoff/pending` with its reason. The table is written by `doc/results.py` from the run's `spec/values.csv`.

<!-- results: written by doc/results.py -->
| Row | Limit | Figure | Margin | Where | View | Status | Run |
|---|---|---|---|---|---|---|---|
| offset_az | at most 4.0 mV | 2.348 mV | 1.65 mV | fast, sigma of 30 samples | slice, ladder, bias, phases extracted | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| offset_raw | reported | 7.084 mV |  | fast, sigma of 30 samples | slice, ladder, bias, phases extracted | reported, stretch | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| az_stability | at least 60 deg | 86.81 deg | 26.8 deg | slow | schematic | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| function_typ | at most 0 | 0 | 0 | typ | slice, ladder, bias, phases extracted, encoder gate netlist | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| function | at most 0 | 0 | 0 | typ, slow, fast | slice, ladder, bias, phases extracted, encoder gate netlist | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| dnl | at most 0.5 LSB | 0.2717 LSB | 0.228 LSB | fast sample 2 | slice, ladder, bias, phases extracted | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| inl | at most 0.5 LSB | 0.2341 LSB | 0.266 LSB | fast sample 2 | slice, ladder, bias, phases extracted | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| wake | at most 20 ns | 12.35 ns | 7.65 ns | slow | slice, ladder, bias, phases extracted, encoder gate netlist | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| overdrive | at most 0 | 0 | 0 | typ, slow, fast | slice, ladder, bias, phases extracted, encoder gate netlist | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| power | at most 5.0 mW | 3.983 mW | 1.02 mW | typ | slice, ladder, bias, phases extracted, encoder gate netlist | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| pd_current | at most 2.0 uA | 1.455 uA | 0.545 uA | fast | slice, ladder, bias, phases extracted, encoder gate netlist | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| enob | at least 3.6 bit | 3.892 bit | 0.292 bit | slow | model, parameters from block simulations on the extracted blocks | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| model_agreement | at most 0.15 LSB | 0.1281 LSB | 0.0219 LSB | fast | model against the converter, analog blocks extracted | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| encoder_bench | at most 0 | 0 | 0 | typ | RTL in Icarus | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| encoder_reset | at most 0 | 0 | 0 | typ | RTL and gate netlist in Icarus | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| encoder_setup | at least 0 ns | 2.536 ns | 2.54 ns | typ | routed encoder, OpenROAD | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| encoder_hold | at least 0 ns | 0.2095 ns | 0.209 ns | typ | routed encoder, OpenROAD | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| encoder_route | at most 0 | 0 | 0 | typ | routed encoder, OpenROAD | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| dnl_300 | at most 0.5 LSB | 0.0244 LSB | 0.476 LSB | typ fclk=300000000.0 | slice, ladder, bias, phases extracted | met, stretch | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| overdrive_300 | at most 0 | 0 | 0 | typ fclk=300000000.0 | slice, ladder, bias, phases extracted, encoder gate netlist | met, stretch | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| steps | at most 0 | 0 | 0 | typ, slow, fast | slice, ladder, bias, phases extracted, encoder gate netlist | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| gain_error | -0.25 to 0.25 LSB | -0.1719 LSB | 0.0781 LSB | fast | slice, ladder, bias, phases extracted | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| device_voltage | at most 1.32 V | 1.498 V | -0.178 V | fast | slice, ladder, bias, phases extracted, encoder gate netlist | missed, listed in signoff/pending | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| floorplan_skew | at most 10 ps | 0.49 ps | 9.51 ps | fast | slice, ladder, bias, phases extracted | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| floorplan_supply_drop | at most 10 mV | 5.548 mV | 4.45 mV | fast | slice, ladder, bias, phases extracted | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
| floorplan_tap_line | at most 20 Ohm | 10.25 Ohm | 9.75 Ohm | typ, slow, fast | slice, ladder, bias, phases extracted | met | signoff run of 2026-12-25 04:07, clean clone of a9f4acc |
<!-- end of results -->

Other figures, read from the bench logs of the same clean-clone run (slice, ladder, bias and phases extracted):

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| latest settling of D after its clock edge (d_valid_ns) | 0.98 ns | 1.61 ns | 0.67 ns | function |
| wake at the slowest of the four release phases | 11.80 ns | 12.35 ns | 11.55 ns | wake |
| preamp auto-zero level, 30 samples | 0.79 to 0.89 V | 0.74 to 0.82 V | 0.84 to 0.95 V | offset |
| preamp tail VDS, 30 samples | 0.24 to 0.35 V | 0.15 to 0.23 V | 0.36 to 0.47 V | offset |
| attenuation Cin/(Cin + Cp), 30 samples | 0.71 to 0.72 | 0.73 to 0.74 | 0.67 to 0.69 | offset |
| preamp gain at the strobe, 30 samples | 3.8 to 4.7 | 4.1 to 5.0 | 3.7 to 4.2 | offset |
| gain error against the ideal end points, no mismatch | -0.06 LSB | -0.03 LSB | -0.17 LSB | gain_error |
| offset error of the end points, no mismatch | -0.05 LSB | -0.02 LSB | -0.08 LSB | gain_error |
| gain error against the ideal end points, 3 samples | -0.20 to -0.08 LSB | -0.12 to -0.02 LSB | -0.28 to -0.14 LSB | linearity |
| input pin's kick after the sampling edge, one pin / differential, 50 Ohm source | 79 / 94 mV | 83 / 118 mV | 112 / 137 mV | function |
| input pin's kick after tracking starts, one pin / differential | 159 / 119 mV | 99 / 97 mV | 207 / 133 mV | function |
| PHI2's fall to PHI1's rise at the slices, with the row's line resistance | 113 ps | 148 ps | 86 ps | floorplan |
| differential reference error of a comparator's two taps at the strobe | 0.07 mV | 0.09 mV | 0.18 mV | floorplan |
| largest distance of a static control net from its rail while running | | | 22.5 mV | device_voltage |

The blocks' own configurations in the same run: `signoff/ladder.toml`, `bias.toml` and `phases.toml` end in SIGNOFF PASS (largest tap error 0.30 mV at slow against 1 mV; bias wake at most 2.2 ns against 4 ns; PHI1 111, 137 and 92 ps after PHI2 at typ, slow and fast against 80 to 150 ps), and `signoff/slice.toml` misses only its decision time row (0.72 ns at slow against 0.5 ns, pending), with end_tap_error within 1.5 mV and three abutted slices through drc and lvs.

The ladder switches close as the input switches open, after the auto-zero switches have taken the sample, so the input switches' charge goes into the ladder rather than into the preamp gates, and the ladder's end segments are shortened by the 5 Ohm reference sources and the power-down switch (design notes, "Settling before the strobe"). With the drawn phases the core's span at fast is shorter than before (gain error -0.17 LSB without mismatch against -0.11 LSB with the schematic phases), and the model, whose reference gain comes from the slice on ideal references and the ladder's taps, no longer follows it as closely: model_agreement reads 0.128 LSB at fast against the 0.15 LSB limit (0.085 LSB before). The cause was not traced further.

Over 100 mismatch samples at fast, run outside CI, offset_az is 2.56 mV (`signoff sim signoff/flash4.toml offset --corner fast --samples 100`, commit 2560ddc, and 2.56 mV again at commit 594d9c8, both on the extracted blocks), against 2.35 mV on the 30 sign-off seeds. The 100-sample linearity run at fast was made in two parts on the netlists of commit f94d808: samples 1 to 75 (`signoff sim signoff/flash4.toml linearity --corner fast --samples 100`, stopped after sample 75) and 25 samples of another draw (`--samples 50 --seed 1`, seeds 10001 to 10025), because `signoff sim` takes no range of seeds. These ran on undamped trap, before the search took the slightly damped trap of the sign-off. Over the 100 samples the worst DNL and INL are 0.378 LSB (seed 59), against the 0.5 LSB limit and 0.27 and 0.23 LSB on the three sign-off samples; seed 59 run again on gear gives 0.304 LSB and on the damped trap 0.342 LSB. The mean DNL is 0.19 LSB with a standard deviation of 0.05 LSB, and the gain error with mismatch spreads from -0.36 to +0.06 LSB (design notes, "Linearity and offset over 100 samples with the drawn blocks").

Outside the sign-off (`make records`), the converter reads every code with 200 Ohm on each input pin at typ and fast and misses one code at 500 Ohm; a 128-sample sine near Nyquist gives ENOB 3.99 and 4.00 bit at typ and fast with 50 Ohm, 3.88 and 3.94 with 200 Ohm, against 4.03 for an ideal quantizer (datasheet, "Input drive"). PD released in 25 ps steps through a rising clock edge at slow and fast gives a first valid code at the same moment for every release and no wrong code after it (design review, F4).

## Getting started

On a machine with the IHP SG13G2 kit under `$PDK_ROOT` and the tools listed below:

```
make demo    # converts a staircase through every code centre at the typical corner and prints the codes
make test    # builds every netlist from source and runs the project's tests
```

`signoff` is the project's sign-off tool and must be installed. It runs the benches at every corner with fixed-seed mismatch and judges each figure against the specification (`signoff run signoff/flash4.toml`, which `.ci/run` calls after `make test`). Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which CI prints.

Tools used: ngspice 45 with the kit's OSDI models, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with numpy and pytest, and signoff. `doc/plots.py` also needs matplotlib. `make render` draws every leaf cell to build/render with xschem and rsvg-convert (Debian librsvg2-bin, installed by the target when missing).

## Views

| View | File |
|---|---|
| leaf cells, drawn in xschem (no script writes them) | `cells/ladder.sch`, `bias.sch`, `sampler.sch`, `preamp.sch`, `latch.sch`, `phases.sch` |
| comparator slice | `spice/slice.spice` |
| layouts, drawn in Magic (`make layout`), one script a block, and their configurations (drc, lvs, pex, one row each) | `layout/slice.tcl`, `ladder.tcl`, `bias.tcl`, `phases.tcl`, with `layout/draw.tcl` for the shared drawing helpers; `signoff/slice.toml`, `ladder.toml`, `bias.toml`, `phases.toml` |
| three slices abutted as the core's row places them, with drc, lvs, pex and one row of their own | `layout/slice_row.tcl`, `spice/slice_row.spice`, `signoff/slice_row.toml` |
| the blocks as the converter simulates them: signoff's extraction of each layout (`make pex`) | `build/extracted/*.spice` |
| core (fifteen slices, ladder, bias, phases) | `spice/core.spice` |
| converter | `spice/flash4.spice` |
| encoder RTL and its mapping onto sg13g2 cells | `rtl/encoder.sv`, `synth/encoder.ys` |
| encoder through the kit's OpenROAD flow (`make flow`, `make encoder_png`) | `flow/encoder.mk`, `flow/encoder.sdc` |
| real-number model of the converter (Icarus) | `model/flash.sv`, `sampler.sv`, `comparator.sv`, `ladder.sv`, `bench.sv` |
| model benches: block simulations for the model's parameters, ENOB and agreement | `benches/model_blocks.py`, `benches/model/*.sp`, `benches/enob.py`, `benches/agreement.py` (the linearity search, narrowed) |
| encoder benches (Icarus, RTL and gate netlist) and the flow bench | `benches/encoder/*.sv`, `benches/encoder_bench.py`, `benches/encoder_reset.py`, `benches/encoder_flow.py` |
| planted faults, each a patch applied to a copy by `signoff run` | `tests/faults/*.patch` |
| sign-off benches | `benches/*.sp`, post-processing in `benches/post/` and `measure/`; `benches/device_voltage.py` runs `benches/device_voltage.sp` with the nodes of every thin-oxide transistor of the phases, bias, ladder and slice 1 saved, and reads the worst voltage across any of them |
| bench fixture | `benches/fixture/pins.spice`: supplies, 5 Ohm reference sources, the IBIAS sink, CLK through 50 Ohm, and PD from a kit sg13g2_buf_1 on the bench supply |
| block benches | `benches/blocks/*.sp` (`make block BENCH=NAME CORNER=typ`), corner crossings in `benches/blocks/corners/` and `benches/crossings.toml` |
| slice and block benches of the drawn blocks' own rows | `benches/slice/*.sp`, `benches/slice_row/neighbours.sp`, `benches/ladder/taps.sp`, `benches/bias/wake.sp`, `benches/phases/nonoverlap.sp` |
| floorplan bench: the row's lines with their resistance between the extracted blocks | `benches/floorplan.sp` |
| records outside the sign-off (`make records`): source resistance, a sine near Nyquist, power-down released through a clock edge | `benches/function.sp` and `benches/sine.sp` with `--at rsource=`, `benches/wake.sp` with `--at edge_sweep=1` |
| sign-off configurations | `signoff/flash4.toml`, `signoff/flash4.limits.toml`, `signoff/slice.toml`, `signoff/slice_row.toml`, `signoff/ladder.toml`, `signoff/bias.toml`, `signoff/phases.toml`, `signoff/pending` |
| datasheet, design notes, design review, crossings | `doc/datasheet.rst`, `doc/design_notes.rst`, `doc/design_review.rst`, `doc/crossings.rst` |

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.2 V supply (1.08 to 1.32 V) and ground |
| VINP, VINN | input | analog | differential input, 0.10 to 0.40 V each about 0.25 V, 0.6 V peak-to-peak differential |
| VREFP, VREFN | input | analog | ladder ends, 0.40 V and 0.10 V |
| IBIAS | input | analog | 50 uA drawn out of the pin by an external sink, through the macro's PMOS diode; pulled to VSS in power-down |
| CLK | input | VDD | 200 MHz, 50% duty; the rising edge samples |
| PD | input | VDD | power-down, high active, asynchronous; D reads 0 while it is high. The pin drives one inverter (2 um / 4 um) inside the macro, which buffers it for the column and the bias, so any logic cell can drive it |
| D[3:0] | output | VDD | offset-binary code of the sample taken one clock earlier, settled within d_valid_ns of the rising edge that follows its sample and held until after the next one |

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| resolution | | 4 | | bit |
| sample rate | | 200 | | MS/s |
| LSB (differential) | | 37.5 | | mV |
| supply | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| latency | | 1 | | clock |
| ENOB near Nyquist, model | 3.89 | 3.90 | 3.91 | bit |
| power at 200 MS/s | | 3.98 | | mW |
| first valid code after PD falls | 11.5 | 11.8 | 12.4 | ns |

Min and max are over the slow, typ and fast corners of the clean-clone CI run of commit a9f4acc: ENOB from the model with its parameters from block simulations, power and wake from the converter with every analog block extracted.

## Bench cost

Minutes of each bench in the clean-clone run of the results table, from its run folders (`python3 doc/bench_cost.py --run build/signoff` after a sign-off): each run lasts from its command file to its last written file. Every run is one ngspice thread and the run had no more runs than cores, so the minutes are CPU minutes to within the machine's sharing. The budget is the plan's. `python3 doc/bench_cost.py OUT_FOLDER` instead times one run of every bench at the typical corner.

<!-- cost: written by doc/bench_cost.py -->
| Bench | Configuration | Runs | Minutes in all | Budget, CPU min |
|---|---|---|---|---|
| linearity | flash4 | 10 | 63.5 | 70 |
| offset | flash4 | 90 | 32.7 | 20 |
| overdrive | flash4 | 4 | 26.8 | 32 |
| steps | flash4 | 3 | 19.5 |  |
| agreement | flash4 | 3 | 19.4 |  |
| wake | flash4 | 3 | 13.9 | 18 |
| gain_error | flash4 | 3 | 7.5 |  |
| function | flash4 | 3 | 6.7 | 8 |
| planted fault, enob | flash4 | 3 | 3.9 |  |
| enob | flash4 | 3 | 2.9 |  |
| device_voltage | flash4 | 1 | 2.4 |  |
| power | flash4 | 1 | 2.4 | 3 |
| planted fault, function | flash4 | 1 | 2.0 |  |
| end_taps | slice | 3 | 1.8 |  |
| floorplan | flash4 | 3 | 1.6 |  |
| encoder_flow | flash4 | 1 | 0.8 |  |
| nonoverlap | phases | 3 | 0.5 |  |
| wake | bias | 3 | 0.4 |  |
| pd_current | flash4 | 1 | 0.3 | 1 |
| decide | slice | 3 | 0.3 | 1 |
| taps | ladder | 3 | 0.0 |  |
| az_loop | flash4 | 3 | 0.0 | 1 |
| encoder_bench | flash4 | 1 | 0.0 |  |
| planted fault, encoder_bench | flash4 | 1 | 0.0 |  |
| encoder_reset | flash4 | 1 | 0.0 |  |
| all runs | | 154 | 209.3 | |
<!-- end of cost -->

In the clean-clone run of the results table (commit a9f4acc, empty HOME, eight cores, no other load), `bash .ci/run` took 30 min 44 s and 211.5 CPU minutes in all (user and system time of `/usr/bin/time -v`): 1575 s for the flash4 spec check, 157 s for its three planted faults, and under a minute each for the slice's, ladder's, bias's and phases' configurations. That is over the 150 CPU minutes that keep CI within 120 minutes on a two-core machine and over the 30 minutes aimed at on eight cores, and it stands in `signoff/pending`. Linearity takes 63.5 CPU minutes, offset 32.7, overdrive 26.8, steps 19.5, agreement 19.4 and wake 13.9; almost all of it is the evaluation of the kit's PSP model for about 2100 transistor instances at every Newton iteration. The linearity search runs on slightly damped trap with a 1 ns step limit at 200 MS/s, within one search step of gear at every corner in about 55% of its time, with a Newton current tolerance of 100 pA against the default 1 pA (at 1 pA some mismatch samples stopped with a time step too small while the latches decided; the levels of the extracted blocks stay within one search step of those at 1 pA in `signoff sim signoff/flash4.toml linearity` at commit 594d9c8), and the offset search alters its sources between trials instead of resetting (design notes, "Sign-off over 150 CPU minutes with the drawn blocks"). Function, overdrive, wake, steps, gain_error and agreement run on trap with a 1 ns step limit; offset, pd_current and device_voltage stay on gear.

## Open items

Every block, bench, model and planted fault of the specification is built, and the slice, ladder, bias and phases are drawn and simulated from their extractions. The core that joins them is not drawn yet, so the lines between the blocks are ideal nets in the converter benches, with their planned resistance in the floorplan bench. `signoff/pending` lists what is still missed, each with its best figure: the project's device-voltage row (1.498 V at fast against 1.32 V, after three recorded attempts), the slice's decision time (0.72 ns at slow against 0.5 ns), the plan's 150 ps tracking time constant of the sampler, and the CI time. The corner crossings are in `doc/crossings.rst`.
