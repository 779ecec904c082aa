.subckt comparator VDDA VSSA NBD GSP GSN GRP GRN CLKC OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OUT OUT_B
* clock inverter
XMCKP clkb CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the four resets in 50 ps
XMCKN clkb CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail bias
XMBN vbp NBD VSSA VSSA sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a sixth of the 1 uA reference
XMBP vbp vbp VDDA VDDA sg13_lv_pmos w=0.3u l=2.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirror ratio 60 to each tail
XCBP vbp VDDA cap_cmim w=30u l=30u ; 1.35 pF takes the kick of both tail sources

* tails
* One tail feeds the devices on GSP and GRP, the other those on GSN and GRN, so each tail's pair sits near
* balance at every threshold. The keep-alive current holds each tail one subthreshold drop above its own
* gates while the clock is low. Without it a tail starts from wherever it drifted, and the tail whose gates sit
* 95 mV higher takes longer to reach its gates, which lets the other pair dominate the early integration.
XMKP mp swg VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; clock switch, 10 mV at 10 uA
XMSP tailp vbp mp VDDA sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 10 uA, below 0.15 V of headroom at ss_cold
XMAP tailp vbp VDDA VDDA sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 90 nA keep-alive
XMKN mn swg VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; clock switch, 10 mV at 10 uA
XMSN tailn vbp mn VDDA sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 10 uA, below 0.15 V of headroom at ss_cold
XMAN tailn vbp VDDA VDDA sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 90 nA keep-alive

* input pairs
XM1 xa GSP tailp VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.32 mV vth sigma
XM3 xb GRP tailp VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.32 mV vth sigma
XM2 xb GSN tailn VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.32 mV vth sigma
XM4 xa GRN tailn VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.32 mV vth sigma

* regenerative latch
* Small, since its offset stays at every level and the offset code takes it out, and fast with the limited tails.
XMLPA outa outb xa VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLPB outb outa xb VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLNA outa outb VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLNB outb outa VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
XMRXA xa clkb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off during the decision, minimum
XMRXB xb clkb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off during the decision, minimum
XMROA outa clkb VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, its leakage mismatch reaches the gates
XMROB outb clkb VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, its leakage mismatch reaches the gates

* tail cut
* The clock switches open once either latch output has passed 0.6 V, which ends the decision's supply charge.
* The two sensing inverters load outa and outb alike, where a nor gate would add 0.5 mV of offset.
XMDAP deca outa VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trips near 0.6 V
XMDAN deca outa VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDBP decb outb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trips near 0.6 V
XMDBN decb outb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEP1 swg CLKC VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEP2 swg deca VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEP3 swg decb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEN1 swg CLKC en1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEN2 en1 deca en2 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEN3 en2 decb VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set-reset latch, holds the decision while outa and outb are reset
XMS1 s1 outa VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor gate, 5 fF load
XMS2 OUT OUT_B s1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor gate, 5 fF load
XMS3 OUT outa VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nor gate, 5 fF load
XMS4 OUT OUT_B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nor gate, 5 fF load
XMR1 r1 outb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor gate, 5 fF load
XMR2 OUT_B OUT r1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor gate, 5 fF load
XMR3 OUT_B outb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nor gate, 5 fF load
XMR4 OUT_B OUT VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nor gate, 5 fF load

* offset code decoder
* OFS5 and OFS6 become three equal segments of 32 steps, so the top bit's transition compares 32 steps with 31
* and not 64 with 63.
XMI0P ofs0_b OFS0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI0N ofs0_b OFS0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1P ofs1_b OFS1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI1N ofs1_b OFS1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P ofs2_b OFS2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2N ofs2_b OFS2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI3P ofs3_b OFS3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI3N ofs3_b OFS3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI4P ofs4_b OFS4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI4N ofs4_b OFS4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI6P ofs6_b OFS6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI6N ofs6_b OFS6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1P no1 OFS5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO2P seg1_b OFS6 no1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1N seg1_b OFS5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2N seg1_b OFS6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIS1P seg1 seg1_b VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIS1N seg1 seg1_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA1P seg3_b OFS5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA2P seg3_b OFS6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA1N seg3_b OFS5 na1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA2N na1 OFS6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIS3P seg3 seg3_b VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIS3N seg3 seg3_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* offset code cells
* Every cell is a pair of groups on one tail, each group a device on that tail's xa-side gate and one on its
* xb-side gate, and exactly one group conducts. The low group has the stronger device on xa, the high group on xb,
* so a cell moves current from xa to xb while its tail's load, gate area and drain capacitance stay the same.
* The stronger device is wider and the weaker one longer by about equal parts: the narrow-width and the
* length terms move oppositely over the corners, so the step tracks the 32-step segments within 2%.
* Cells are split over both tails, the pull-downs hold the idle group's sources low, and a source left
* floating collects charge from xa and xb and leaves 0.2 mV on the gates after each decision.
* step 1
XMK0PL s0pl OFS0 tailp VDDA sg13_lv_pmos w=2.185u l=0.13u ng=1 as=0.7429p ad=0.7429p ps=5.05u pd=5.05u ; 10 mV drop like the tail switch
XMZ0PL s0pl OFS0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC0PLA xa GSP s0pl VDDA sg13_lv_pmos w=1.105u l=1u ng=1 as=0.3757p ad=0.3757p ps=2.89u pd=2.89u
XMC0PLB xb GRP s0pl VDDA sg13_lv_pmos w=1.08u l=1.015u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK0PH s0ph ofs0_b tailp VDDA sg13_lv_pmos w=2.185u l=0.13u ng=1 as=0.7429p ad=0.7429p ps=5.05u pd=5.05u
XMZ0PH s0ph ofs0_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC0PHA xa GSP s0ph VDDA sg13_lv_pmos w=1.08u l=1.015u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC0PHB xb GRP s0ph VDDA sg13_lv_pmos w=1.105u l=1u ng=1 as=0.3757p ad=0.3757p ps=2.89u pd=2.89u
XMK0NL s0nl OFS0 tailn VDDA sg13_lv_pmos w=2.185u l=0.13u ng=1 as=0.7429p ad=0.7429p ps=5.05u pd=5.05u ; 10 mV drop like the tail switch
XMZ0NL s0nl OFS0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC0NLA xa GRN s0nl VDDA sg13_lv_pmos w=1.105u l=1u ng=1 as=0.3757p ad=0.3757p ps=2.89u pd=2.89u
XMC0NLB xb GSN s0nl VDDA sg13_lv_pmos w=1.08u l=1.015u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK0NH s0nh ofs0_b tailn VDDA sg13_lv_pmos w=2.185u l=0.13u ng=1 as=0.7429p ad=0.7429p ps=5.05u pd=5.05u
XMZ0NH s0nh ofs0_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC0NHA xa GRN s0nh VDDA sg13_lv_pmos w=1.08u l=1.015u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC0NHB xb GSN s0nh VDDA sg13_lv_pmos w=1.105u l=1u ng=1 as=0.3757p ad=0.3757p ps=2.89u pd=2.89u
* steps 2
XMK1PL s1pl OFS1 tailp VDDA sg13_lv_pmos w=2.205u l=0.13u ng=1 as=0.7497p ad=0.7497p ps=5.09u pd=5.09u ; 10 mV drop like the tail switch
XMZ1PL s1pl OFS1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1PLA xa GSP s1pl VDDA sg13_lv_pmos w=1.125u l=1u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
XMC1PLB xb GRP s1pl VDDA sg13_lv_pmos w=1.08u l=1.035u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK1PH s1ph ofs1_b tailp VDDA sg13_lv_pmos w=2.205u l=0.13u ng=1 as=0.7497p ad=0.7497p ps=5.09u pd=5.09u
XMZ1PH s1ph ofs1_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1PHA xa GSP s1ph VDDA sg13_lv_pmos w=1.08u l=1.035u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC1PHB xb GRP s1ph VDDA sg13_lv_pmos w=1.125u l=1u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
XMK1NL s1nl OFS1 tailn VDDA sg13_lv_pmos w=2.205u l=0.13u ng=1 as=0.7497p ad=0.7497p ps=5.09u pd=5.09u ; 10 mV drop like the tail switch
XMZ1NL s1nl OFS1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1NLA xa GRN s1nl VDDA sg13_lv_pmos w=1.125u l=1u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
XMC1NLB xb GSN s1nl VDDA sg13_lv_pmos w=1.08u l=1.035u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK1NH s1nh ofs1_b tailn VDDA sg13_lv_pmos w=2.205u l=0.13u ng=1 as=0.7497p ad=0.7497p ps=5.09u pd=5.09u
XMZ1NH s1nh ofs1_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1NHA xa GRN s1nh VDDA sg13_lv_pmos w=1.08u l=1.035u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC1NHB xb GSN s1nh VDDA sg13_lv_pmos w=1.125u l=1u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
* steps 4
XMK2PL s2pl OFS2 tailp VDDA sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u ; 10 mV drop like the tail switch
XMZ2PL s2pl OFS2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2PLA xa GSP s2pl VDDA sg13_lv_pmos w=1.16u l=1u ng=1 as=0.3944p ad=0.3944p ps=3u pd=3u
XMC2PLB xb GRP s2pl VDDA sg13_lv_pmos w=1.08u l=1.07u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK2PH s2ph ofs2_b tailp VDDA sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMZ2PH s2ph ofs2_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2PHA xa GSP s2ph VDDA sg13_lv_pmos w=1.08u l=1.07u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC2PHB xb GRP s2ph VDDA sg13_lv_pmos w=1.16u l=1u ng=1 as=0.3944p ad=0.3944p ps=3u pd=3u
XMK2NL s2nl OFS2 tailn VDDA sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u ; 10 mV drop like the tail switch
XMZ2NL s2nl OFS2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2NLA xa GRN s2nl VDDA sg13_lv_pmos w=1.16u l=1u ng=1 as=0.3944p ad=0.3944p ps=3u pd=3u
XMC2NLB xb GSN s2nl VDDA sg13_lv_pmos w=1.08u l=1.07u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK2NH s2nh ofs2_b tailn VDDA sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMZ2NH s2nh ofs2_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2NHA xa GRN s2nh VDDA sg13_lv_pmos w=1.08u l=1.07u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC2NHB xb GSN s2nh VDDA sg13_lv_pmos w=1.16u l=1u ng=1 as=0.3944p ad=0.3944p ps=3u pd=3u
* steps 8
XMK3PL s3pl OFS3 tailp VDDA sg13_lv_pmos w=2.325u l=0.13u ng=1 as=0.7905p ad=0.7905p ps=5.33u pd=5.33u ; 10 mV drop like the tail switch
XMZ3PL s3pl OFS3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3PLA xa GSP s3pl VDDA sg13_lv_pmos w=1.245u l=1u ng=1 as=0.4233p ad=0.4233p ps=3.17u pd=3.17u
XMC3PLB xb GRP s3pl VDDA sg13_lv_pmos w=1.08u l=1.145u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK3PH s3ph ofs3_b tailp VDDA sg13_lv_pmos w=2.325u l=0.13u ng=1 as=0.7905p ad=0.7905p ps=5.33u pd=5.33u
XMZ3PH s3ph ofs3_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3PHA xa GSP s3ph VDDA sg13_lv_pmos w=1.08u l=1.145u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC3PHB xb GRP s3ph VDDA sg13_lv_pmos w=1.245u l=1u ng=1 as=0.4233p ad=0.4233p ps=3.17u pd=3.17u
XMK3NL s3nl OFS3 tailn VDDA sg13_lv_pmos w=2.325u l=0.13u ng=1 as=0.7905p ad=0.7905p ps=5.33u pd=5.33u ; 10 mV drop like the tail switch
XMZ3NL s3nl OFS3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3NLA xa GRN s3nl VDDA sg13_lv_pmos w=1.245u l=1u ng=1 as=0.4233p ad=0.4233p ps=3.17u pd=3.17u
XMC3NLB xb GSN s3nl VDDA sg13_lv_pmos w=1.08u l=1.145u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK3NH s3nh ofs3_b tailn VDDA sg13_lv_pmos w=2.325u l=0.13u ng=1 as=0.7905p ad=0.7905p ps=5.33u pd=5.33u
XMZ3NH s3nh ofs3_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3NHA xa GRN s3nh VDDA sg13_lv_pmos w=1.08u l=1.145u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC3NHB xb GSN s3nh VDDA sg13_lv_pmos w=1.245u l=1u ng=1 as=0.4233p ad=0.4233p ps=3.17u pd=3.17u
* steps 16
XMK4PL s4pl OFS4 tailp VDDA sg13_lv_pmos w=2.48u l=0.13u ng=1 as=0.8432p ad=0.8432p ps=5.64u pd=5.64u ; 10 mV drop like the tail switch
XMZ4PL s4pl OFS4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC4PLA xa GSP s4pl VDDA sg13_lv_pmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMC4PLB xb GRP s4pl VDDA sg13_lv_pmos w=1.08u l=1.325u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK4PH s4ph ofs4_b tailp VDDA sg13_lv_pmos w=2.48u l=0.13u ng=1 as=0.8432p ad=0.8432p ps=5.64u pd=5.64u
XMZ4PH s4ph ofs4_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC4PHA xa GSP s4ph VDDA sg13_lv_pmos w=1.08u l=1.325u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC4PHB xb GRP s4ph VDDA sg13_lv_pmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMK4NL s4nl OFS4 tailn VDDA sg13_lv_pmos w=2.48u l=0.13u ng=1 as=0.8432p ad=0.8432p ps=5.64u pd=5.64u ; 10 mV drop like the tail switch
XMZ4NL s4nl OFS4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC4NLA xa GRN s4nl VDDA sg13_lv_pmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMC4NLB xb GSN s4nl VDDA sg13_lv_pmos w=1.08u l=1.325u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK4NH s4nh ofs4_b tailn VDDA sg13_lv_pmos w=2.48u l=0.13u ng=1 as=0.8432p ad=0.8432p ps=5.64u pd=5.64u
XMZ4NH s4nh ofs4_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC4NHA xa GRN s4nh VDDA sg13_lv_pmos w=1.08u l=1.325u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC4NHB xb GSN s4nh VDDA sg13_lv_pmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* segment 1
XMK5PL s5pl seg1 tailp VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u ; 10 mV drop like the tail switch
XMZ5PL s5pl seg1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC5PLA xa GSP s5pl VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
XMC5PLB xb GRP s5pl VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK5PH s5ph seg1_b tailp VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u
XMZ5PH s5ph seg1_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC5PHA xa GSP s5ph VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC5PHB xb GRP s5ph VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
XMK5NL s5nl seg1 tailn VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u ; 10 mV drop like the tail switch
XMZ5NL s5nl seg1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC5NLA xa GRN s5nl VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
XMC5NLB xb GSN s5nl VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK5NH s5nh seg1_b tailn VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u
XMZ5NH s5nh seg1_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC5NHA xa GRN s5nh VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC5NHB xb GSN s5nh VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
* segment 2
XMK6PL s6pl OFS6 tailp VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u ; 10 mV drop like the tail switch
XMZ6PL s6pl OFS6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC6PLA xa GSP s6pl VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
XMC6PLB xb GRP s6pl VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK6PH s6ph ofs6_b tailp VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u
XMZ6PH s6ph ofs6_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC6PHA xa GSP s6ph VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC6PHB xb GRP s6ph VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
XMK6NL s6nl OFS6 tailn VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u ; 10 mV drop like the tail switch
XMZ6NL s6nl OFS6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC6NLA xa GRN s6nl VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
XMC6NLB xb GSN s6nl VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK6NH s6nh ofs6_b tailn VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u
XMZ6NH s6nh ofs6_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC6NHA xa GRN s6nh VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC6NHB xb GSN s6nh VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
* segment 3
XMK7PL s7pl seg3 tailp VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u ; 10 mV drop like the tail switch
XMZ7PL s7pl seg3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC7PLA xa GSP s7pl VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
XMC7PLB xb GRP s7pl VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK7PH s7ph seg3_b tailp VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u
XMZ7PH s7ph seg3_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC7PHA xa GSP s7ph VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC7PHB xb GRP s7ph VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
XMK7NL s7nl seg3 tailn VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u ; 10 mV drop like the tail switch
XMZ7NL s7nl seg3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC7NLA xa GRN s7nl VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
XMC7NLB xb GSN s7nl VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMK7NH s7nh seg3_b tailn VDDA sg13_lv_pmos w=2.885u l=0.13u ng=1 as=0.9809p ad=0.9809p ps=6.45u pd=6.45u
XMZ7NH s7nh seg3_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC7NHA xa GRN s7nh VDDA sg13_lv_pmos w=1.08u l=1.67u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
XMC7NHB xb GSN s7nh VDDA sg13_lv_pmos w=1.805u l=1u ng=1 as=0.6137p ad=0.6137p ps=4.29u pd=4.29u
.ends
