Design notes
============

Each design failure met while building the macro is kept here with its cause and its fix, block by
block. Figures come from the schematic at the typical corner unless a note says otherwise.

Phase-to-voltage network
------------------------

Overlap of consecutive pairs
   Pair k+1 closes at the CLKD edge that opens pair k. When the two switches overlapped by 0.1 ns,
   the closing pair kicked REFP and REFN while pair k was still sampling, which moved L1 by -0.5 mV.
   An overlap of 0.3 ns moved it by -3.5 mV and spread the per-level lag by 4.1 mV. The drivers now
   delay the closing edge of F_k_B by one kit delay cell (about 0.4 ns) and keep the opening edge,
   which is the sampling instant, one gate from the flip-flop.

Tracking lag larger than planned
   The plan gave about 2 ns of lag. The lag bench measures 3.19 ns at tt, 3.48 ns at ss_cold and
   2.94 ns at ff_hot, because the plan left out the 5 kOhm source charging its own 200 fF of routing
   together with the pair. The trim target follows the measured lag at each corner, so the trim
   window still holds it.

Leakage of the held levels at the fast, hot, low-supply crossing
   At ff, 85 C and 1.08 V (a crossing run outside CI) the held L1 reads 1.2 mV low in slot 4 and
   falls by another 3.4 mV by slot 12. The off PMOS switches have their gates only about 65 mV above
   a held node near 1.015 V, so they leak below threshold. Half of the leakage goes through the
   sampling switch and half through the two selector switches on each node. A sampling switch of
   l = 0.2 µm only brought the droop to 2.5 mV and doubled the injection residue, so it was not
   kept. At c1p the three off devices leak about equally (0.35 nA through the sampling switch and
   0.32 nA through each selector). A T-switch with its middle node at VCM leaked more in a DC test
   (0.61 nA against 0.41 nA), because its cap-side device still has its gate only 65 mV above the
   node and must be twice as wide. The sampling switches are now 1.3 µm by 0.26 µm and every
   selector, in the network and in the buffer's mux, 1 µm by 0.5 µm. On the drawn network at ff,
   85 C and 1.08 V (`signoff sim signoff/pvcn.toml network --corner ff_hot --at vdd=1.08`) the worst
   held level then moves by -0.65 mV from slot 4 to slot 12, against -3.1 mV with the first-cut
   switches on the same drawing. L1 already reads -0.50 mV in slot 4 there, so it ends 1.15 mV low
   by slot 12, against the budget's 1.0 mV. This case stays listed.

   The sampling switches and their dummies are now 0.32 µm long and every selector, in the network
   and in the buffer's mux with its copies, 1 µm long. On the drawn network at ff, 85 C and 1.08 V
   pair 1 then moves by -0.487 mV from slot 4 to slot 12 and L1 reads -0.447 mV in slot 4, so it
   is held 0.93 mV low where it is last used (`signoff sim signoff/pvcn.toml network --corner
   ff_hot --at vdd=1.08` on a copy with these sizes). Longer sampling switches alone (0.32 µm)
   left 1.05 mV, and the longer selectors alone 1.03 mV. The network bench now prints each level as
   held in slot 12 (held_error_l1_mv and the others), and the crossings configuration holds L1
   within 1.0 mV there as a row.

Injection of the longer sampling switches
   The longer switch carries more channel charge, and its injection made the per-pair lags differ
   (2.86 to 3.45 ns). Each capacitor now has a dummy of half the switch's width with both channel
   ends on the capacitor, turned on by an inverter as the switch turns off, so it takes back the
   half of the channel charge that lands on the capacitor, with the same dependence on the level.
   The lags then agree within 0.04 ns (3.09 to 3.12 ns at tt on the schematic). The track-and-hold
   in the buffer has the same switches and dummies. The inverters were kit cells at first and are
   now transistor pairs, which the network's drawing places like its other devices.

Wiring of the drawn reference lines
   RP and RN run along all eight columns, about 130 µm, and each carries seven switch terminals.
   With every rail at 1 µm pitch the extraction gave them 43 fF each, and the rail order coupled
   F1_B into REFN by 8 fF and into REFP by 0.4 fF. The rails are now ordered so that REFP and REFN,
   and RP and RN, each have a quiet rail on both sides, and RP and RN have an empty track on each
   side, which brings them to 40.4 and 40.8 fF. A strap to RN crosses RP, while a strap to RP
   stopped at RP, which left RN 1.8 fF heavier. Each strap to RP now runs on to just above RN,
   which brings the difference to 0.4 fF, inside the 0.6 fF that the follower inputs may differ by.
   The buffer's estimated wire on its signal follower inputs is now 41.6 fF, and on its hold nodes
   7 fF, as the drawn RP, RN and pair nodes. Charge sharing with that wire divides a level by about
   0.84 on both paths alike.

Selector gates coupled unequally into RP and RN
   The whole-macro references bench read g_r/g_s = 1.016 at tt, where the settling bench read
   1.0002. Saved waveforms of the last decision at 22.5 degrees showed both followers and both
   C_AZ couplings equal within 0.05%, and L1 reaching the follower inputs 1.2% larger than the held
   I, relative to what each held before it connected. The extraction gave the answer: each column
   drew the RN selector's rail strap between two selector gates and the RP strap between a selector
   gate and the dummy's gate, so R1P_B coupled 1.70 fF into RN and 1.26 fF into RP. As a level
   connects, its selector gate falls by the supply and kicks RN 2 mV further than RP, which reads as
   a larger level. The n columns now put the RN selector where the p columns put the RP selector,
   and every selector gate rail couples into RP and RN within 0.08 fF. The buffer's follower inputs
   now carry 43 fF (the rails' 40.6 fF with their 1.4 fF to each other counted again, since a
   differential step sees it twice, and the 1 fF line), and its hold dummies the junctions that the
   drawn dummies have (1.08 pF of source area, against 0.22 pF in the schematic). The references
   bench at tt then reads g_r/g_s = 1.009 (schematic, network extracted). Reading the gates' zero
   before the slot 4 decision instead of after it moves that figure by 0.4%, because the decision's
   kickback lands on both paths with opposite signs, so a single-run reading cannot resolve the
   remaining 0.5%. The settling bench, with the rails' coupling and the drawn dummies, reads 1.0003.

Planted layout slip
   A metal4 strap from the top plate of pair 3P laid along the F3_B track (99 µm of it, right above
   the sampling gate rail) passes DRC and LVS, because it adds no device and no net, and moves the
   stored L3 by 9.2 mV at tt, 11.2 mV at ff_hot and 7.4 mV at ss_cold (network bench on a copy
   with the strap). The whole row's width (110 µm) moved pair 3 so far that the lag bench read a
   lag of 15.7 ns at ff_hot and stopped, which signoff counts as a crash and no catch, so the
   planted case stops short of the last column. It is tests/faults/pvcn_plate_over_sampling_rail.patch,
   caught by network_error.

Device generator and the smallest n-channel device
   The kit's generator draws a 0.3 µm wide n-channel device with a first-metal area and contact
   spacing that the kit's rules refuse, so the dummies' inverters use 0.6 µm.

Kit cells in a network-only bench
   The lag bench drives the network through kit buffers, but signoff adds only the kit cells that
   the listed blocks use, and the network uses none. The benches now copy the kit cells that they
   need into the deck unless the cell netlist already holds them.

Buffer and comparator
---------------------

Reference follower slewing at the decision
   The first-cut reference follower slewed from its 2 µA sink and then settled with a time
   constant of 12.5 ns, so g_r/g_s read 0.968. The followers are now 8 µm by 1 µm (the same area,
   more gm for the current, less Cgs), and each has a second sink switched on by BOOST, a
   250 kOhm rhigh resistor behind a small switch. The logic holds BOOST high from edge 3 to edge
   13, so every return to VCM, every level, the end of auto-zero and every decision see one
   current, and the current never steps while the comparator fires. A first boost made of a
   switched mirror kicked the bias line by 30 mV, which recovered over 130 ns. A resistor puts no
   charge on a bias line. The settling bench reads 0.051% at tt against the 0.1% rule and
   g_r/g_s = 1.0002 (schematic, with the drawn network's wiring on its reference lines). The boost
   costs about 5 µW at tt against the 1 µW of the budget.

Charge on the follower gates at release from VCM
   With the boost on only from the falling edge that connects a level, the charge left on each
   follower's Cgs when its input left VCM depended on how far the return had settled, which
   differed between the paths, and the settled g_r/g_s read 0.986 to 0.994. The boost now starts a
   slot earlier.

Hold node lighter than a pair node
   A pair node carries two selectors and its wire, a hold node one mux switch, which made g_r/g_s
   read 0.14% high. Each hold node now has a dummy with both channel ends on the node and the
   pair node's extracted wire.

Comparator offset of about 4 mV in the first cut
   The first input pairs (8 µm by 4 µm in strong inversion) and a strong tail carried so much channel
   charge that the comparator's internal nodes dropped to -0.8 V when it fired. The reset NMOS then
   conducted and added their own mismatch. The inputs are now 48 µm by 1 µm in moderate inversion
   behind a 3 µm by 1 µm tail, which limits the dip to about -25 mV. The offset at the gates is now
   0.86 mV sigma.

Latch mismatch
   After that fix, the latch devices referred 0.16 to 0.24 mV per mV of threshold mismatch to the
   gates. They were enlarged and the output resets were lengthened, which costs about 2 ns of
   decision time.

Kickback on the floating gates
   Firing the comparator lifts the floating gates and the follower outputs by about 170 mV, which
   cuts the NMOS followers off. The four sinks then recovered unequally and added 1 to 2 mV of
   offset after auto-zero. A 0.5 pF shunt on each follower output cuts the kick to a tenth.

Offset search at the wrong node
   The first offset bench searched after_mv at the Q pins. Charge sharing between the hold capacitor
   and the follower input (0.91) made the 1 mV delvto check read 1.11 times 1/G. The search is now
   referred to the follower inputs and reads 1.00 to 1.03.

Metastable latch at the operating point
   The operating point left the set-reset latch half way (both outputs at 0.61 V), so the first
   decision raced it and inflated one sample's offset to 3 mV. The offset bench now sets the latch
   with an initial condition.

Unequal wire on the follower inputs
   The buffer put 1 fF of wire on its signal follower inputs, while the network's selector rail puts
   4 fF more on RP and RN. Through the charge sharing with the 200 fF hold capacitors that is a gain
   difference of about 2% between the paths, ten times the budget of DR5. The mux rail on the signal
   inputs now carries the same 40 µm estimate as the selector rail.

Comparator offset outside the auto-zero
   The specification has the four-capacitor scheme cancel the comparator's offset as well as the
   followers', but the comparator gates sit at VAZ during auto-zero, so its own offset is only
   divided by the path gain. A study on a side branch switched each gate onto the drain of its own
   input device during auto-zero, with a 2.8 µA tail into two diode-connected NMOS loads, so that
   each C_AZ would store its input device's threshold. It read 1.31 mV sigma after cancellation over
   30 seeds (1.24 mV without it), one seed stopped with a time step too small, and 1 mV of delvto on
   one input still read 0.33 mV. The loads and the latch PMOS take about a quarter of the input
   pairs' current change, so only about 70% of a threshold is stored, and the latch's own offset
   (about 0.85 mV of the 1.13 mV sigma at the gates) stays outside the loop. It was not adopted.
   A scheme that also holds the latch inside the cancellation is still needed.

Drawn comparator slower than its schematic
   The comparator is drawn in seven device rows with a source-drain channel above and a gate
   channel below each, joined by metal4 spines, the input devices split in halves as a
   common-centroid quad, and the offset cells of the two tails mirrored about the latch's axis. It
   is DRC clean and matches its schematic, but the extraction puts 73 and 72 fF on xa and xb, 73
   and 70 fF on the tails and 14 fF on outa and outb, where the schematic estimated 3, 3 and 2 fF,
   because every spine runs the height of the block and the offset cells hang on xa and xb. A
   decision at 2 mV then takes 19.0 ns against 12.3 ns, and near balance each halving of the input
   adds about 1 ns against 0.45 ns. In the 30-seed comparator_offset run on the extraction, 8 seeds
   left 1 to 3 decisions unresolved at the read 29 ns after the comparator fires; the 22 others
   give 0.116 mV sigma (0.131 mV on the schematic). Removing wiring from a copy of the extraction
   put about 5 ns on xa and xb, 3 ns on outa and outb and 2 ns on the tails. Packing the channel
   tracks, a compact block of offset cells beside the quad, or stronger tails or latch would mend
   it. Until then the whole-macro configuration simulates the comparator's schematic (without the
   wiring estimates, which the drawing replaced); with the extraction in place the transition bench
   at ss_cold still read 0.1 LSB. On the way, the first spine order ran CLKC beside GRN (13.8 fF)
   and NBD (10 fF) and stopped every decision, so the sensitive nets now sit in a block between
   VSSA spines; unequal strap lengths on xa and xb put the zero code at 92 to 97 until the pair
   members swapped sides from row to row (51 to 74 after); a p diffusion in an n-well narrower than
   2.28 µm was read back as a bipolar device, so every well is at least 2.6 µm tall; and the kit's
   generator draws a size that is an odd multiple of 5 nm 5 nm larger, so the offset cells' drawn
   weights differ from the schematic's by up to 0.5%. On the extraction the offset code is not
   monotonic (smallest step -0.107 mV at tt and -0.24 mV at ff_hot, largest 0.23 and 0.33 mV),
   and at ss_cold and at tt with 1.08 V the ofs bench gives no figure because decisions stay
   unresolved; whether the rounded sizes or the wiring unbalance the cells was not separated. Both
   causes went with the compact drawing and the new offset cells below.

Offset code step and span
   The ofs bench (comparator alone, schematic, thresholds referred to the gates) finds a monotonic
   code at every corner and supply, with a largest step of at most 0.161 mV, but a smallest step
   of 0.098 mV at tt, 0.071 mV at ss_cold and 0.082 mV at ff_hot, and a span of only 5.6 to 5.8 mV
   each way at ss_cold. The step is a current ratio over the input pair's gm, so it follows kT/q
   (0.75 times its tt value at ss_cold, 1.2 times at ff_hot), and bits 1 and 2 sit 4 to 5% above
   and 2 to 4.5% below their weights at every corner, where the cell comments promised 2%. Referred
   to the follower inputs through G (0.77 to 0.81) the ss_cold span passes and the ff_hot largest
   step (0.21 mV) fails. A step that does not follow kT/q, and binary cells built from whole units,
   would mend both. The offset cells were replaced since (see Offset cells as steered current
   sources), and the new cells miss the step rows at ss_cold and ff_hot for another cause.

Offset code under mismatch
   The 30-seed comparator_offset run found steps of -0.72 mV (at code 31 to 32) and +0.93 mV (95 to
   96). A sensitivity run puts the cause in the threshold mismatch of the cells' conducting devices
   (2.1 mV sigma at about 1.1 µm²), each referred to the gates at 0.021 to 0.032 mV per mV. A cell
   swaps eight devices, so its weight carries about 0.13 mV sigma whatever its size, and a carry
   that swaps six cells about 0.31 mV. The step uses about 4% of each cell device's current, so a
   small long device whose whole current is steered between xa and xb would cut that error about
   twentyfold, where enlarging the present devices would take sixty times their area. Mended by
   the steered current sources below.

Comparator benches under trapezoidal integration
   One ofs run at ff_hot and 1.2 V stopped with 'timestep too small' at the bias node under
   trapezoidal integration, so the ofs and comparator_noise benches run under gear.

Offset cells as steered current sources
   The 128 devices of the offset cells, whose conducting devices each carried about 0.13 mV sigma of
   weight and hung 64 drains on xa and xb, are replaced by eight cells of two long PMOS sources
   (6 µm, 0.16 to 4.8 µm wide) from a bias of their own, one drain on xa and one on xb, with the
   switch at the source of the one that is on. The comparator has 98 devices in place of 192.
   Failures on the way: a cell current steered by switches at the drains left the cell node
   following xa, and its charge outweighed the step with the sign reversed (±13 mV); cells as long
   devices on the tails with their gates on the inputs pulled xa down with their channel charge as
   the tail rose, again reversing the sign; a 0.3 µm NMOS as the cells' reference spread the step
   1.8 times from ss_cold to ff_hot, until it was drawn like the tail's reference but longer (1.39
   times); widths scaled with the weight gave the narrow sources up to 15% more current a micron, so
   the carry from 31 to 32 went negative, until the widths were trimmed at tt. That trim holds only
   at tt, because the kit's width offset moves with the corner: weight 1 reads 0.69 of its share at
   ss_cold and 1.78 at ff_hot, so the code misses its step rows there and is not monotonic at
   ff_hot (ofs bench on the extraction: smallest step 0.101 to 0.118, 0.072 to 0.075 and -0.196 to
   -0.213 mV at tt, ss_cold and ff_hot over 1.08 to 1.32 V, largest 0.140 to 0.148, 0.225 to 0.235
   and 0.273 to 0.286 mV, spans 8.2 to 8.7, 6.5 to 7.1 and 10.0 to 10.5 mV each way). Bits made of
   whole repeated fingers of one width, or weighted by length at a common width, would keep their
   weights. In a 30-seed comparator_offset run on the extraction every step lay between 0.033 and
   0.190 mV (against -0.72 to +0.93 mV before). The sources run all the time, about 0.5 µA, and the
   comparator takes 3.36 µW at tt on the extraction (2.39 µW on the schematic) against the 3 µW
   aimed at.

Compact drawn comparator
   The offset cells now flank the common-centroid input quad, the xa halves on the left and the xb
   halves mirrored on the right, each source beside its switch, and the tail-cut gates sit beside
   the latch rows. The extraction puts 36.0 and 36.1 fF on xa and xb, 25.2 and 25.6 fF on the
   tails and 11.5 and 11.8 fF on outa and outb (73, 72, 73, 70 and 14 fF before), and the latch
   devices are 0.25 µm long in place of 0.5 µm. A decision at 2 mV takes 11.5, 12.1 and 11.0 ns at
   tt, ss_cold and ff_hot on the extraction (8.1, 8.6 and 7.9 ns on the schematic), and no decision
   of the 30-seed run was left unresolved at the read. The whole-macro configuration now simulates
   the comparator extracted. Failures on the way: the tail-cut gates in the bias rows carried 55 to
   61 fF with 32 fF between them; a clock spine beside the OFS0 spine coupled 24 fF; cell rows about
   50 µm from a well tap failed the kit's latch-up rule, so a tap follows every second cell. At mid
   code the drawn block has about +2.3 mV of systematic offset at its gates in the ofs bench's
   single decision (-0.07 mV on the schematic), whose source is not found yet; the offset code
   takes it out (the offset bench, buffer and extracted comparator, reads a gate offset of +2.6 mV
   and codes of 87 to 91 on two seeds). One sample of the comparator_offset bench stopped with
   'timestep too small' at nbd under trapezoidal integration and ran through under gear, which that
   bench now uses too. In the next 30-seed run (`signoff run signoff/comparator.toml`, extraction)
   seed 21 stopped the same way under gear, and the other 29 gave 0.048 mV sigma with zero codes
   of 62 to 108, so a seed whose own offset adds to the systematic one comes within 19 codes of the
   top of the range at tt.

Substrate ties beside a long channel
   The kit's latch-up rule LU.b asks that every part of N+ Activ lie within 20 µm of a substrate
   tie. Cause: XMBU's channel is 30 µm long, and with ties only at the ends of its stretch of the
   last row, its middle lay 26.5 µm from the nearest one (phase_adc.latchup on the layout without
   the tie); the kit's DRC deck, which signoff runs, flags an N+ Activ only when no part of it comes
   within 20 µm of a tie, so it passed. Fix: a tie on each side of XMBU. On the drawn comparator
   the farthest part of any N+ Activ now lies 17.46 µm from a tie, and on the drawn network
   9.80 µm (phase_adc.latchup; tests/test_latchup.py measures both blocks in CI). The tie shifts
   the last row by 0.65 µm. On the extraction (signoff's pex of both layouts) the wiring of xa, xb,
   the tails, outa, outb and vbp moved by at most 0.07 fF, and that of the OFS lines by up to
   19 fF, since each of their spines stands at the middle of its tracks, which moved with the row.

Delay and drivers
-----------------

Delay drift over supply and temperature
   A part keeps the code trimmed at 1.2 V and 27 C. On the ss process that code (14) gives 28.38 ns
   at 1.2 V and 27 C but 24.48 ns at ss_cold, 3.9 ns early, and the stored levels then read 2.9,
   5.1 and 6.3 mV high. At ff_hot the levels read 1.8, 3.9 and 5.3 mV low, about 3.7 ns late. The
   starved part of the delay falls by 22% at ss_cold, of which the supply explains 10%, since the
   stages ramp at a current set by IBIAS to a trip point near half the supply. The rest comes with
   the mean step, which falls from 1.57 to 1.21 ns, so the trim units add less delay at low supply
   and temperature. That part is not analysed yet, and the drift is not mended.

Non-monotonic step from 15 to 16
   With one switch a bit on each stage, an on switch adds about 1.2 fF of its own capacitance that
   does not scale with the bit's weight. Bits 0 to 3 together then loaded more than bit 4, and the
   step from 15 to 16 was negative. Every trim capacitor now has its own switch, so all 31 units are
   identical and the curve is monotonic by construction.

Unequal rising and falling delays
   A stage whose load switches were PMOS only loaded its capacitor on the falling edge of the slow
   node but hardly on the rising one, because the capacitor was left near the PMOS threshold. The
   rising CLKD edge then grew with the code while the falling edge did not, so the CLKD pulse would
   have vanished at high codes as in DR6. The unit switches are transmission gates.

Simulation cost of the first delay line
   The first delay line (six stages with an extra inverter each, 31 units of three devices and
   positive-feedback accelerators) met the trim rows at every corner, but it took 89% of the
   Newton iterations of the whole-circuit transient, at about 240 s of one core for each simulated
   microsecond. Its steps were short because of the stiff unit nodes and the accelerators. The
   present line keeps six stages and 31 identical units with two devices each and no accelerator,
   with twice the stage current and twice the unit capacitance. It needs about half the iterations.

Trim curve depends on the edge's history
   A curve taken in one transient, with the code changed between edges, showed steps from -1.4 to
   4.6 ns. Every code change kicks the delay's bias lines, whose filters recover in more than 100 ns,
   so each edge saw a different bias. Each code is now measured in its own transient from its own
   operating point, at the third edge, so every code has the same history.

Stiff bench nodes
   The trim bench first drove TEST and the idle inputs through 1 kOhm, which stopped ngspice with a
   time step too small. Those inputs are driven through kit buffers, as the logic inputs of every
   bench are.

Second delay line
   The delay now has a gate ahead of five starved stages, each a starved inverter, a 0.6 µm by
   0.6 µm detector and two squaring inverters, with 81 devices against the first cut's 176. Bit k
   switches 2^k identical units (3.5 fF grounded through an NMOS switch on the bottom plate), so the
   curve is monotonic by construction. A long NMOS with its gate at VDDA adds a supply-following
   share to a quarter copy of the reference. Failures met on the way: an idle unit's floating
   bottom plate clamped below ground on the first edge, until the starved nodes rested low; mirror
   fingers of unequal width in weak inversion spread the current by 22% from ss to ff, until every
   mirror was built of equal fingers; the sources' kickback on pb sped the later stages by 18% and
   put burst edges 1.4 ns behind an isolated edge, until pb got 2.4 pF; stage 1 units weighed 7%
   more, until bits 2 to 4 put a fifth to a quarter of their units on stage 1; the MIM model's
   series resistor on a starved node stopped trapezoidal runs, until the switch side took the plus
   pin; a 1 ns largest time step scattered one code by 0.8 ns at ff_hot, so the trim and drift decks
   use 0.2 ns. The whole-macro decks still use 2 ns, which may scatter CLKD by 0.4 to 0.8 ns.

   Trim bench (schematic): below_ns 20.80, 25.27, 19.28; above_ns 20.00, 22.80, 18.81; largest
   step 1.64, 1.96, 1.69 ns; smallest step 1.12, 1.28, 0.94 ns at tt, ss_cold and ff_hot. Every trim
   row is met; the smallest step at ff_hot misses the plan's 1.1 ns, because the curve bends at low
   codes. Code 31 at ss_cold is 53.6 ns and its slowest stage 11.3 ns. Static power is 0.89 µW at
   tt, 3.1 µW with five edges a frame.

Drift of the second delay line
   At code 16 the drift bench reads 0.72 ns on tt, 2.29 ns on ss (at 1.08 V and -40 C) and 1.74 ns
   on ff (at 1.32 V and 85 C), against ±1.5 ns. At ss and -40 C the detectors slow because 1.08 V
   lies close to Vtn + |Vtp|; at ff and 85 C the compensating NMOS loses mobility. What remains is
   an interaction of supply and temperature of 0.5 to 0.8 ns and a residue that changes with the
   process, so one compensation that does not follow the process cannot cancel both. This is the
   first recorded attempt at the drift line (the first cut's -3.9 and +3.7 ns came before any
   compensation).

Detectors and bias of the third delay line
   Probes on every stage of the drift bench's stimulus split the drift at ss, 1.08 V and -40 C into
   -1.62 ns from the ramps and +3.66 ns from the detectors and squaring inverters, whose delay
   grows steeply as 1.08 V nears Vtn + |Vtp| in the cold. At ff, 1.32 V and 85 C the ramps add
   3.15 ns and the restoring stages take off 1.42 ns, and XMV followed the supply about 1.6 times
   more strongly cold than hot. The detectors are now 1 µm n-channel and 1.5 µm p-channel devices
   (0.6 µm before), which halves their share of the delay in the cold. The source bias takes a third
   of the reference (three devices in series), XMV is 200 µm long, and a long PMOS sink XMH (0.15 µm
   by 85 µm, gate at ground) adds most at a high supply on ff. The trim units are 4.2 fF (1.61 µm
   square), so the steps stay as they were with the higher current, and pb carries 3.5 pF, which
   brings an isolated edge back within 0.09 ns of a burst edge. Failures on the way: detectors of
   0.3 and 1.2 µm read 2.69, 1.75 and 3.90 ns; dropping the squaring inverters of stages 1 to 4 left
   the next stage's n-channel switch on while the slow detector output fell (4.32 ns at ff); wider
   detectors alone lengthened the delay by about 20%. The drift bench now reads 0.696, 1.34 and
   1.43 ns at tt, ss and ff (schematic), with every trim row met (below 20.71, 23.95 and 18.75 ns,
   above 19.16, 21.67 and 17.37 ns, largest step 1.555, 1.812 and 1.431 ns, smallest 1.17, 1.364
   and 1.032 ns) and code 31 at ss_cold 54.1 ns. Static power at tt is 1.12 µW against 0.87 µW,
   since the bias branches carry 0.46 µA in place of 0.35 µA. The drift has only 0.07 ns of margin
   at ff. The device count stays 81.

Simulation cost of the delay and drivers
   Delay and drivers alone at tt, five edges a frame: the first cut passing all 16 edges cost
   47.0 s per simulated microsecond, the first cut behind a gate 24.8 s, the new line 26.6 s. The
   delay alone went from 7.8 to 4.8 s, but the drivers' kit cells, about 400 devices, now dominate.
   In the whole macro at tt the new line brought one microsecond from 150 s to 80 s of one core.

Switch drivers of transistors
   The drivers were kit cells, 284 transistors: three reset flip-flops of 34 devices retiming the
   pair enables onto CLKD, thirteen four-stage delay cells for the break-before-make edges and the
   pairs' closing edges, and thirteen NAND gates. Every one of them is evaluated at every Newton
   iteration of a whole-macro run. They are now hand-drawn cells of 121 transistors and five kit
   cells of 14. Each flip-flop is a pass-gate master and slave with weak keepers, 15 devices, and
   the three share one inverter pair on CLKD. Each follower input has one slow inverter on its zero
   request, which delays every level switch of that input, and a NAND per switch. The trim rows and
   the drift are unchanged within 0.05 ns at every corner, the sampling edge follows CLKD by 0.27 ns
   at tt (0.26 ns before), and one references deck at tt takes 186 s in place of 253 s with its
   stored levels within 0.015 mV. The shared slow inverter relies on the logic requesting the zero
   switch of an input exactly when it requests no other switch of that input, which the logic
   bench now checks. Two failures on the way: a slow inverter of 1.5 µm length on the slave node
   loaded it, so the sampling edge came 0.81 ns after CLKD and the pairs overlapped by 0.12 ns at
   90% of the swing, until a minimum-size inverter with long devices in the NAND took its place.
   A reset device on the slave node alone did not clear a pair while CLKD was high, because the
   master drove through the open slave, so the master's inverter became a NAND with RST_N.

Whole macro
-----------

Trim target on the wrong side of the instant
   The plan put the trim target at t_lead less the tracking lag. A pair holds REFCLK as it was one
   lag before its switch opens, so that target opened the switches 3.7 ns before the instants and
   stored REFCLK from 6.9 ns before them. The first references run at tt read errors of 4.3, 7.7
   and 9.8 mV on L1 to L3, in the ratio of sin(kπ/8) that a timing error gives, with the delay in
   the macro within 0.4 ns of the trim bench's curve. The target is now t_lead plus the lag, less the
   offset from DLY_OUT to the switch.

Simulation options
   A study of the whole-circuit transient with the first delay line found that every setting that makes it several times
   faster (relative tolerance of 1e-3, a larger truncation-error factor) moves the CLKD edges by
   nanoseconds or stops CLKD altogether, which would sample the references at the wrong instants.
   The XSPICE bridges force ngspice's truncation-error factor to 1 for the whole circuit. The benches
   use trapezoidal integration at a relative tolerance of 1e-4, about 15% faster than gear at the
   same tolerance, with CLKD within 35 ps and the stored levels within 25 µV of the gear run.

Truncation-error factor under the cosimulated logic
   ngspice lowers the truncation-error factor trtol from 7 to 1 in any deck with an XSPICE device,
   so every whole-macro deck ran with a time-step control seven times tighter than the block
   benches, the trim curves among them. Setting xtrtol to 7 cut the Newton iterations of a 3 µs
   transition segment at tt by 31% (74,654 against 108,972), moved no CLKD or sampling edge of the
   first 1.4 µs by more than 0.16 ns (most by under 0.05 ns), and left the figures where they were
   (references at tt: largest level error 0.308 mV against 0.35 mV, g_r/g_s 1.0164 against 1.016;
   transition at tt: 0.10 LSB in both). One references deck then stopped with 'timestep too small'
   4.6 ns into a delay-line ramp of the search frame, where the step had grown across the slow
   ramp. With a largest step of 0.5 ns in place of 2 ns it ran through in the same time (219 s
   against 217 s for 1.86 µs), so the whole-macro decks bound the step (now 0.4 ns). A relative
   tolerance of 1e-3 was tried on the same 3 µs segment and stopped with 'timestep too small' at
   the bias input 2.06 µs in, so the tolerance stays at 1e-4. The testbench now also drives its static pins
   (reset, test and trim) from sources behind 2 kOhm instead of seven kit buffers. A Newton
   iteration of the whole macro costs about 3.9 ms of one core, and a simulated microsecond takes
   about 29,000 iterations over the first 1.4 µs (reset and the search frame) and 22,000 in steady
   conversion, so about 115 s and 85 s, against the 40 s aimed at.

Newton stall at the delay's last detector
   Cause: whole-macro decks stopped with 'timestep too small, cause unrecorded' where the fifth
   detector output r5 falls through mid-supply, about 28.6 ns after a CLK16 edge (two sectors
   segments at ff_hot; the first GFSK segment at tt at a 0.5 ns step). Newton failed there in 100
   iterations at every step down to 5e-22 s, after some 150 ns at about ten iterations an accepted
   point against 4.5 elsewhere. Which deck stopped changed with femtofarads of wiring in another
   block; 0.5 fF of wire on each of the delay's gb, r, s and y nodes, the KLU solver, a tighter pivot
   threshold or a 10 µV node tolerance each moved the stop to another edge or deck. Fix: the
   whole-macro decks use a current tolerance (abstol) of 10 pA in place of 1 pA; the two sectors
   segments that had stopped then run through at 4.5 iterations a point at the 0.4 ns step, and
   at 0.2 ns (schematic of the delay, network and comparator extracted).

Operating point of the whole macro
   At tt the operating point of the whole macro converged only through ngspice's transient
   fallback, and at ss_cold even that diverged to NaN on every node, so the references and
   transition benches stopped there. Raising the iteration limits (itl1 and itl6 of 1000, which the
   first trim bench needed at ss_cold) made the fallback fail at tt as well. A shunt from every node
   to ground (the simulator option rshunt, like gmin a convergence aid and no element of the circuit)
   lets the operating point converge. At 1 TOhm it converged at ss_cold with trim code 17 but not
   with code 14, and at 100 GOhm and 10 GOhm with both, so 10 GOhm is used at every corner. It
   leaks 100 pA a volt, which moves the 0.2 V difference of a 200 fF hold pair by about 50 µV over a
   conversion.

Latch at the logic's threshold
   In one run the comparator's set-reset latch settled half way at the operating point, right at the
   logic's input threshold, and the analog and event-driven solutions then alternated until ngspice
   gave up. The testbench now starts the latch decided with an initial condition on its outputs. The
   first version named the output as a node inside core, where it is a port, so ngspice ignored it
   with a warning that voids a deck bench.

Reference path not settled at the decision
   The references bench first read the signal gain in slot 8 and the reference gain in slot 10, each
   one slot after its input connected, with I at 10 degrees against L2, and found g_r/g_s = 1.020.
   Saved waveforms at ss_cold and tt showed that neither path settles within the slot it has. The
   falling follower output slews from its 2 µA sink into the 0.5 pF kickback shunt and the series
   C_AZ, and then settles with a time constant of about 16 ns, so the gates still move by about
   0.5 mV/ns when the comparator fires. I stays connected from slot 7 on, so by the last two
   decisions its path has settled, while each level has had only the one slot since it connected.
   The bench now reads both gains at the last decision at 22.5 degrees, where the held I meets L1,
   and finds g_r/g_s = 0.968 at tt, 0.975 at ss_cold and 0.964 at ff_hot. A reference 3% short
   makes the 22.5 degree transition fall about 0.2 LSB late, which is what the transition bench
   shows at tt. This is not mended yet. A larger follower current would cost about 5 µW for each
   extra microampere a follower, and a smaller kickback shunt brings back the offset that it cured.

Gain ratio read from one run
   The references bench read g_r/g_s as each path's gate change from the end of auto-zero over its
   input, in one run at 22.5 degrees. A reference offset of 0.1 mV at the decision then read as
   0.5% of gain. The bench now runs 22.5 and 202.5 degrees side by side, where the held I and L1
   both change sign and the offsets do not, and takes each gain from the differences. On the
   committed buffer that reading gave 1.0035, 1.0159 and 0.9896 at tt, ss_cold and ff_hot. Waveforms
   of both runs put all of the error in the charge sharing at the follower inputs (1.0168 at
   ss_cold, 1.0038 at tt), with the followers and the C_AZ coupling within 0.1%.

Wire copies scaled by the cap corner
   The buffer's copies of the network's wiring (the pair-node wire on each hold node, the rail on
   sp and sn) were cparasitic estimates, which the kit scales by the corner's wire capacitance
   (1.1 at ss_cold, 0.9 at ff_hot), while the extraction writes the network's wiring as fixed
   capacitors that no corner scales. That moved g_r/g_s by about +1.2% at ss_cold and -1.4% at
   ff_hot. The copies are now divided by the kit's corner factor, so they stay equal to the
   extraction at every corner. The extracted devices also carry the kit's post-layout flag, which
   shortens their gate overlap, so sp and sn carry 1.4 fF less than the drawn RP and RN (set from
   the references bench with the 1 µm selectors). g_r/g_s then reads 0.99983 at tt and 1.0007 at
   ff_hot (references bench, schematic with the network extracted, before the comparator's
   extraction was added), and the settling bench's paired reading, with its copy of the network
   corrected the same way, agrees within 0.1%. In silicon both wires follow the corner together, so
   the ratio does not depend on it.

Sectors deck ran its transient twice
   A .meas line in a deck whose control section also runs the transient makes batch ngspice run the
   transient once more after the section ends. The logic's cosimulation cannot be started twice, so
   the second run went on with the logic detached, printed warnings and a failed power measure, and
   the sign-off found no figure for the sectors rows. It also doubled the bench's time (58 min at
   ff_hot). The sectors deck now measures the supply current inside its control section.

GFSK burst stopped at a slow decision
   With the 10 GOhm node shunt the GFSK burst at tt stopped 14.74 µs in with 'timestep too small,
   cause unrecorded'. Saved waveforms of that run show the comparator's tenth-slot decision of
   frame 14 resolving slowly (outa took about 5 ns to reach half the supply), and the stop came at
   the instant CMP, falling from the set-reset latch, reached the bridge's single threshold at half
   the supply. The comparator's latch was the only hand-made circuit that drove a logic input; in
   the benches every other bridge input is a kit cell's output. A kit buffer on the logic's supply
   now takes CMP, as the synthesised logic's input cell will, and the burst ran through with no bit
   error (a copy of the tt deck with that buffer, trapezoidal integration, about 62 minutes). Two
   other copies of the deck without the buffer bear on the cause. Gear integration ran through with
   no bit error but took about 87 minutes on a loaded machine. Trapezoidal integration with its
   damping factor xmu at 0.4 instead of 0.5 stopped with the same message, earlier, at 10.69 µs,
   where no decision was being made. The stop thus looks like a weakness of the trapezoidal rule in
   this circuit rather than a fault of the latch, and a slow decision is one place where it showed.
   The buffer keeps the faster rule and is the circuit the logic has anyway, but it does not remove
   that weakness: if another run stops the same way, gear integration for all benches (about 15%
   slower) is the general remedy. The whole sign-off run of commit 8ed6e87 (run E in the section
   Results of the overview, "fosco-phase: 4-bit phase-domain ADC macro for IHP SG13G2") then ran
   every whole-macro bench with the buffer, the GFSK burst again with no bit error.

Offset benches in CI
   The clean-clone CI run of 38ada80 spent about 127 minutes of CPU in the offset bench and about
   110 in comparator_offset, 40% of its 602, on two small circuits. The offset bench ran 94
   transients a seed, of which only the two probes, the gate search, the code search and the
   residue search (24) give the locked offset rows. The searches at the levels, off VCM and with a
   shifted device now form the offset_levels bench of signoff/mismatch/mismatch.toml, run by `make
   offset-levels`, and one seed of the offset bench takes 54 s of one core in place of about 4
   minutes. comparator_offset likewise keeps its code search and residue (17 transients of 125),
   and the thresholds of the code's cells under mismatch come from the ofs bench run with 30 seeds
   in the same configuration, with a row for a monotonic code in every sample.

SAR logic
---------

Comparator clock held high through the search
   The comparator clock was the AND of a window opened by the rising edge and a request taken at the
   falling edge. In the search frame the comparator fires in nine adjacent slots, so both stayed high
   and the clock never returned low to reset the comparator between decisions. The clock is now the
   difference of a falling-edge register and a rising-edge register that never change together, so
   it is high in the low half of each firing slot whatever its neighbours.

Slips that the offset search made equivalent
   Two of the planted slips of the logic bench no longer change an output. The frame of the first
   SYNC after reset now searches the offset code and never sets VALID, so a first SYNC wrongly
   trusted, or decisions taken in that frame, leave VALID low all the same. Both stay in the tests
   as listed misses.

Timestep too small with the two-tail comparator
   With the two-tail comparator and its offset code, trapezoidal integration stopped the second
   segment of the transition bench at tt 3.28 µs in ('timestep too small'). Gear integration, the
   remedy noted for the first cut, ran both segments through and located the 22.5 degree
   transition 0.1 LSB from ideal at tt (schematic, network extracted, trim code 20), at 790 to 800 s
   of one core for each 6 µs segment. The whole-macro configuration now integrates with gear.

Level request flipping without a return to zero
   The transistor drivers delay every level switch of a follower input by one slow inverter on that
   input's zero request, so break-before-make holds only while the logic returns to the zero
   request between any two levels. A slip that stores the L2 decision one slot late leaves every
   code right, but lets the L2 request flip from +L2 to -L2 at the falling edge of slot 10 with no
   zero request between, which would short the two stored levels. The logic bench now checks at
   every change that each input's requests are one-hot and that the zero request lasts at least half
   a slot between two levels (8,758 request changes checked, no failure), and the slip is a planted
   fault that it catches.

Runs outside CI
---------------

Range crossings, 23 December 2026
   `make crossings` on commit 5045cff (`signoff run signoff/crossings/crossings.toml`) ended with
   SIGNOFF PASS in 86 s of spec time. The network, drawn and extracted, stores its levels within
   0.496 mV at ff, 85 C and 1.08 V, 0.317 mV at ff, 85 C, 1.32 V with worst-case passives and
   0.423 mV at ss, -40 C, 1.08 V with best-case passives; a held level moves by -0.650, +0.052 and
   +0.089 mV from slot 4 to slot 12 there. With the -0.50 mV that L1 already reads in slot 4 at ff,
   85 C and 1.08 V, its whole stored error stays 1.15 mV against the budget's 1.0 mV, which remains
   listed. The followers settle within 0.056%, 0.092% and 0.020% with g_r/g_s of 1.0008, 0.99969
   and 1.0004 (settling bench, schematic). The trim rows hold: below 16.98, 24.17 and 20.54 ns,
   above 17.28, 22.86 and 18.66 ns, largest step 1.444, 1.960 and 1.670 ns, smallest step 0.723,
   1.237 and 1.112 ns (delay and drivers, schematic). The comparator's own benches were not run at
   the crossings.

200-seed offset run, 23 December 2026
   `make offset200` on commit 56057c8 (`signoff sim signoff/phase_adc.toml offset --corner tt
   --samples 200`, buffer and the comparator as of 38ada80, schematic) took 107 minutes on two
   cores. Seed 38 stopped with 'timestep too small' under gear integration, so signoff printed no
   sigma. The other 199 seeds, read from their logs, give offset_before 3.275 mV sigma (mean 0.000,
   extremes -9.62 and +10.15 mV) against the 6 mV row and offset_after 0.164 mV sigma (mean
   0.182 mV, extremes -0.114 and 0.705 mV) against 2 mV. The stopped seed is not explained yet.

Recorded attempts at limits
---------------------------

delay_drift (at most ±1.5 ns from the code trimmed at 1.2 V and 27 C)
   1. Supply-following source and compensating NMOS in the second delay line: 0.72, 2.29 and
      1.74 ns at code 16 on tt, ss (1.08 V, -40 C) and ff (1.32 V, 85 C), drift bench, schematic.
   2. Length of the compensating device XMV, 220 µm in the design, tried at 300 µm and 160 µm on
      copies with the transistor drivers (drift bench, schematic). At 300 µm the drift reads 0.88,
      2.26 and 2.35 ns, at 160 µm -1.24, 2.13 and 1.21 ns, against 0.66, 2.26 and 1.68 ns at
      220 µm. The +2.3 ns at ss, 1.08 V and -40 C hardly moves with XMV, which points at the
      restoring stages rather than the bias, and a supply-by-temperature term of 0.5 to 0.8 ns
      remains at every corner. The design keeps 220 µm.
   3. Detectors of 1 µm and 1.5 µm, a third of the reference, XMV at 200 µm, the PMOS sink XMH and
      4.2 fF units (Detectors and bias of the third delay line): 0.696, 1.34 and 1.43 ns, which
      meets the limit at every corner (drift bench, schematic). Variants on the way (own deck that
      reproduces the bench within 0.01 ns): detectors 0.3/1.2 µm 2.69, 1.75, 3.90 ns; squaring
      inverters removed in stages 1 to 4 2.01, 1.93, 4.32 ns; detectors 1.2/1.2 µm 1.02, 1.47,
      2.19 ns; detectors 1.0/1.5 µm 1.70, 1.08, 2.94 ns; the same with three reference devices, XMH
      of 40 µm and 4.2 fF units 0.91, 1.61, 1.04 ns; with XMV 200 µm and XMH 85 µm 0.711, 1.343,
      1.418 ns; with pb at 3.5 pF (kept) 0.696, 1.34, 1.43 ns.
