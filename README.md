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
                                                                            ├──► comparator: two tails, OFS ──► SAR logic ──► DOUT[3:0] VALID
 REFP REFN ────► pvcn: L1..L3 on caps, sign swap, zero ──► reference followers ──► C_AZ ──┘        ▲                       │
                                                                                                  └── OFS[6:0] ◄──────────┤
 CLK16 ──► gate (edges 15 to 3) ──► delay (TRIM[4:0]) ──► CLKD ──► drivers: retime F1..F3 ──► pvcn sampling switches
 IBIAS ──► buffer bias mirror ──► followers, follower boost, delay, comparator tails      BOOST, GATE ◄─┘
```

| block | file | contents |
|---|---|---|
| buffer | spice/buffer.spice | I/Q track-and-hold (200 fF), input mux with dummies, four matched NMOS followers, four 2.3 pF series capacitors C_AZ, auto-zero switches, IBIAS mirror, VAZ bias |
| pvcn | spice/pvcn.spice, layout/pvcn.tcl | three differential 200 fF pairs with PMOS sampling switches and injection dummies, selector with sign swap and zero; drawn in Magic, every whole-macro bench simulates its extraction |
| comparator | spice/comparator.spice, layout/comparator.tcl | four-input StrongArm with PMOS input pairs on two matched current-source tails, 7-bit offset code OFS of steered long current sources, set-reset latch; drawn in Magic, every whole-macro bench simulates its extraction |
| delay | spice/delay.spice | gate passing CLK16 edges 15 to 3, current-starved stages with supply- and temperature-compensated sources, binary groups of identical trim units |
| drivers | spice/drivers.spice | transistor-level CLKD flip-flops for F1..F3, break-before-make switch drivers and DLY_OUT gate, kit buffers for CLKB and the comparator clock |
| core | spice/core.spice | instances of the five leaves and the wire loads between them |
| phase_adc | spice/phase_adc.spice | core, a kit buffer taking the comparator's decision, and the SAR logic, which is cosimulated in Icarus through d_cosim |
| SAR logic | rtl/sar_ctrl.sv | frame counter aligned by SYNC, slot table, SAR register, offset-code search and up/down counter, delay gate, follower boost, DOUT and VALID |

## Results

The first table holds the figures of the present circuits from run AM, which is `.ci/run` on a clean
clone of the tree of commit 852ed89 beside ../shared with an empty HOME, and so `signoff run` whole on
every configuration. It ended with SIGNOFF OPEN for the macro and the comparator and SIGNOFF PASS for
the network, exit 0, after 44 minutes 29 seconds on 8 cores (275 tests passed, 2 xfailed). The
whole-macro benches simulate the network and the comparator extracted and the buffer, delay and
drivers on the schematic, with a current tolerance of 10 pA (phase_adc/macro.py); the comparator's and
the network's own configurations simulate their extractions.

| row | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| trim_below | at least 15 ns | 20.71 | 23.95 | 18.75 | schematic | AM |
| trim_above | at least 15 ns | 19.16 | 21.67 | 17.37 | schematic | AM |
| trim_step | at most 2.5 ns | 1.555 | 1.812 | 1.431 | schematic | AM |
| trim_monotonic | at least 0 ns | 1.170 | 1.364 | 1.032 | schematic | AM |
| delay_drift, code 16 over 1.08 to 1.32 V and -40 to 85 C | at most 1.5 ns | 0.696 | 1.34 | 1.43 | schematic | AM |
| trim code picked at 1.2 V and 27 C | | 18 | 15 | 21 | schematic | AM |
| reference_error | at most 8 mV | 0.353 | 2.589 | 1.509 | network and comparator extracted | AM |
| signed level errors L1, L2, L3 | | −0.35, −0.17, −0.06 mV | −1.37, −2.10, −2.59 mV | −1.04, −1.34, −1.51 mV | network and comparator extracted | AM |
| g_r/g_s, two runs at 22.5 and 202.5 degrees | 0.998 to 1.002 | 0.99952 | 0.99911 | 1.00000 | network and comparator extracted | AM |
| transition_22p5 | at most 0.4 LSB | 0.1 | 0.0 | 0.0 | network and comparator extracted | AM |
| function_corners, wrong codes of 16 sectors | 0 | 0 | 0 | 0 | network and comparator extracted | AM |
| function_ff_hot, wrong codes of 16 sectors at ff_hot | 0 | | | 0 | network and comparator extracted | AM |
| function_typical, bit errors of the 30-bit GFSK burst | 0 | 0 | | | network and comparator extracted | AM |
| analog_power | at most 36 µW | 29.20 | | | network and comparator extracted | AM |
| offset_before, sigma of 30 seeds | at most 6 mV | 3.161 | | | buffer schematic, comparator extracted | AM |
| offset_after, sigma of 30 seeds | at most 2 mV | 0.112 | | | buffer schematic, comparator extracted | AM |
| network_error, the network alone | at most 8 mV | 0.337 | 0.342 | 0.355 | extracted | AM |
| comparator_offset, sigma of 30 seeds | at most 2 mV | 0.035 (zero codes 62 to 104) | | | extracted | AM |
| OFS smallest step at the gates, 1.08 to 1.32 V | at least 0.1 mV, monotonic | 0.099 to 0.111 | 0.072 to 0.076 | −0.225 to −0.205 | extracted | AM |
| OFS largest step at the gates, 1.08 to 1.32 V | at most 0.2 mV | 0.137 to 0.144 | 0.226 to 0.231 | 0.272 to 0.285 | extracted | AM |
| OFS span each way at the gates, 1.08 to 1.32 V | at least 6 mV | 8.13 to 8.57 | 6.47 to 6.96 | 9.90 to 10.46 | extracted | AM |
| wander of the offset loop at the gates (stretch) | 0.1 mV | 0.088 | 0.072 | 0.105 | extracted, from .noise | AM |
| logic_bench, logic_reset, both planted logic faults, the planted layout fault of the network | 0 failures, 0 unknown, caught | pass | | | RTL, extracted | AM |

On the drawn comparator every part of N+ Activ lies within 17.46 µm of a substrate tie, and on the
drawn network within 9.80 µm (phase_adc.latchup on the layouts of 2baddfa).

The analog power grew from 25.7 µW (run AB) with the comparator's offset sources, which run all
the time, and the delay's larger bias. Its stretch goal of 18 µW is not met. The OFS rows and the OFS
bus fault are open (signoff/pending).

Run AB, `.ci/run` on a clean clone of 38ada80 before the present comparator, delay and buffer,
took 81 minutes (602 minutes of CPU), of which about 127 and 110 minutes of CPU went to the offset
and comparator_offset benches. Their searches that no locked row reads now run outside CI (make
offset-levels), which brought one offset seed from about 4 minutes to 54 s.

Figures of the present circuits from runs outside CI:

| figure | value | target | source | run |
|---|---|---|---|---|
| offset_before and offset_after, sigma of 199 of 200 seeds (seed 38 stopped with 'timestep too small') | 3.275 and 0.164 mV | at most 6 and 2 mV | schematic, comparator as of 38ada80 | AD |
| L1 as held in slot 12 at ff, 85 C, 1.08 V; held level change from slot 4 to slot 12 | −0.935 mV; −0.487 mV | within ±1.0 mV | extracted | AE |
| network_error at ff/85 C/1.08 V, ff/85 C/1.32 V with worst-case passives, ss/−40 C/1.08 V with best-case passives | 0.447, 0.301, 0.403 mV | at most 8 mV | extracted | AE |
| follower settling and g_r/g_s (single case) at the three crossings | at most 0.091%; 0.9986 to 0.9992 | 0.1%; 1 ± 0.002 | schematic | AE |
| trim rows at the three crossings | below 17.64 to 23.01 ns, above 16.38 to 21.24 ns, steps 0.982 to 1.758 ns | as the trim rows | schematic | AE |
| OFS at the three crossings: smallest step, largest step, span | −0.213 to 0.078 mV, 0.240 to 0.286 mV, at least 6.98 mV | 0.1 to 0.2 mV, 6 mV | extracted | AE |
| network_error with the planted strap over the F3_B rail at tt, ss_cold, ff_hot | 9.16, 7.40, 11.19 mV | fails the 8 mV row | extracted | AF |
| decision at 2 mV, offset code at mid scale, at tt, ss_cold, ff_hot | 11.5, 12.1, 11.0 ns (8.1, 8.6, 7.9 ns on the schematic) | within the 29 ns read | extracted | AG |
| extracted wiring on xa, xb, the tails, outa, outb | 36.0, 36.1, 25.2, 25.6, 11.5, 11.8 fF | | extracted | AG |
| comparator power at tt, five decisions a microsecond | 3.36 µW (2.39 µW on the schematic) | 3 µW | extracted | AG |
| comparator devices | 98 MOS and one MIM (192 before) | | schematic | AG |
| g_r/g_s, two runs, on the buffer of 38ada80 | 1.0035, 1.0159, 0.9896 at tt, ss_cold, ff_hot | 1 ± 0.002 | network extracted | AH |
| power-up, RST_N released 20 µs after the ramp: wrong codes of the four conversions after the search frame | 0, 0, 0 at tt, ss_cold, ff_hot | 0 | network and comparator extracted | AN |
| the same runs: OFS after the search, and four frames later | 79 and 80, 81 and 82, 77 and 78 | | network and comparator extracted | AN |
| the same runs: time from the end of the ramp until the comparator's tail bias vbp stays within 10 mV of its value in the last frame | 11.74, 14.09, 9.47 µs | before RST_N rises, 20 µs | network and comparator extracted | AN |
| the same for the delay's source bias pb | 5.44, 6.88, 4.32 µs | before RST_N rises, 20 µs | network and comparator extracted | AN |
| power-up, RST_N released 1 µs after the ramp, the case that fails: codes of the four conversions | 0, 0, 0, 0 at tt and at ss_cold, with OFS 0 after the search; 8, 8, 8, 12 at ff_hot, with OFS 127 | 0, 4, 8, 12 | network and comparator extracted | AN |

Run AD is `make offset200` on commit 56057c8 (107 minutes on two cores); signoff prints no sigma
when a seed fails, so the figures are read from the 199 seeds' logs. Run AE is `make crossings`
(`signoff run signoff/crossings/crossings.toml`) on the tree of dafc213, which ended SIGNOFF FAIL
on the three OFS rows that signoff/pending lists. Run AF is `signoff sim signoff/pvcn.toml network`
on copies with the strap of the planted layout fault (99 µm long; 110 µm made the lag bench stop at
ff_hot). Run AG is a decision-time deck and `signoff extract` on the drawn comparator of dafc213.
Run AH is the two-run references bench at the three corners on a copy with the buffer of 38ada80.
Run AI is `make` in the clean clone of run AC, after it, with nothing else on the machine.

Run AN is `make powerup` (`signoff run signoff/powerup/powerup.toml`) in the working tree of commit
852ed89, at the lowest priority beside run AM. Each run starts from zero supply with no operating
point: VDDA, VDDD, IBIAS, the bench's clock buffers and the static pins ramp from zero in 0.1 µs,
RST_N rises 20 µs (case ready) or 1 µs (case early) after the ramp and 50 ns before a SYNC, and the
four frames after the search frame convert 11.25, 101.25, 191.25 and 281.25 degrees with the code
that the corner's production trim picks (18, 15 and 21). It ended SIGNOFF OPEN on the early case,
which signoff/pending lists, after 53 minutes. The 20 µs wait leaves 6 µs over the slowest bias, vbp
at ss_cold, and at the release vbp is within 1.2 mV of its last-frame value at every corner. A ready
run (25.95 µs) took 852 to 865 s of one core, about 33 s a simulated microsecond, since nothing
converts while RST_N is low; an early run (6.95 µs) took 232 to 307 s.

The tables after it hold the figures of the first cut, all on the schematic, and describe commit
8ed6e87 only. Run E made every figure of them
except the logic rows (run B, which E repeated with the same figures): it is `.ci/run` on a clean
clone of commit 8ed6e87, which runs `make test` and so `signoff run signoff/phase_adc.toml` whole.
The full set at every corner is printed by `make test`, whose last line is the verdict.

| row | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| trim_below | at least 15 ns | 24.22 | 19.40 | 25.54 | schematic | E |
| trim_above | at least 15 ns | 23.81 | 19.83 | 24.06 | schematic | E |
| trim_step | at most 2.5 ns | 1.710 | 1.657 | 1.888 | schematic | E |
| trim_monotonic | at least 0 ns | 1.278 | 0.984 | 1.336 | schematic | E |
| reference_error | at most 8 mV | 0.98 | 6.34 | 5.32 | schematic | E |
| transition_22p5 | at most 0.4 LSB | 0.2 | 0.1 | 0.3 | schematic | E |
| function_corners, wrong codes of 16 sectors | 0 | 0 | 0 | 0 | schematic | E |
| function_typical, bit errors of the 24-bit GFSK burst | 0 | 0 | | | schematic | E |
| analog_power | at most 36 µW | 27.40 | (20.15) | (40.93) | schematic | E |
| offset_before, sigma of 30 seeds | at most 6 mV | 3.42 | | | schematic | E |
| offset_after, sigma of 30 seeds | at most 2 mV | 1.23 | | | schematic | E |
| logic_bench | 0 failures, at least 1,000 checked | 0 of 1,075 | | | RTL | B, E |
| logic_reset | 0 unknown outputs | 0 | | | RTL | B, E |

The analog_power row is judged at tt; the bracketed figures at the other corners are printed by the
same deck. Its stretch goal of 18 µW is not met.

Other figures of the same run:

| figure | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| trim code picked by the production procedure at 1.2 V and 27 C, kept at the corner | 14 | 14 | 14 | schematic | E |
| tracking lag of a pair at 1.2 V and 27 C | 3.149 ns | 3.530 ns | 2.875 ns | schematic | E |
| signed level errors L1, L2, L3 | +0.79, +0.98, +0.95 mV | +2.94, +5.08, +6.34 mV | −1.85, −3.86, −5.32 mV | schematic | E |
| g_r/g_s at the last decision (DR5 asks for 1 ± 0.002) | 0.968 | 0.975 | 0.964 | schematic | E |
| 1 mV of delvto on one comparator input, referred to the inputs, times G | 1.014 (mean of 30 seeds) | | | schematic | E |
| path gain G (mean of 30 seeds) | 0.811 | | | schematic | E |

Run B is `signoff sim signoff/phase_adc.toml logic` and `logic_reset` on commit 3a621c0.

The levels at ss_cold and ff_hot carry the drift of the delay from the 1.2 V, 27 C trim to the
corner's own supply and temperature (about −3.9 ns at ss_cold and +3.7 ns at ff_hot), which the
design notes explain (the present delay drifts by at most 1.43 ns, run AC). g_r/g_s missed DR5's
±0.2% in the first cut, because each level had one slot to settle through its follower while the
held I had five (within 0.1% now, run AC). At tt a reference 3% short accounts for the 0.2 LSB by which the 22.5
degree transition falls late.

Figures of the present circuits, each from one bench at one corner:

| figure | value | target | source | run |
|---|---|---|---|---|
| network_error, the network alone | 0.356 mV at tt | at most 8 mV | extracted | G |
| worst held level, slot 4 to slot 12, at ff, 85 C, 1.08 V | -0.65 mV | 1.0 mV for the whole L1 error | extracted | H |
| follower settling at the decision, largest step | 0.051% at tt | at most 0.1% | schematic | I |
| g_r/g_s in the settling bench | 1.0002 at tt | 1 ± 0.002 | schematic | I |
| g_r/g_s in the references bench of the whole macro, first-cut comparator | 1.033 at tt | 1 ± 0.002 | schematic, network extracted | J |
| cost of a simulated microsecond of the whole macro at tt, first-cut delay and comparator | 150 s | 40 s | schematic, network extracted | K |
| the same with the new delay, first-cut comparator | 80 s | 40 s | schematic, network extracted | L |
| the same with the new delay and the two-tail comparator | 120 s | 40 s | schematic, network extracted | M |
| the same under gear integration | 132 s | 40 s | schematic, network extracted | N |
| transition_22p5 under gear integration, trim code 20 | 0.1 LSB at tt | at most 0.4 LSB | schematic, network extracted | N |
| Newton iterations of a 3 µs transition segment at tt, trtol 1 and 7 | 108,972 and 74,654 | | schematic, network extracted | P |
| transition_22p5 with trtol 7, trim codes 20 and 16 | 0.1 LSB at tt and at ss_cold | at most 0.4 LSB | schematic, network extracted | Q |
| network_error with the selector rails balanced | 0.356 mV at tt, 0.396 mV at ff_hot | at most 8 mV | extracted | R |
| reference_error with the rails balanced, trim code 20 | 0.308 mV at tt | at most 8 mV | schematic, network extracted | S |
| g_r/g_s in the references bench, rails balanced | 1.009 at tt (1.016 before) | 1 ± 0.002 | schematic, network extracted | S |
| g_r/g_s in the settling bench with the rails' coupling | 1.0003 at tt | 1 ± 0.002 | schematic | T |
| offset_after, sigma of 30 seeds, at zero, +L1, -L1, +L3, -L3 | 0.136, 0.129, 0.165, 0.132, 0.148 mV | 0.3 mV | schematic | U |
| offset_before, sigma of 30 seeds | 3.18 mV | at most 6 mV | schematic | U |
| function_corners with the transistor drivers, trim code 20 | 0 wrong codes of 16 at tt | 0 | schematic, network extracted | W |
| analog_power, the same run | 25.68 µW at tt | at most 36 µW | schematic, network extracted | W |
| cost of a simulated microsecond, the same run | 61 s (23,600 Newton iterations) at tt | 40 s | schematic, network extracted | W |
| function_typical, bit errors of the 30-bit GFSK burst, trim code 20 | 0 at tt | 0 | schematic, network extracted | X |
| wall time of `make` (the GFSK burst at tt), six segments of 7.1 µs | 11 min 10 s, 566 to 585 s of one core a segment | 10 min | schematic, network extracted | X |
| comparator area, drawn | 20,065 µm² (106.4 by 188.7 µm) | | extracted | Y |
| comparator_offset, sigma of the 22 of 30 seeds that resolve every decision | 0.116 mV at tt; 8 seeds leave decisions unresolved | at most 2 mV | extracted | Y |
| decision time at 2 mV, offset code at mid scale | 19.0 ns (12.3 ns on the schematic) at tt | within the 29 ns read | extracted | Y |
| OFS smallest and largest step at the gates, 1.08 to 1.32 V | 0.098 to 0.142 mV at tt, 0.071 to 0.142 at ss_cold, 0.082 to 0.161 at ff_hot | 0.1 to 0.2 mV | schematic | Z |
| OFS span each way at the gates | 7.45 to 7.67 mV at tt, 5.58 to 5.83 at ss_cold, 9.01 to 9.17 at ff_hot | at least 6 mV | schematic | Z |
| OFS smallest and largest step at the gates on the drawn comparator | -0.107 and 0.228 mV at tt, -0.243 and 0.320 mV at ff_hot (1.2 V); no figure at ss_cold | 0.1 to 0.2 mV, monotonic | extracted | AA |
| wander of the offset loop at the gates | 0.081 mV at tt, 0.063 at ss_cold, 0.096 at ff_hot | 0.1 mV at the follower inputs | schematic | Z |
| logic_bench with the switch-request rule: failures, conversions, request changes | 0, 1,075, 8,758 | 0 failures | RTL | V |

Run G is `signoff run signoff/pvcn.toml`, which also passes DRC and LVS on the drawn network (SIGNOFF
PASS), and H is `signoff sim signoff/pvcn.toml network --corner ff_hot --at vdd=1.08`. Run I is
`signoff sim signoff/phase_adc.toml settling --corner tt`. Runs J to M are copies of the working tree
with a bench configuration of their own: J the references bench at tt, K and L one segment of two
conversions at tt (3 µs, 448 s and 240 s of one core), M the first segment of the transition bench at
tt (6 µs, 722 s). The second segment of M stopped with 'timestep too small' 3.28 µs in. Run N is
the whole transition bench at tt with gear integration (two segments of 6 µs, 797 and 788 s), which
the whole-macro configuration now uses.

Run P is two copies of the first transition segment of run N, cut to 3 µs, one with ngspice's
truncation-error factor left at the 1 that it forces in a deck with XSPICE devices and one with
xtrtol=7, run side by side (488 s and 323 s of one core). Run Q is `signoff sim
signoff/phase_adc.toml transition` at tt and at ss_cold with xtrtol=7 and a largest step of 0.5 ns
(segments of 5.95 µs, 144,000 to 154,000 Newton iterations and 710 to 770 s each on a loaded
machine), the first before the network's selector rails were balanced. Run R is `signoff run
signoff/pvcn.toml` on the balanced drawing (SIGNOFF PASS), S is `signoff sim signoff/phase_adc.toml
references --corner tt` and T is `signoff sim signoff/phase_adc.toml settling --corner tt`, both on
it. Run U is `signoff sim signoff/phase_adc.toml offset --corner tt` with 30 seeds on commit bf5daef
(26 minutes on 8 cores, 127 minutes of CPU). Run V is `signoff sim signoff/phase_adc.toml logic`
with the request-rule monitors. Run W is `signoff sim signoff/phase_adc.toml sectors --corner tt` with
the transistor drivers, the balanced network and xtrtol=7 (four segments of 5.1 µs, 309 to 318 s of
one core each, side by side with other work). Run X is `signoff sim signoff/phase_adc.toml gfsk
--corner tt`, the command of `make`, on the same circuits while about ten other simulations shared
the eight cores (2,747 s of CPU in all). Run Y is `signoff run signoff/comparator.toml` on the drawn
comparator (DRC, LVS and extraction pass) and a decision-time deck on its extraction, and Z is
`signoff sim signoff/comparator.toml ofs comparator_noise --schematic` at the three corners, and AA
the same on the extraction.

Run O is `.ci/run` on a clean clone of commit c5400e5 beside ../shared, with an empty HOME. It
ended with SIGNOFF FAIL for the macro and the comparator and SIGNOFF PASS for the network, after 65
minutes in the macro's configuration and 14 in the comparator's. Its sectors, transition and GFSK
runs were cut off by their 30 minute limit, and the offset runs of 17 of the 30 seeds (3 of 30 in the
comparator's own bench) found a threshold outside their search range. What it did measure, all
schematic with the network extracted:

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| reference_error | at most 8 mV | 0.35 | 2.90 | 4.20 | O |
| trim code picked at 1.2 V and 27 C | | 20 | 16 | 24 | O |
| g_r/g_s in the references bench | 1 ± 0.002 | 1.016 | 1.026 | 1.004 | O |
| trim_below | at least 15 ns | 20.83 | 25.34 | 19.21 | O |
| trim_above | at least 15 ns | 19.93 | 22.67 | 18.67 | O |
| trim_step | at most 2.5 ns | 1.690 | 2.013 | 1.588 | O |
| trim_monotonic | at least 0 ns | 1.127 | 1.317 | 0.963 | O |

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog blocks and drivers, 1.08 to 1.32 V |
| VDDD, VSSD | supply | SAR logic, same range |
| IP, IN, QP, QN | input | I and Q, 0.9 V common mode, 0.5 Vpp differential full scale ±3% |
| REFP, REFN | input | REFCLK, 1 MHz sinusoid, 0.5 Vpp differential, 0.9 V common mode |
| VCM | input | common-mode reference within ±10 mV of the I/Q common mode, charge only |
| IBIAS | input | 1 µA bias current into the macro |
| CLK16 | input | 16 MHz clock, rising edges lead REFCLK's sixteenth instants by 25 ns |
| SYNC | input | frame sync, rises once a REFCLK period at REFCLK phase 0 |
| RST_N | input | asynchronous reset, active low; held low for at least 20 µs after VDDA, VDDD and IBIAS are within their ranges (see Timing) |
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
| 13 to 3 | auto-zero: follower inputs at VCM, comparator gates at VAZ until edge 4 |
| 4 | zero-input decision, which steps the offset code's up/down counter |
| 3 to 12 | follower boost (BOOST) |
| 14 to 3 | delay gate open from the falling edge in slot 14 to the falling edge in slot 3 |
| 5, 6 | Q against zero |
| 7, 8 | I against L4 (zero) |
| 9, 10 | I against L2 or L6 |
| 11, 12 | I against the odd level, DOUT and VALID update on edge 13 |

Inputs return to VCM on the rising edge of a step's first slot and take their level on its falling
edge, and the comparator fires on the falling edge of the second slot. The first SYNC after reset
only sets the frame count. VALID is asserted only in frames whose SYNC rose exactly where the count
expected it, so a missing SYNC or a reset leaves VALID low until the count is aligned again.

The frame begun by the first SYNC after reset converts nothing. It searches the offset code OFS, one
zero-input decision a bit from slot 4 to slot 10, most significant first, and feeds two more
decisions in slots 11 and 12 to the counter. From then on the counter takes the decision of slot 4
of each frame and moves OFS by one step when it reaches four either way.

RST_N must be held low until VDDA, VDDD and IBIAS have been within their ranges for at least 20 µs,
so that the comparator's tail bias and the delay's source bias have charged their capacitors before
the offset search. Released earlier, the search can leave OFS at a rail, and the codes are then wrong
until the counter has walked it back, four frames a step, for up to about 500 frames. With that wait
kept, the search ends within a step of balance and the loop has settled before the first valid code
(run AN).

## Production trim

A pair holds REFCLK as it was one tracking lag before its switch opens, so the switch of pair k must
open one lag after REFCLK's instant k·T/16. The procedure in phase_adc/trim.py reads the delay curve
measured at DLY_OUT over the 32 codes, the lag and the characterised offset from DLY_OUT to the
switch gate, and picks the code whose delay lies closest to 25 ns plus the lag less the offset:

    python3 -m phase_adc.trim CURVE_FILE --lag-ns 3.19 --offset-ns -0.28

A curve file has two columns, code and delay in ns. A missing code, a garbled line or a target
outside the curve is an error, and a falling step is reported.

A part is trimmed once, at 1.2 V and 27 C, and keeps its code over the whole supply and temperature
range. Every whole-macro bench does the same: it measures the curve and the lag on its corner's
process at 1.2 V and 27 C, picks the code, and then runs the macro at the corner's own supply and
temperature with that code (it prints trim_vdd, trim_temp and trim_code).

## Tools

The project needs, on the machine:

| tool | use |
|---|---|
| `signoff` | the sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 with d_cosim and Icarus's libvvp | all simulations |
| Icarus Verilog | the SAR logic, compiled for d_cosim |
| IHP SG13G2 PDK under $PDK_ROOT | device models and standard cells |
| Python 3 with numpy, pytest and klayout | benches, trim procedure, substrate-tie measurement and tests (requirements.txt) |
| Magic | draws the network and the comparator from layout/pvcn.tcl and layout/comparator.tcl with the kit's device generators |
| KLayout | the layout pictures (`make pictures`); signoff runs the kit's DRC deck with it. The deck's latch-up rule LU.b passes an N+ Activ that comes within 20 µm of a substrate tie anywhere, so phase_adc/latchup.py measures every part of it in each drawn block (tests/test_latchup.py; a 'tool:' row in signoff/pending) |

## Use

| command | what it does |
|---|---|
| `make` | installs what is missing, compiles the logic and runs the GFSK burst at typical, printing codes and bits |
| `make test` | the Python tests, then `signoff run` whole on every configuration in signoff/, then the open items |
| `make layout` | draws the network and the comparator into build/layout/ |
| `make crossings` | the blocks' shortest benches at the range crossings (signoff/crossings/crossings.toml), outside CI |
| `make offset200` | the offset bench with 200 seeds at tt, outside CI |
| `make offset-levels` | the offset loop's residue at the levels, off VCM and with one input device shifted, 30 seeds at tt (signoff/mismatch/mismatch.toml), outside CI |
| `make powerup` | the whole macro from zero supply at tt, ss_cold and ff_hot, RST_N released 20 µs and, as the case that fails, 1 µs after the ramp, then the search frame and four checked conversions (signoff/powerup/powerup.toml), outside CI |
| `make pictures` | doc/layout_pvcn.png and doc/layout_comparator.png from the drawn blocks |
| `python3 -m phase_adc.latchup build/layout/*.gds` | the largest distance from any part of N+ Activ to a substrate tie in each drawn block (rule LU.b, at most 20 µm) |
| `python3 -m benches.make_gfsk` | writes the GFSK bit pattern in tests/cases/ |

Long records run as segments side by side (benches/segments.py). Each segment starts from reset
with SYNC at once, spends its frame 0 on the offset search and converts in the frames after it: the
sectors bench in four segments of four conversions, the GFSK burst in six of five codes (each
repeating the last code of the one before), the transition bench in two of five.

Simulation cost of the present circuits. With ngspice's truncation-error factor kept at 7 under
the cosimulated logic (xtrtol), a largest step of 0.4 ns, a current tolerance of 10 pA, the
transistor-level drivers and the comparator of 98 devices extracted, a simulated microsecond at tt
takes about 24,200 Newton iterations (run AM: 143,320 to 144,251 for each 5.95 µs GFSK segment).
On the idle machine that was about 52 s of one core (run AI, before the 0.4 ns step and the 10 pA
tolerance), against 150 s for the first cut; the 40 s aimed at is not reached. In run AM, with the
other benches running beside them, the six GFSK segments took 1007 to 1029 s each. `make`, the GFSK
burst at tt, took 6 minutes 44 seconds on the idle machine (run AI, 34 minutes of CPU), and run AM,
the whole of CI, 44 minutes 29 seconds.

Simulation cost of the first cut. One simulated microsecond of the whole macro costs about 110 to 180 s of one core
(a 300 ns profile at tt: 13,900 Newton iterations in 58 s, of which about 3,000 are the operating
point; in run E the 16 µs sectors deck took 42 to 50 minutes a corner and the 26 µs GFSK burst 70
minutes, with all eight cores busy). The delay line takes most of the iterations, because every
clock edge ramps slowly through its six starved stages, and every kit standard cell is evaluated at
every iteration. The whole of run E (`.ci/run`, empty HOME, 8 cores) took 84 minutes of wall time,
over the 30 minutes aimed at. The GFSK burst sets it: it started 14 minutes in, when the first
runs freed a core, and then ran for 70 minutes on one core. The three sectors runs, the trim curves
(32 codes in each of the nine trim, references and transition runs) and the 30 offset samples
filled the other cores within the first hour.

## Open items

signoff/pending lists every row that is not met yet and every part of the specification that is not
built yet, each with its reason. `make test` prints it after the verdict.

## Reference

X. Lei, C.-H. Chan, Y. Zhu, R. P. Martins, "A 4-b 7-µW Phase Domain ADC With Time Domain Reference
Generation for Low-Power FSK/PSK Demodulation", IEEE Transactions on Circuits and Systems I,
vol. 66, no. 9, 2019.
