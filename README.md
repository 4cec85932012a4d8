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
| offset_az | at most 4.0 mV | 2.709 mV | 1.29 mV | fast, sigma of 30 samples | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| offset_raw | reported | 9.93 mV |  | fast, sigma of 30 samples | slice extracted, other blocks schematic | reported, stretch | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| az_stability | at least 60 deg | 86.81 deg | 26.8 deg | slow | schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| function_typ | at most 0 | 0 | 0 | typ | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| function | at most 0 | 0 | 0 | typ, slow, fast | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| dnl | at most 0.5 LSB | 0.22 LSB | 0.28 LSB | fast sample 3 | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| inl | at most 0.5 LSB | 0.22 LSB | 0.28 LSB | fast sample 3 | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| wake | at most 20 ns | 13.32 ns | 6.68 ns | slow | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| overdrive | at most 0 | 0 | 0 | typ, slow, fast | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| power | at most 5.0 mW | 4.157 mW | 0.843 mW | typ | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| pd_current | at most 2.0 uA | 1.463 uA | 0.537 uA | fast | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| enob | at least 3.6 bit | 3.887 bit | 0.287 bit | slow | model, parameters from block simulations with the slice extracted | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| model_agreement | at most 0.15 LSB | 0.085 LSB | 0.065 LSB | fast | model against the converter, slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| encoder_bench | at most 0 | 0 | 0 | typ | RTL in Icarus | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| encoder_reset | at most 0 | 0 | 0 | typ | RTL and gate netlist in Icarus | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| encoder_setup | at least 0 ns | 2.487 ns | 2.49 ns | typ | routed encoder, OpenROAD | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| encoder_hold | at least 0 ns | 0.2095 ns | 0.209 ns | typ | routed encoder, OpenROAD | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| encoder_route | at most 0 | 0 | 0 | typ | routed encoder, OpenROAD | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| dnl_300 | at most 0.5 LSB | 0.0244 LSB | 0.476 LSB | typ fclk=300000000.0 | slice extracted, other blocks schematic | met, stretch | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| overdrive_300 | at most 0 | 0 | 0 | typ fclk=300000000.0 | slice extracted, other blocks schematic | met, stretch | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| steps | at most 0 | 0 | 0 | typ, slow, fast | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| gain_error | -0.25 to 0.25 LSB | -0.1094 LSB | 0.141 LSB | fast | slice extracted, other blocks schematic | met | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
| device_voltage | at most 1.32 V | 1.465 V | -0.145 V | fast | slice extracted, other blocks schematic | missed, listed in signoff/pending | signoff run of 2026-12-24 18:29, clean clone of 4adb6c7 |
<!-- end of results -->

Other figures, read from the bench logs of the same clean-clone run (slice extracted, other blocks schematic):

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| latest settling of D after its clock edge (d_valid_ns) | 0.88 ns | 1.43 ns | 0.62 ns | function |
| wake at the slowest of the four release phases | 12.94 ns | 13.32 ns | 11.50 ns | wake |
| preamp auto-zero level, 30 samples | 0.81 to 0.92 V | 0.75 to 0.85 V | 0.87 to 0.97 V | offset |
| preamp tail VDS, 30 samples | 0.27 to 0.38 V | 0.16 to 0.26 V | 0.38 to 0.49 V | offset |
| attenuation Cin/(Cin + Cp), 30 samples | 0.71 to 0.72 | 0.73 to 0.74 | 0.68 to 0.69 | offset |
| preamp gain at the strobe, 30 samples | 3.6 to 4.5 | 3.7 to 4.7 | 3.6 to 4.2 | offset |
| gain error against the ideal end points, no mismatch | -0.05 LSB | -0.03 LSB | -0.11 LSB | gain_error |
| offset error of the end points, no mismatch | 0.00 LSB | 0.01 LSB | -0.02 LSB | gain_error |
| gain error against the ideal end points, 3 samples | -0.08 to 0.02 LSB | -0.04 to 0.04 LSB | -0.14 to 0.00 LSB | linearity |
| largest distance of a static control net from its rail while running | 25 mV | 37 mV | 26 mV | device_voltage (typ and slow from `signoff sim` at commit cd63494) |

The slice's own configuration (`signoff run signoff/slice.toml`, same clean-clone run) puts the end transitions of one slice on ideal reference voltages within 0.64, 0.70 and 0.35 mV of the middle one at typ, slow and fast (end_tap_error, at most 1.5 mV), and misses only its decision time row (0.72 ns at slow against 0.5 ns, pending).

The ladder switches close as the input switches open, after the auto-zero switches have taken the sample, so the input switches' charge goes into the ladder rather than into the preamp gates, and the ladder's end segments are shortened by the 5 Ohm reference sources and the power-down switch. Before these changes the span of the transitions was 4% short and the end code centres sat within 0.05 to 0.2 LSB of their transitions (design notes, "Settling before the strobe").

Over 100 mismatch samples at fast, run outside CI on signoff's extraction of the slice at commit cd63494, offset_az is 2.47 mV (`signoff sim signoff/flash4.toml offset --corner fast --samples 100`), against 2.71 mV on the 30 sign-off seeds. The 100-sample linearity run at fast was made in two parts outside CI, on the same core netlists: samples 1 to 36 at commit cd63494 (`signoff sim signoff/flash4.toml linearity --corner fast --samples 100`, stopped after sample 36) and 64 samples of another draw at commit dd7074c (`--samples 64 --seed 1`, seeds 10001 to 10064), because `signoff sim` takes no range of seeds. Over the 100 samples the worst DNL is 0.291 LSB (seed 12) and the worst INL 0.290 LSB (seed 10052), against the 0.5 LSB limit and 0.22 LSB on the three sign-off samples, and the gain error with mismatch spreads from -0.34 to +0.10 LSB.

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
| three slices abutted as the core's row places them, checked by drc and lvs | `layout/slice_row.tcl`, `spice/slice_row.spice` |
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
| slice and block benches of the drawn blocks' own rows | `benches/slice/*.sp`, `benches/ladder/taps.sp`, `benches/bias/wake.sp`, `benches/phases/nonoverlap.sp` |
| floorplan bench: the row's lines with their resistance between the extracted blocks | `benches/floorplan.sp` |
| records outside the sign-off (`make records`): source resistance, a sine near Nyquist, power-down released through a clock edge | `benches/function.sp` and `benches/sine.sp` with `--at rsource=`, `benches/wake.sp` with `--at edge_sweep=1` |
| sign-off configurations | `signoff/flash4.toml`, `signoff/flash4.limits.toml`, `signoff/slice.toml`, `signoff/ladder.toml`, `signoff/bias.toml`, `signoff/phases.toml`, `signoff/pending` |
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
| ENOB near Nyquist, model | 3.89 | 3.91 | 3.92 | bit |
| power at 200 MS/s | | 4.16 | | mW |
| first valid code after PD falls | 11.5 | 12.9 | 13.3 | ns |

Min and max are over the slow, typ and fast corners of the clean-clone CI run of commit 0fcd6b8: ENOB from the model with its parameters from block simulations, power and wake from the converter with the slice extracted and the other blocks schematic.

## Bench cost

CPU seconds of one run of each bench at the typical corner, without mismatch, measured by `python3 doc/bench_cost.py build/cost`: it starts one `signoff sim CONFIG BENCH --corner typ --samples 0 -j 1` for every bench at once on the same machine, takes each command's CPU time from the operating system and divides it by the runs it made. The runs of a sign-off are counted from the configurations' rows. The budget is the plan's.

<!-- cost: written by doc/bench_cost.py -->
| Bench | Configuration | Runs in a sign-off | CPU s per run | CPU min in all | Budget, CPU min |
|---|---|---|---|---|---|
| function | flash4 | 3 | 191 | 9.6 | 8 |
| overdrive | flash4 | 4 | 664 | 44.2 | 32 |
| wake | flash4 | 3 | 551 | 27.6 | 18 |
| power | flash4 | 1 | 205 | 3.4 | 3 |
| pd_current | flash4 | 1 | 29 | 0.5 | 1 |
| linearity | flash4 | 10 | 556 | 92.7 | 70 |
| offset | flash4 | 90 | 29 | 44.1 | 20 |
| az_loop | flash4 | 3 | 1 | 0.1 | 1 |
| steps | flash4 | 3 | 624 | 31.2 |  |
| gain_error | flash4 | 3 | 222 | 11.1 |  |
| decide | slice | 3 | 8 | 0.4 | 1 |
| end_taps | slice | 3 | 47 | 2.3 |  |
| planted fault, function | flash4 | 1 | 191 | 3.2 | 15 |
<!-- end of cost -->

In the clean-clone run of the results table (commit 4adb6c7, empty HOME, eight cores, no other load), `bash .ci/run` took 32 min 36 s and 234 CPU minutes in all (`time`): 1776 s for the flash4 spec check, 116 s for its three planted faults and about 70 s for `signoff/slice.toml`. In the run of commit 0fcd6b8 (35 min 35 s, 256 CPU minutes, the same benches) linearity took about 106 CPU minutes, overdrive and offset 31 each, steps 21, wake and agreement 17 each, and the model, encoder and flow benches 5 together (from the run folders' file times). That is over the 30 minutes aimed at on eight cores and over the 180 CPU minutes that keep CI within 120 minutes on a two-core machine, and it stands in `signoff/pending`. Function, overdrive, wake, steps, gain_error and agreement run on trap integration with a 1 ns internal-step limit, which cut their CPU time by about a third on the same circuit with every code unchanged, wake within 0.01 ns and the end transitions within one search step (measured against the previous benches, run side by side on the same loaded machine). Linearity, offset and pd_current stay on gear: trap moved a linearity transition by two search steps and the power-down current by 9% at fast, the 1 ns step alone made linearity no faster on gear, and the one setting that made it cheaper was a doubled truncation tolerance, which loosens the figure it decides. The table above is older: it was measured on commit fdf666b, before these changes, on a loaded machine, and was not measured again.

## Open items

Every block, bench, model and planted fault of the specification is built. `signoff/pending` lists what is still missed, each with its best figure: the project's device-voltage row (1.465 V at fast against 1.32 V, after three recorded attempts), the slice's decision time (0.72 ns at slow against 0.5 ns), the plan's 150 ps tracking time constant of the sampler, and the CI time. The corner crossings are in `doc/crossings.rst`.
