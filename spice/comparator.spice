.subckt comparator VDDA VSSA NBD GSP GSN GRP GRN CLKC OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OUT OUT_B
* clock inverter
XMCKP clkb CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the four resets in 50 ps
XMCKN clkb CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail bias
XMBN vbp NBD VSSA VSSA sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a twelfth of the 1 uA reference
XMBP vbp vbp VDDA VDDA sg13_lv_pmos w=0.3u l=5.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mirror ratio 120 to each tail
XCBP vbp VDDA cap_cmim w=30u l=30u ; 1.35 pF takes the kick of both tail sources

* offset code bias
* The offset cells run from their own reference rather than from vbp, since a source of a few nA from vbp would
* need a channel tens of um long.
XMBU vbu NBD VSSA VSSA sg13_lv_nmos w=0.5u l=30u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMBN but longer, so the step follows the tail current
XMDU vbu vbu VDDA VDDA sg13_lv_pmos w=2.4u l=6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; sixteen steps' units

* tails
* One tail feeds the devices on GSP and GRP, the other those on GSN and GRN, so each tail's pair sits near
* balance at every threshold. The keep-alive current holds each tail one subthreshold drop above its own
* gates while the clock is low. Without it a tail starts from wherever it drifted, and the tail whose gates sit
* 95 mV higher takes longer to reach its gates, which lets the other pair dominate the early integration.
XMKP mp swg VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; clock switch, 10 mV at 10 uA
XMSP tailp vbp mp VDDA sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 10 uA, below 0.15 V of headroom at ss_cold
XMAP tailp vbp VDDA VDDA sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 45 nA keep-alive
XMKN mn swg VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; clock switch, 10 mV at 10 uA
XMSN tailn vbp mn VDDA sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 10 uA, below 0.15 V of headroom at ss_cold
XMAN tailn vbp VDDA VDDA sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 45 nA keep-alive

* input pairs
XM1 xa GSP tailp VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.32 mV vth sigma
XM3 xb GRP tailp VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.32 mV vth sigma
XM2 xb GSN tailn VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.32 mV vth sigma
XM4 xa GRN tailn VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.32 mV vth sigma

* regenerative latch
* Small and short, since its offset stays at every level and the offset code takes it out, and fast with the limited
* tails.
XMLPA outa outb xa VDDA sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLPB outb outa xb VDDA sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLNA outa outb VSSA VSSA sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLNB outb outa VSSA VSSA sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* Every cell is a pair of long current sources, one with its drain on xa and one on xb, and exactly one of them
* is switched on at its source. A cell thus moves its whole current from xa to xb, while both drains stay on their
* nodes, so the load on xa and xb does not depend on the code. The sources run whether the comparator fires or
* not, because a long channel switched with the clock would not fill within a decision, and a switch between the
* source and xa would drag the cell's drain node, whose charge then outweighs a step.
* Binary weights come from the source width at one length, and the segments are 32 units each. Below 2.4 um a
* channel carries up to 15% more current a um, so steps 2, 4 and 8 are drawn 0.26, 0.53 and 1.13 um wide, which
* puts every weight within 0.04 steps of its value at the typical corner.
* step 1
XMK0A s0a OFS0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; from four steps up the width follows the weight, for an equal drop
XMU0A xa vbu s0a VDDA sg13_lv_pmos w=0.16u l=6u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u ; one unit, 1 um2 for 4% current sigma
XMK0B s0b ofs0_b VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU0B xb vbu s0b VDDA sg13_lv_pmos w=0.16u l=6u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u
* steps 2
XMK1A s1a OFS1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU1A xa vbu s1a VDDA sg13_lv_pmos w=0.26u l=6u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u
XMK1B s1b ofs1_b VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU1B xb vbu s1b VDDA sg13_lv_pmos w=0.26u l=6u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u
* steps 4
XMK2A s2a OFS2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU2A xa vbu s2a VDDA sg13_lv_pmos w=0.53u l=6u ng=1 as=0.1802p ad=0.1802p ps=1.74u pd=1.74u
XMK2B s2b ofs2_b VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU2B xb vbu s2b VDDA sg13_lv_pmos w=0.53u l=6u ng=1 as=0.1802p ad=0.1802p ps=1.74u pd=1.74u
* steps 8
XMK3A s3a OFS3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMU3A xa vbu s3a VDDA sg13_lv_pmos w=1.13u l=6u ng=1 as=0.3842p ad=0.3842p ps=2.94u pd=2.94u
XMK3B s3b ofs3_b VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMU3B xb vbu s3b VDDA sg13_lv_pmos w=1.13u l=6u ng=1 as=0.3842p ad=0.3842p ps=2.94u pd=2.94u
* steps 16
XMK4A s4a OFS4 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMU4A xa vbu s4a VDDA sg13_lv_pmos w=2.4u l=6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; W scales with the weight, L fixed
XMK4B s4b ofs4_b VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMU4B xb vbu s4b VDDA sg13_lv_pmos w=2.4u l=6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* segment 1
XMK5A s5a seg1 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMU5A xa vbu s5a VDDA sg13_lv_pmos w=4.8u l=6u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u ; 32 units in two fingers, drain shared
XMK5B s5b seg1_b VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMU5B xb vbu s5b VDDA sg13_lv_pmos w=4.8u l=6u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
* segment 2
XMK6A s6a OFS6 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMU6A xa vbu s6a VDDA sg13_lv_pmos w=4.8u l=6u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XMK6B s6b ofs6_b VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMU6B xb vbu s6b VDDA sg13_lv_pmos w=4.8u l=6u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
* segment 3
XMK7A s7a seg3 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMU7A xa vbu s7a VDDA sg13_lv_pmos w=4.8u l=6u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XMK7B s7b seg3_b VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMU7B xb vbu s7b VDDA sg13_lv_pmos w=4.8u l=6u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
.ends
