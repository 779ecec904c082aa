.subckt phase_adc VDDA VSSA VDDD VSSD IBIAS VCM IP IN QP QN REFP REFN CLK16 SYNC RST_N
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST DOUT3 DOUT2 DOUT1 DOUT0 VALID DLY_OUT

xcore VDDA VSSA IBIAS VCM IP IN QP QN REFP REFN CLK16 RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ DLY_OUT CLKB CMP LTRK LAZ LSVCM LSI LSQ LRVCM LR1P LR1N LR2P LR2N LR3P LR3N LE1 LE2 LE3 LCMP
+ LGATE LBOOST OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 core

* the logic's input cell for the decision
* The comparator's set-reset latch is the only hand-made circuit of the macro that drives the logic;
* CLKB comes from a kit cell in drivers, and RST_N and SYNC are pins. A kit buffer on the logic's
* supply takes the decision, as the synthesised logic's input cell will, and gives the bridge a
* standard cell's edge instead of a slow decision's.
xcmpbuf CMP_L CMP VDDD VSSD sg13g2_buf_1 ; smallest kit buffer, 2 fF on the latch output

* sar logic, cosimulated
* The bridges stand for the logic's own input and output cells, so their delays are set
* explicitly instead of the 1 ns defaults.
asense [CLKB RST_N SYNC CMP_L] [dclk drst dsync dcmp] sar_sense
asar [dclk drst dsync dcmp] [dtrk daz dsvcm dsi dsq drvcm dr1p dr1n dr2p dr2n dr3p dr3n de1 de2 de3 dcmpclk
+ dgate dboost dofs6 dofs5 dofs4 dofs3 dofs2 dofs1 dofs0 ddout3 ddout2 ddout1 ddout0 dvalid] sar_logic
adrive [dtrk daz dsvcm dsi dsq drvcm dr1p dr1n dr2p dr2n dr3p dr3n de1 de2 de3 dcmpclk]
+ [LTRK LAZ LSVCM LSI LSQ LRVCM LR1P LR1N LR2P LR2N LR3P LR3N LE1 LE2 LE3 LCMP] sar_drive
aout [ddout3 ddout2 ddout1 ddout0 dvalid] [DOUT3 DOUT2 DOUT1 DOUT0 VALID] sar_drive
* the logic's own output cells drive the delay gate, the follower boost and the offset code
aanalog [dgate dboost dofs6 dofs5 dofs4 dofs3 dofs2 dofs1 dofs0] [LGATE LBOOST OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0]
+ sar_drive
.model sar_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cosim.vvp"] delay=300p
.model sar_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p input_load=1f
.ends
