# fosco-phase: 4-bit phase-domain ADC macro for IHP SG13G2

fosco-phase is a hard-macro IP that digitises the phase of a constant-envelope I/Q pair into a
4-bit sector code once per microsecond, for the baseband of a low-energy GFSK receiver. It is
built on IHP SG13G2 with sg13_lv devices at 1.2 V. Its seven thresholds A·cos(kπ/8) are not made
by a resistor ladder. A 1 MHz sinusoidal reference clock (REFCLK) is sampled at trimmed
sixteenth-period instants into a switched-capacitor phase-to-voltage network, which stores the
levels with no static current. Each conversion takes the sign of Q against zero, then resolves I
against the stored levels in three SAR steps.

The design follows the time-domain reference generation of the paper cited below. Its circuits are
hand-written SPICE subcircuits on the kit's devices, its SAR control is SystemVerilog, and its
production trim procedure is Python.

## Block diagram

```
 IP IN QP QN ──► buffer: I/Q hold, input mux ──► signal followers ──► C_AZ ──┐
                                                                            ├──► comparator ──► SAR logic ──► DOUT[3:0] VALID
 REFP REFN ────► pvcn: L1..L3 on caps, sign swap, zero ──► reference followers ──► C_AZ ──┘
 CLK16 ──► delay (TRIM[4:0]) ──► CLKD ──► drivers: retime F1..F3 on CLKD ──► pvcn sampling switches
 IBIAS ──► buffer bias mirror ──► followers, delay
```

| block | file | contents |
|---|---|---|
| buffer | spice/buffer.spice | I/Q track-and-hold (200 fF), input mux with dummies, four matched NMOS followers, four 2.3 pF series capacitors C_AZ, auto-zero switches, IBIAS mirror, VAZ bias |
| pvcn | spice/pvcn.spice | three differential 200 fF pairs with PMOS sampling switches, selector with sign swap and zero |
| comparator | spice/comparator.spice | four-input StrongArm with PMOS input pairs sharing one tail, set-reset latch |
| delay | spice/delay.spice | six current-starved stages with restoring inverters, 31 identical trim units spread over the stages |
| drivers | spice/drivers.spice | kit standard cells: CLK16 input buffer, CLKD flip-flops for F1..F3, break-before-make switch drivers, DLY_OUT gate |
| core | spice/core.spice | instances of the five leaves and the wire loads between them |
| phase_adc | spice/phase_adc.spice | core and the SAR logic, which is cosimulated in Icarus through d_cosim |
| SAR logic | rtl/sar_ctrl.sv | frame counter aligned by SYNC, slot table, SAR register, DOUT and VALID |

## Results

The tables hold the figures of the first cut, all on the schematic, with the run that made each.
The full set at every corner is printed by `make test`, whose last line is the verdict.

| row | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| trim_below | at least 15 ns | 24.18 | 19.44 | 25.54 | schematic | A |
| trim_above | at least 15 ns | 23.79 | 20.02 | 24.12 | schematic | A |
| trim_step | at most 2.5 ns | 1.693 | 1.440 | 1.761 | schematic | A |
| trim_monotonic | at least 0 ns | 1.301 | 0.990 | 1.328 | schematic | A |
| reference_error | at most 8 mV | 0.79 | 0.87 (run C) | 0.46 | schematic | A, C |
| transition_22p5 | at most 0.4 LSB | 0.2 | 0.2 | 0.2 | schematic | D |
| offset_before, sigma of 30 seeds | at most 6 mV | 3.42 | | | schematic | A |
| offset_after, sigma of 30 seeds | at most 2 mV | 1.24 | | | schematic | A |
| logic_bench | 0 failures, at least 1,000 checked | 0 of 1,075 | | | RTL | B |
| logic_reset | 0 unknown outputs | 0 | | | RTL | B |

Other figures of the same runs:

| figure | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| trim code chosen by the production procedure | 14 | 17 | 12 | schematic | A, C |
| tracking lag of a pair | 3.19 ns | 3.46 ns | 2.95 ns | schematic | A, C |
| g_r/g_s, one level through each path (DR5 asks for 1 ± 0.002) | 1.020 | 1.020 | 1.019 | schematic | A, C |
| 1 mV of delvto on one comparator input, referred to the inputs, times G (mean of 30 seeds) | 1.010 | | | schematic | A |
| path gain G | 0.811 | | | schematic | A |

Run A is `signoff run signoff/phase_adc.toml` in a clean clone of commit 3a621c0, stopped before
the sectors, gfsk and transition benches had finished, because a warning voided the deck benches and
the operating point failed at ss_cold. Both are mended since (see the design notes). Run B is
`signoff sim signoff/phase_adc.toml logic` and `logic_reset` on the same sources. Run C is
`signoff sim signoff/phase_adc.toml references --corner ss_cold` on commit b11b596. Run D is
`signoff sim signoff/phase_adc.toml transition` on commit 9f5cf29, which differs from b11b596 only in
the node shunt of the operating point (1 TOhm there, 10 GOhm now). The transition lies 0.2 LSB late
at every corner (the last conversion below it is at +0.15 LSB, the first above at +0.25 LSB). That
is about 7 mV at L1, in the opposite direction to the measured g_r/g_s, so its cause is not
analysed yet. A repeat of the transition at ss_cold on b11b596 gave 0.2 LSB again. The rows
function_corners, function_typical and analog_power have no figure from a finished run yet, and
`make test` prints them with the verdict.

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog blocks and drivers, 1.08 to 1.32 V |
| VDDD, VSSD | supply | SAR logic, same range |
| IP, IN, QP, QN | input | I and Q, 0.9 V common mode, 0.5 Vpp differential full scale ±3% |
| REFP, REFN | input | REFCLK, 1 MHz sinusoid, 0.5 Vpp differential, 0.9 V common mode |
| VCM | input | 0.9 V ± 50 mV common-mode reference, charge only |
| IBIAS | input | 1 µA bias current into the macro |
| CLK16 | input | 16 MHz clock, rising edges lead REFCLK's sixteenth instants by 25 ns |
| SYNC | input | frame sync, rises once a REFCLK period at REFCLK phase 0 |
| RST_N | input | asynchronous reset, active low |
| TRIM[4:0] | input | delay code, 0 shortest |
| TEST | input | enables DLY_OUT |
| DOUT[3:0] | output | sector code: code c covers phases c·22.5° to (c+1)·22.5° |
| VALID | output | high for one CLK16 period after each conversion, when DOUT is updated |
| DLY_OUT | output | CLKD replica for the production trim |

## Timing

A frame is one REFCLK period of sixteen CLK16 slots, and slot s starts at CLK16 rising edge s.

| slots | action |
|---|---|
| 13 to 3 | I/Q track, hold at the start of slot 4 |
| 0, 1, 2 | pair k of the network tracks in slot k − 1 alone and holds at CLKD edge k |
| 13 to 4 | auto-zero: follower inputs at VCM, comparator gates at VAZ |
| 5, 6 | Q against zero |
| 7, 8 | I against L4 (zero) |
| 9, 10 | I against L2 or L6 |
| 11, 12 | I against the odd level, DOUT and VALID update on edge 13 |

Inputs return to VCM on the rising edge of a step's first slot and take their level on its falling
edge, and the comparator fires on the falling edge of the second slot. The first SYNC after reset
only sets the frame count. VALID is asserted only in frames whose SYNC rose exactly where the count
expected it, so a missing SYNC or a reset leaves VALID low until the count is aligned again.

## Production trim

A pair holds REFCLK as it was one tracking lag before its switch opens, so the switch of pair k must
open one lag after REFCLK's instant k·T/16. The procedure in phase_adc/trim.py reads the delay curve
measured at DLY_OUT over the 32 codes, the lag and the characterised offset from DLY_OUT to the
switch gate, and picks the code whose delay lies closest to 25 ns plus the lag less the offset:

    python3 -m phase_adc.trim CURVE_FILE --lag-ns 3.19 --offset-ns -0.28

A curve file has two columns, code and delay in ns. A missing code, a garbled line or a target
outside the curve is an error, and a falling step is reported.

A part is trimmed once, at 1.2 V and 27 C, and keeps its code over the whole supply and temperature
range. The references and transition benches do the same: they measure the curve and the lag on
their corner's process at 1.2 V and 27 C, pick the code, and then run the macro at the corner's own
supply and temperature with that code (they print trim_vdd, trim_temp and trim_code). The sectors
and GFSK decks use code 14, which the procedure picks on all three process corners.

## Tools

The project needs, on the machine:

| tool | use |
|---|---|
| `signoff` | the sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 with d_cosim and Icarus's libvvp | all simulations |
| Icarus Verilog | the SAR logic, compiled for d_cosim |
| IHP SG13G2 PDK under $PDK_ROOT | device models and standard cells |
| Python 3 with numpy and pytest | benches, trim procedure and tests (requirements.txt) |

## Use

| command | what it does |
|---|---|
| `make` | installs what is missing, compiles the logic and runs the GFSK burst at typical, printing codes and bits |
| `make test` | the Python tests, then `signoff run signoff/phase_adc.toml` whole, then the open items |
| `python3 -m benches.make_gfsk` | writes the GFSK stimulus in tests/cases/ |

Simulation cost. One simulated microsecond of the whole macro costs 110 to over 180 s of one core (a
300 ns profile of the whole macro at tt: 13,900 Newton iterations in 58 s, of which about 3,000 are
the operating point; the 17 µs sectors runs had taken 51 core-minutes and were not finished). The delay line takes most of the iterations, because every clock edge ramps
slowly through its six starved stages, and every kit standard cell is evaluated at every iteration.
A whole `signoff run` therefore needs about 7 core-hours: 51 µs of sectors and 33 µs of transition
over the three corners, 26 µs of GFSK at tt, a 32-code trim curve of about 18 core-minutes in each
of nine trim, references and transition runs, and 30 offset samples. On 8 cores that is over an
hour, over the 30 minutes aimed at, and the GFSK burst alone runs for over an hour on one core.
The wall time of a whole run on 8 cores has not been recorded yet, since no whole run of the present
design has finished yet.

## Open items

signoff/pending lists every row that is not met yet and every part of the specification that is not
built yet, each with its reason. `make test` prints it after the verdict.

## Reference

X. Lei, C.-H. Chan, Y. Zhu, R. P. Martins, "A 4-b 7-µW Phase Domain ADC With Time Domain Reference
Generation for Low-Power FSK/PSK Demodulation", IEEE Transactions on Circuits and Systems I,
vol. 66, no. 9, 2019.
