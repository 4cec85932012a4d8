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

Every converter figure below is simulated with the comparator slice extracted from its layout (`layout/slice.tcl`, wiring capacitance, no wire resistance) in all fifteen positions, and the ladder, bias, phases and the encoder's gate netlist from their schematics; the View column says so for each row, and az_stability, whose bench opens the loop inside the slice, runs the schematic cells. The simulated slice is signoff's own extraction of the drawn slice, unchanged (`make pex` writes the same netlist to build/extracted). A row without a figure is not built yet and stands in `signoff/pending` with its reason. The table is written by `doc/results.py` from the run's `spec/values.csv`.

<!-- results: written by doc/results.py -->
| Row | Limit | Figure | Where | View | Status | Run |
|---|---|---|---|---|---|---|
| offset_az | at most 4.0 mV | 2.653 mV | fast, sigma of 30 samples | slice extracted, other blocks schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| offset_raw | reported | 8.324 mV | fast, sigma of 30 samples | slice extracted, other blocks schematic | reported, stretch | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| az_stability | at least 60 deg | 86.81 deg | slow | schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| function_typ | at most 0 | 0 | typ | slice extracted, other blocks schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| function | at most 0 | 0 | typ, slow, fast | slice extracted, other blocks schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| dnl | at most 0.5 LSB | 0.2337 LSB | fast sample 3 | slice extracted, other blocks schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| inl | at most 0.5 LSB | 0.1598 LSB | fast sample 3 | slice extracted, other blocks schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| wake | at most 20 ns | 13.23 ns | slow | slice extracted, other blocks schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| overdrive | at most 0 | 0 | typ, slow, fast | slice extracted, other blocks schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| power | at most 5.0 mW | 3.896 mW | typ | slice extracted, other blocks schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| pd_current | at most 2.0 uA | 1.342 uA | fast | slice extracted, other blocks schematic | met | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| enob | at least 3.6 bit | none | | | not built: the real-number model is not built yet, so ENOB near Nyquist has no bench | |
| model_agreement | at most 0.15 LSB | none | | | not built: the real-number model is not built yet, so its transition levels cannot be compared with the transistors' | |
| encoder_bench | at most 0 | none | | | not built: the self-checking encoder bench around the model is not built yet | |
| encoder_reset | at most 0 | none | | | not built: the encoder's reset test in Icarus is not a sign-off bench yet | |
| encoder_setup | at least 0 ns | none | | | not built: the encoder has not been through the OpenROAD flow yet | |
| encoder_hold | at least 0 ns | none | | | not built: the encoder has not been through the OpenROAD flow yet | |
| encoder_route | at most 0 | none | | | not built: the encoder has not been through the OpenROAD flow yet | |
| dnl_300 | at most 0.5 LSB | 0.0402 LSB | typ fclk=300000000.0 | slice extracted, other blocks schematic | met, stretch | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
| overdrive_300 | at most 0 | 0 | typ fclk=300000000.0 | slice extracted, other blocks schematic | met, stretch | signoff run of 2026-12-23 22:20, clean clone of 8f68336 |
<!-- end of results -->

Other figures, read from the bench logs of the same clean-clone run (slice extracted, other blocks schematic):

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| latest settling of D after its clock edge (d_valid_ns) | 0.83 ns | 1.33 ns | 0.57 ns | function |
| wake at the slowest of the four release phases | 12.88 ns | 13.24 ns | 12.83 ns | wake |
| preamp auto-zero level, 30 samples | 0.81 to 0.91 V | 0.75 to 0.85 V | 0.87 to 0.97 V | offset |
| preamp tail VDS, 30 samples | 0.27 to 0.38 V | 0.16 to 0.26 V | 0.38 to 0.49 V | offset |
| attenuation Cin/(Cin + Cp), 30 samples | 0.74 to 0.75 | 0.76 to 0.77 | 0.71 to 0.73 | offset |
| preamp gain at the strobe, 30 samples | 3.1 to 3.9 | 3.0 to 3.8 | 3.4 to 3.9 | offset |
| gain error against the ideal end points, 3 samples | -0.52 to -0.70 LSB | -0.56 to -0.68 LSB | -0.48 to -0.66 LSB | linearity |

The span of the fifteen levels at typical is 3.7 to 5.0% short of the ideal one (the gain error over 14 LSB). The ladder's power-down switch (6 Ohm) and the two 5 Ohm reference sources take 1.8% of the 0.3 V across the ladder (882 Ohm), by arithmetic from the ladder block bench; the rest has not been traced. DNL and INL are taken against the end-point line and do not see it, but the function row does, so the top code centres sit only 0.05 to 0.2 LSB inside their transitions (design notes).

Over 100 mismatch samples at fast, run outside CI on the extracted slice (`signoff sim signoff/flash4.toml linearity --corner fast --samples 100`, commit d547648), the worst DNL and INL are both 0.343 LSB, and offset_az is 2.47 mV (`signoff sim signoff/flash4.toml offset --corner fast --samples 100`), beside the sign-off figures in the table above.

## Getting started

On a machine with the IHP SG13G2 kit under `$PDK_ROOT` and the tools listed below:

```
make demo    # converts a staircase through every code centre at the typical corner and prints the codes
make test    # builds every netlist from source and runs the project's tests
```

`signoff` is the project's sign-off tool and must be installed. It runs the benches at every corner with fixed-seed mismatch and judges each figure against the specification (`signoff run signoff/flash4.toml`, which `.ci/run` calls after `make test`). Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which CI prints.

Tools used: ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Icarus Verilog, Python 3.11 with numpy and pytest, and signoff. `doc/plots.py` also needs matplotlib. `make render` draws every leaf cell to build/render with xschem and rsvg-convert (Debian librsvg2-bin, installed by the target when missing).

## Views

| View | File |
|---|---|
| leaf cells, drawn in xschem (no script writes them) | `cells/ladder.sch`, `bias.sch`, `sampler.sch`, `preamp.sch`, `latch.sch`, `phases.sch` |
| comparator slice | `spice/slice.spice` |
| comparator slice layout, drawn in Magic (`make layout`), and its DRC and LVS configuration | `layout/slice.tcl`, `signoff/slice.toml` |
| comparator slice as the converter simulates it: signoff's extraction of the layout (`make pex`) | `build/extracted/slice.spice` |
| core (fifteen slices, ladder, bias, phases) | `spice/core.spice` |
| converter | `spice/flash4.spice` |
| encoder RTL and its mapping onto sg13g2 cells | `rtl/encoder.sv`, `synth/encoder.ys` |
| sign-off benches | `benches/*.sp`, post-processing in `benches/post/` and `measure/` |
| block benches | `benches/blocks/*.sp` (`make block BENCH=NAME CORNER=typ`), corner crossings in `benches/blocks/corners/` and `benches/crossings.toml` |
| slice benches | `benches/slice/*.sp` |
| sign-off configurations | `signoff/flash4.toml`, `signoff/flash4.limits.toml`, `signoff/slice.toml`, `signoff/pending` |
| datasheet, design notes, design review, crossings | `doc/datasheet.rst`, `doc/design_notes.rst`, `doc/design_review.rst`, `doc/crossings.rst` |

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.2 V supply (1.08 to 1.32 V) and ground |
| VINP, VINN | input | analog | differential input, 0.10 to 0.40 V each about 0.25 V, 0.6 V peak-to-peak differential |
| VREFP, VREFN | input | analog | ladder ends, 0.40 V and 0.10 V |
| IBIAS | input | analog | 50 uA drawn out of the pin by an external sink, through the macro's PMOS diode; pulled to VSS in power-down |
| CLK | input | VDD | 200 MHz, 50% duty; the rising edge samples |
| PD | input | VDD | power-down, high active, asynchronous; D reads 0 while it is high |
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

## Bench cost

CPU seconds of one run of each bench at the typical corner, without mismatch, measured by `python3 doc/bench_cost.py build/cost`: it starts one `signoff sim CONFIG BENCH --corner typ --samples 0 -j 1` for every bench at once on the same machine, takes each command's CPU time from the operating system and divides it by the runs it made. The runs of a sign-off are counted from the configurations' rows. The budget is the plan's.

<!-- cost: written by doc/bench_cost.py -->
| Bench | Configuration | Runs in a sign-off | CPU s per run | CPU min in all | Budget, CPU min |
|---|---|---|---|---|---|
| function | flash4 | 3 | 115 | 5.7 | 8 |
| overdrive | flash4 | 4 | 368 | 24.5 | 32 |
| wake | flash4 | 3 | 322 | 16.1 | 18 |
| power | flash4 | 1 | 111 | 1.9 | 3 |
| pd_current | flash4 | 1 | 17 | 0.3 | 1 |
| linearity | flash4 | 10 | 242 | 40.3 | 70 |
| offset | flash4 | 90 | 17 | 25.7 | 20 |
| az_loop | flash4 | 3 | 1 | 0.1 | 1 |
| decide | slice | 3 | 7 | 0.3 | 1 |
| planted fault, function | flash4 | 1 | 115 | 1.9 | 15 |
<!-- end of cost -->

In the clean-clone run of the results table (commit 8f68336, empty HOME, eight cores), `bash .ci/run` took 20 min 27 s in all: 1102 s for the flash4 spec check, 106 s for its planted fault and about 20 s for `signoff/slice.toml`. The table above was measured on the working copy of the same revision.

## Not built yet

The real-number model (and with it enob and model_agreement), the encoder's own benches and its OpenROAD flow, and the two planted faults that wait for those parts are listed in `signoff/pending`, with the slice's decision time and the sampler's tracking time constant. The corner crossings are in `doc/crossings.rst`.
