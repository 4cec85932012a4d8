Corner crossings
================

The sign-off corners pair slow transistors with a low supply, cold and worst-case passives (slow), and fast transistors with a high supply, heat and best-case passives (fast). The seven crossings below split those pairs, so that each block is also seen with its transistors, supply, temperature and passives at opposite ends. They are run with ``signoff sim`` and ``make block`` outside CI. Every figure on this page comes from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - rsil, rppd, cmim
   * - ss_hot_low
     - ss
     - 1.08 V
     - 70 C
     - typ
   * - ff_hot_low
     - ff
     - 1.08 V
     - 70 C
     - typ
   * - ff_cold_high
     - ff
     - 1.32 V
     - 0 C
     - typ
   * - sf_cold_low
     - sf
     - 1.08 V
     - 0 C
     - typ
   * - fs_cold_low
     - fs
     - 1.08 V
     - 0 C
     - typ
   * - ff_passives_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs
   * - ss_passives_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs

Each crossing has a corner file of the same name in ``benches/blocks/corners``, beside typ, slow and fast.

Block benches
-------------

The shortest bench of each block was run once at every crossing, and at the three sign-off corners for comparison, one ngspice run on each of two cores:

.. code-block:: sh

   make block BENCH=ladder_wake CORNER=ss_hot_low

with BENCH one of ladder_wake, bias_wake, phases_timing, sampler_track, preamp_dc, latch_resolve, slice_sign and encoder_gates. Each run leaves its log in ``build/blocks/BENCH-CORNER/run.log``. Phase times are taken at 200 MS/s. Two rows are worked out from the others: the time from PHI2 to STB divided by the preamp's output time constant, and the time for which STB is high (2.5 ns, less its rise after CLK, plus its fall after CLK falls) less the latch's decision time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_cold_low
     - ff_passives_wcs
     - ss_passives_bcs
     - typ
     - slow
     - fast
   * - ladder resistance (Ohm)
     -
     - 1002
     - 1001
     - 808
     - 810
     - 810
     - 1126
     - 708
     - 882
     - 914
     - 871
   * - ladder switch, share of the string (%)
     -
     - 0.87
     - 0.75
     - 0.61
     - 0.94
     - 0.86
     - 0.50
     - 1.14
     - 0.69
     - 0.88
     - 0.65
   * - worst tap error against the pins (mV)
     -
     - 2.43
     - 2.08
     - 1.70
     - 2.62
     - 2.40
     - 1.40
     - 3.16
     - 1.91
     - 2.45
     - 1.80
   * - ladder wake to 0.1 LSB (ns)
     -
     - 0.19
     - 0.17
     - 0.14
     - 0.17
     - 0.16
     - 0.17
     - 0.16
     - 0.16
     - 0.19
     - 0.14
   * - bias output current (uA)
     -
     - 9.47
     - 10.33
     - 11.19
     - 9.71
     - 9.72
     - 11.20
     - 9.25
     - 10.29
     - 9.25
     - 11.20
   * - bias wake to 5% (ns)
     -
     - 0.87
     - 0.63
     - 0.52
     - 0.78
     - 0.89
     - 0.36
     - 0.92
     - 0.69
     - 0.91
     - 0.44
   * - bias supply current in power-down (nA)
     -
     - 0.51
     - 14.36
     - 0.79
     - 0.20
     - 0.07
     - 15.90
     - 0.01
     - 0.39
     - 0.01
     - 15.90
   * - PHI1EB rises after CLK (ns)
     -
     - 0.29
     - 0.19
     - 0.13
     - 0.23
     - 0.24
     - 0.13
     - 0.29
     - 0.19
     - 0.30
     - 0.13
   * - PHI2 rises after CLK (ns)
     -
     - 0.67
     - 0.42
     - 0.29
     - 0.52
     - 0.54
     - 0.31
     - 0.65
     - 0.43
     - 0.68
     - 0.29
   * - STB rises after CLK (ns)
     - under 2.5
     - 1.51
     - 1.06
     - 0.72
     - 1.16
     - 1.16
     - 0.81
     - 1.38
     - 1.00
     - 1.40
     - 0.81
   * - STB falls after CLK falls (ns)
     -
     - 0.31
     - 0.21
     - 0.15
     - 0.25
     - 0.26
     - 0.16
     - 0.30
     - 0.21
     - 0.32
     - 0.15
   * - shortest non-overlap (ps)
     - above 0
     - 307
     - 189
     - 129
     - 230
     - 253
     - 138
     - 295
     - 192
     - 315
     - 130
   * - phases supply power (uW)
     -
     - 200
     - 206
     - 310
     - 203
     - 202
     - 331
     - 188
     - 251
     - 213
     - 294
   * - sampler tracking time constant (ps)
     - under 150
     - 202
     - 158
     - 117
     - 164
     - 180
     - 138
     - 170
     - 146
     - 221
     - 109
   * - preamp supply current (uA)
     -
     - 90
     - 142
     - 192
     - 85
     - 89
     - 217
     - 85
     - 97
     - 81
     - 220
   * - preamp tail VDS (V)
     -
     - 0.20
     - 0.27
     - 0.44
     - 0.21
     - 0.25
     - 0.41
     - 0.21
     - 0.32
     - 0.18
     - 0.47
   * - preamp auto-zero level (V)
     -
     - 0.76
     - 0.73
     - 0.96
     - 0.78
     - 0.77
     - 0.89
     - 0.81
     - 0.86
     - 0.77
     - 0.95
   * - preamp gain
     -
     - 4.33
     - 4.41
     - 4.97
     - 4.52
     - 4.54
     - 5.00
     - 4.18
     - 4.62
     - 4.92
     - 4.37
   * - preamp output time constant (ps)
     -
     - 227
     - 234
     - 230
     - 228
     - 232
     - 253
     - 203
     - 228
     - 250
     - 206
   * - PHI2 to STB, in preamp time constants
     -
     - 3.7
     - 2.7
     - 1.9
     - 2.8
     - 2.7
     - 2.0
     - 3.6
     - 2.5
     - 2.9
     - 2.5
   * - latch decision for 0.1 mV, slower sign (ns)
     -
     - 1.18
     - 0.79
     - 0.54
     - 0.95
     - 0.93
     - 0.58
     - 1.16
     - 0.76
     - 1.17
     - 0.57
   * - STB high time less the latch decision (ns)
     - above 0
     - 0.13
     - 0.85
     - 1.39
     - 0.63
     - 0.67
     - 1.26
     - 0.26
     - 0.95
     - 0.25
     - 1.27
   * - slice decisions at +1, -1, +1, -1 LSB
     - 1 0 1 0
     - 1 0 1 0
     - 1 0 1 0
     - 1 0 1 0
     - 1 0 1 0
     - 1 0 1 0
     - 1 0 1 0
     - 1 0 1 0
     - 1 0 1 0
     - 1 0 1 0
     - 1 0 1 0
   * - encoder wrong codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing. Each slice decision has the right sign, the encoder makes no wrong code, the phases never overlap, and the latch decides on 0.1 mV of either sign within the time that STB is high.

Offset under mismatch
---------------------

The offset bench was run with ten mismatch samples (seeds 1 to 10) at each crossing. The crossings are not corners of ``signoff/flash4.toml``, and none of them can be reached from one of its corners by a change of temperature or supply, because the passives or the transistor corner differ. They are therefore corners of ``benches/crossings.toml``, which includes the locked limits and otherwise repeats the settings of ``signoff/flash4.toml``. It is kept out of ``signoff/`` so that CI never reads it.

.. code-block:: sh

   signoff sim benches/crossings.toml offset --corner ss_hot_low --samples 10 -j 2
   signoff sim signoff/flash4.toml offset --corner slow --samples 10 -j 2
   signoff sim signoff/flash4.toml offset --corner slow --at temp=70 --samples 10 -j 2

The second form gives the typ, slow and fast rows, and the third the row of the slow corner at 70 C (wcs passives). The limit of offset_az is a sigma of 4.0 mV. Note that a sigma of ten samples carries a standard error of about a quarter of its value.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_az, sigma (mV)
     - offset_raw, sigma (mV)
     - auto-zero level (V)
     - tail VDS (V)
     - preamp gain at STB
   * - ss_hot_low
     - 2.04
     - 5.83
     - 0.75 to 0.85
     - 0.19 to 0.30
     - 3.10 to 4.16
   * - ff_hot_low
     - 2.16
     - 5.83
     - 0.68 to 0.80
     - 0.22 to 0.35
     - 3.23 to 4.20
   * - ff_cold_high
     - 2.11
     - 5.64
     - 0.86 to 1.03
     - 0.34 to 0.51
     - 3.24 to 4.42
   * - sf_cold_low
     - 1.99
     - 5.69
     - 0.75 to 0.87
     - 0.18 to 0.31
     - 2.89 to 4.08
   * - fs_cold_low
     - 2.14
     - 5.80
     - 0.73 to 0.86
     - 0.21 to 0.35
     - 2.95 to 4.20
   * - ff_passives_wcs
     - 2.09
     - 5.78
     - 0.79 to 0.95
     - 0.32 to 0.47
     - 3.64 to 4.13
   * - ss_passives_bcs
     - 2.27
     - 5.89
     - 0.79 to 0.90
     - 0.19 to 0.31
     - 2.73 to 3.93
   * - typ
     - 2.03
     - 5.69
     - 0.81 to 0.94
     - 0.26 to 0.40
     - 3.17 to 4.38
   * - slow
     - 1.82
     - 5.53
     - 0.75 to 0.87
     - 0.16 to 0.28
     - 3.05 to 4.27
   * - fast
     - 2.34
     - 5.84
     - 0.86 to 1.01
     - 0.38 to 0.52
     - 3.35 to 4.22
   * - slow at 70 C
     - 1.87
     - 5.67
     - 0.73 to 0.83
     - 0.17 to 0.28
     - 3.28 to 4.35

The offset after auto-zero stays between 2.0 and 2.3 mV at every crossing, within the limit.

Budgets missed
--------------

The sampler's tracking time constant is over its 150 ps budget at five of the seven crossings: ss_hot_low (202 ps), fs_cold_low (180 ps), ss_passives_bcs (170 ps), sf_cold_low (164 ps) and ff_hot_low (158 ps). It is also over at the slow corner itself (221 ps) and is 146 ps at typ. All five crossings, and slow, run at 1.08 V, where the NMOS input switches have the least gate drive at the top of the input range.

Two margins are smallest at a crossing, although the project sets no budget for them. At ss_hot_low STB is high for only 0.13 ns longer than the latch takes to decide on 0.1 mV (0.25 ns at slow). At ff_cold_high PHI2 leads STB by 1.9 preamp time constants (2.5 at fast). The ``phases_strobe300`` bench also puts STB 0.16 ns before CLK falls at 300 MS/s at ss_hot_low, short of the 0.2 ns that case R10 of the design review asks at the slow corner (0.27 ns at slow). This bears only on the 300 MS/s stretch rows.
