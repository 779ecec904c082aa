.subckt drivers VDDA VSSA RST_N TEST CLK16 CLKB CLKD DLY_OUT
+ LTRK LAZ LSVCM LSI LSQ LRVCM LR1P LR1N LR2P LR2N LR3P LR3N LE1 LE2 LE3 LCMP
+ TRK_B AZ AZ_B SVCM_B SI_B SQ_B RVCM_B R1P_B R1N_B R2P_B R2N_B R3P_B R3N_B
+ F1_B F2_B F3_B CMPCLK

* clock input
XCLK CLKB CLK16 VDDA VSSA sg13g2_buf_2 $ delay input and logic clock

* sampling instants
* F_k_B rises straight from the flip-flop through one gate, which is the sampling edge. Its fall,
* which closes pair k at the same CLKD edge that opens pair k-1, waits one delay cell, so two
* pairs never load REFP and REFN together.
XF1 q1 qn1 CLKD LE1 RST_N VDDA VSSA sg13g2_dfrbp_1 $ retimes pair 1 onto clkd
XF2 q2 qn2 CLKD LE2 RST_N VDDA VSSA sg13g2_dfrbp_1 $ retimes pair 2 onto clkd
XF3 q3 qn3 CLKD LE3 RST_N VDDA VSSA sg13g2_dfrbp_1 $ retimes pair 3 onto clkd
XG1 g1 q1 VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns before the pair closes
XG2 g2 q2 VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns before the pair closes
XG3 g3 q3 VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns before the pair closes
XS1 F1_B q1 g1 VDDA VSSA sg13g2_nand2_2 $ two pair-1 switch gates and 100 um of line
XS2 F2_B q2 g2 VDDA VSSA sg13g2_nand2_2 $ two pair-2 switch gates and 100 um of line
XS3 F3_B q3 g3 VDDA VSSA sg13g2_nand2_2 $ two pair-3 switch gates and 100 um of line
XW1 q1 VSSA cparasitic c=1f $ 5 um flip-flop to driver
XW2 q2 VSSA cparasitic c=1f $ 5 um flip-flop to driver
XW3 q3 VSSA cparasitic c=1f $ 5 um flip-flop to driver

* track and hold, auto-zero, comparator clock
XTRK TRK_B LTRK VDDA VSSA sg13g2_inv_2 $ four hold switches
XAZ AZ LAZ VDDA VSSA sg13g2_buf_2 $ four gate switches
XAZB AZ_B LAZ VDDA VSSA sg13g2_inv_2 $ four gate switches
XCMP CMPCLK LCMP VDDA VSSA sg13g2_buf_4 $ strongarm tail and reset devices

* break-before-make enables
* a switch closes only after its request has been high for one delay cell, and opens at once,
* so two switches on one follower input never conduct together
XD1 d_svcm LSVCM VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XD2 d_si LSI VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XD3 d_sq LSQ VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XD4 d_rvcm LRVCM VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XD5 d_r1p LR1P VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XD6 d_r1n LR1N VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XD7 d_r2p LR2P VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XD8 d_r2n LR2N VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XD9 d_r3p LR3P VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XD10 d_r3n LR3N VDDA VSSA sg13g2_dlygate4sd3_1 $ about 0.4 ns turn-on delay
XE1 SVCM_B LSVCM d_svcm VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire
XE2 SI_B LSI d_si VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire
XE3 SQ_B LSQ d_sq VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire
XE4 RVCM_B LRVCM d_rvcm VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire
XE5 R1P_B LR1P d_r1p VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire
XE6 R1N_B LR1N d_r1n VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire
XE7 R2P_B LR2P d_r2p VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire
XE8 R2N_B LR2N d_r2n VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire
XE9 R3P_B LR3P d_r3p VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire
XE10 R3N_B LR3N d_r3n VDDA VSSA sg13g2_nand2_2 $ two switch gates and wire

* trim output
XT1 dly_gated CLKD TEST VDDA VSSA sg13g2_and2_1 $ clkd copy, light load on clkd
XT2 DLY_OUT dly_gated VDDA VSSA sg13g2_buf_8 $ pad and probe
.ends
