.subckt core VDDA VSSA IBIAS VCM IP IN QP QN REFP REFN CLK16 RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ DLY_OUT CLKB CMP LTRK LAZ LSVCM LSI LSQ LRVCM LR1P LR1N LR2P LR2N LR3P LR3N LE1 LE2 LE3 LCMP
+ LGATE LBOOST OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6

xbuf VDDA VSSA IBIAS NBD VCM IP IN QP QN RP RN TRK_B SVCM_B SI_B SQ_B AZ AZ_B LBOOST GSP GSN GRP GRN buffer
xpvcn VDDA VSSA VCM REFP REFN F1_B F2_B F3_B RVCM_B R1P_B R1N_B R2P_B R2N_B R3P_B R3N_B RP RN pvcn
xcmp VDDA VSSA NBD GSP GSN GRP GRN CMPCLK OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 CMP CMP_B comparator
xdly VDDA VSSA NBD CLKB LGATE CLKD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 delay
xdrv VDDA VSSA RST_N TEST CLK16 CLKB CLKD DLY_OUT
+ LTRK LAZ LSVCM LSI LSQ LRVCM LR1P LR1N LR2P LR2N LR3P LR3N LE1 LE2 LE3 LCMP
+ TRK_B AZ AZ_B SVCM_B SI_B SQ_B RVCM_B R1P_B R1N_B R2P_B R2N_B R3P_B R3N_B
+ F1_B F2_B F3_B CMPCLK drivers

* The reference lines RP and RN carry their wire load inside pvcn, matched by the one that the
* buffer puts on its own signal follower inputs, so core adds none there.

* comparator gates, 20 um each
xwgsp GSP VSSA cparasitic c=2f
xwgsn GSN VSSA cparasitic c=2f
xwgrp GRP VSSA cparasitic c=2f
xwgrn GRN VSSA cparasitic c=2f

* clock and sampling lines, 100 um each
xwclkd CLKD VSSA cparasitic c=10f
xwf1 F1_B VSSA cparasitic c=10f
xwf2 F2_B VSSA cparasitic c=10f
xwf3 F3_B VSSA cparasitic c=10f
xwnbd NBD VSSA cparasitic c=10f
xwcmpclk CMPCLK VSSA cparasitic c=5f

* logic outputs into the analog blocks, 100 um each
xwgate LGATE VSSA cparasitic c=10f
xwboost LBOOST VSSA cparasitic c=10f
xwofs0 OFS0 VSSA cparasitic c=10f
xwofs1 OFS1 VSSA cparasitic c=10f
xwofs2 OFS2 VSSA cparasitic c=10f
xwofs3 OFS3 VSSA cparasitic c=10f
xwofs4 OFS4 VSSA cparasitic c=10f
xwofs5 OFS5 VSSA cparasitic c=10f
xwofs6 OFS6 VSSA cparasitic c=10f
.ends
