.subckt drivers VDDA VSSA RST_N TEST CLK16 CLKB CLKD DLY_OUT
+ LTRK LAZ LSVCM LSI LSQ LRVCM LR1P LR1N LR2P LR2N LR3P LR3N LE1 LE2 LE3 LCMP
+ TRK_B AZ AZ_B SVCM_B SI_B SQ_B RVCM_B R1P_B R1N_B R2P_B R2N_B R3P_B R3N_B
+ F1_B F2_B F3_B CMPCLK

* clock input
XCLK CLKB CLK16 VDDA VSSA sg13g2_buf_2 $ delay input and logic clock

* flip-flop clock
* CLKD drives one small inverter here, and its two phases are shared by the three flip-flops.
XKN clk_b CLKD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on clkd
XKP clk_b CLKD VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ small load on clkd
XCN clk_p clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ six pass-gate gates
XCP clk_p clk_b VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ six pass-gate gates
XWCB clk_b VSSA cparasitic c=1f $ 10 um to the flip-flops
XWCP clk_p VSSA cparasitic c=1f $ 10 um to the flip-flops

* sampling instants
* Each flip-flop is a pass-gate master and slave with weak keepers. RST_N sets the slave node s_k high
* through the master's nand or directly, so q_k is low and every pair is open.
* F_k_B rises straight from q_k through one gate, which is the sampling edge. Its fall, which closes
* pair k at the same CLKD edge that opens pair k-1, waits for the slow inverter on s_k and the long
* device below it, so two pairs never load REFP and REFN together.
XM1N LE1 clk_b m1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ master, beats its keeper
XM1P LE1 clk_p m1 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ master, beats its keeper
XI1N mb1 m1 i1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ with xi1r, drives the slave node
XI1R i1 RST_N VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the pull-down in reset
XI1P mb1 m1 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fast rise of s, the sampling edge
XI1Q mb1 RST_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset, through the slave while clkd is high
XJ1N m1 mb1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XJ1P m1 mb1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XS1N mb1 clk_p s1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ slave, beats its keeper
XS1P mb1 clk_b s1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ slave, fast rise of s
XQ1N q1 s1 VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ drives the sampling edge
XQ1P q1 s1 VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ drives the closing edge
XK1N s1 q1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, loses to xr1
XK1P s1 q1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XR1 s1 RST_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset while clkd is low, beats the keeper
XD1N g1 s1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow, small load on s1
XD1P g1 s1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow, small load on s1
XF1A F1_B q1 VDDA VDDA sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u $ sampling edge as fast as a nand2_2's
XF1B F1_B g1 VDDA VDDA sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, part of the load that slows g1
XF1C F1_B q1 f1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ closing edge
XF1D f1 g1 VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, slows the closing edge and loads g1
XW1 q1 VSSA cparasitic c=1f $ 5 um to the switch driver

XM2N LE2 clk_b m2 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XM2P LE2 clk_p m2 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XI2N mb2 m2 i2 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pair 1
XI2R i2 RST_N VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pair 1
XI2P mb2 m2 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as pair 1
XI2Q mb2 RST_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XJ2N m2 mb2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XJ2P m2 mb2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XS2N mb2 clk_p s2 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XS2P mb2 clk_b s2 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XQ2N q2 s2 VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ as pair 1
XQ2P q2 s2 VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ as pair 1
XK2N s2 q2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XK2P s2 q2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XR2 s2 RST_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XD2N g2 s2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XD2P g2 s2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XF2A F2_B q2 VDDA VDDA sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u $ as pair 1
XF2B F2_B g2 VDDA VDDA sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XF2C F2_B q2 f2 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XF2D f2 g2 VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XW2 q2 VSSA cparasitic c=1f $ as pair 1

XM3N LE3 clk_b m3 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XM3P LE3 clk_p m3 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XI3N mb3 m3 i3 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pair 1
XI3R i3 RST_N VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pair 1
XI3P mb3 m3 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as pair 1
XI3Q mb3 RST_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XJ3N m3 mb3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XJ3P m3 mb3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XS3N mb3 clk_p s3 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XS3P mb3 clk_b s3 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XQ3N q3 s3 VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ as pair 1
XQ3P q3 s3 VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ as pair 1
XK3N s3 q3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XK3P s3 q3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XR3 s3 RST_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XD3N g3 s3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XD3P g3 s3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XF3A F3_B q3 VDDA VDDA sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u $ as pair 1
XF3B F3_B g3 VDDA VDDA sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as pair 1
XF3C F3_B q3 f3 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XF3D f3 g3 VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 1
XW3 q3 VSSA cparasitic c=1f $ as pair 1

* track and hold, auto-zero, comparator clock
XTRK TRK_B LTRK VDDA VSSA sg13g2_inv_2 $ four hold switches
XAZB AZ_B LAZ VDDA VSSA sg13g2_inv_2 $ four gate switches and xaz
XAZ AZ AZ_B VDDA VSSA sg13g2_inv_2 $ four gate switches
XCMP CMPCLK LCMP VDDA VSSA sg13g2_buf_4 $ strongarm tail and reset devices

* break-before-make enables
* The logic requests the zero switch of a follower input exactly when it requests none of the input's
* other switches, and it returns the input to zero between any two of them. One slow inverter on the
* zero request therefore serves the whole group. A switch closes only after that inverter has followed
* its request and opens at once, so the zero switch never conducts together with another switch.
XSAN s_any LSVCM VSSA VSSA sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, sets the break
XSAP s_any LSVCM VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, sets the break
XSZN s_zero s_any VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ squares the slow edge
XSZP s_zero s_any VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares the slow edge
XSVCMA SVCM_B LSVCM VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens two selectors at once
XSVCMB SVCM_B s_zero VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ rises after xsvcma
XSVCMC SVCM_B LSVCM svcm_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ closes two selectors
XSVCMD svcm_n s_zero VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ closes two selectors
XSIA SI_B LSI VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ i
XSIB SI_B s_any VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsvcmb
XSIC SI_B LSI si_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmc
XSID si_n s_any VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmd
XSQA SQ_B LSQ VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ q
XSQB SQ_B s_any VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsvcmb
XSQC SQ_B LSQ sq_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmc
XSQD sq_n s_any VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmd

XRAN r_any LRVCM VSSA VSSA sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xsan, six gates of load
XRAP r_any LRVCM VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsap, six gates of load
XRZN r_zero r_any VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xszn
XRZP r_zero r_any VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xszp
XRVCMA RVCM_B LRVCM VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference inputs to vcm
XRVCMB RVCM_B r_zero VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsvcmb
XRVCMC RVCM_B LRVCM rvcm_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmc
XRVCMD rvcm_n r_zero VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmd
XR1PA R1P_B LR1P VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ l1
XR1PB R1P_B r_any VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsvcmb
XR1PC R1P_B LR1P r1p_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmc
XR1PD r1p_n r_any VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmd
XR1NA R1N_B LR1N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ l7
XR1NB R1N_B r_any VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsvcmb
XR1NC R1N_B LR1N r1n_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmc
XR1ND r1n_n r_any VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmd
XR2PA R2P_B LR2P VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ l2
XR2PB R2P_B r_any VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsvcmb
XR2PC R2P_B LR2P r2p_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmc
XR2PD r2p_n r_any VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmd
XR2NA R2N_B LR2N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ l6
XR2NB R2N_B r_any VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsvcmb
XR2NC R2N_B LR2N r2n_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmc
XR2ND r2n_n r_any VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmd
XR3PA R3P_B LR3P VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ l3
XR3PB R3P_B r_any VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsvcmb
XR3PC R3P_B LR3P r3p_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmc
XR3PD r3p_n r_any VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmd
XR3NA R3N_B LR3N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ l5
XR3NB R3N_B r_any VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsvcmb
XR3NC R3N_B LR3N r3n_n VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmc
XR3ND r3n_n r_any VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xsvcmd

* trim output
XTA dly_b CLKD t_n VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the output stage
XTB t_n TEST VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xta
XTC dly_b CLKD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the output stage
XTD dly_b TEST VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xtc
XTN DLY_OUT dly_b VSSA VSSA sg13_lv_nmos w=5.92u l=0.13u ng=8 as=1.347p ad=1.125p ps=11.04u pd=8.96u $ pad and probe, as a buf_8's output
XTP DLY_OUT dly_b VDDA VDDA sg13_lv_pmos w=8.96u l=0.13u ng=8 as=2.038p ad=1.702p ps=14.84u pd=12u $ pad and probe, as a buf_8's output
.ends
