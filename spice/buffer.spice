.subckt buffer VDDA VSSA IBIAS NBD VCM IP IN QP QN RP RN TRK_B SVCM_B SI_B SQ_B AZ AZ_B BOOST GSP GSN GRP GRN
* bias mirror
XMREF IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA reference, long for mirror matching
XRBF IBIAS nbf VSSA rhigh w=0.5u l=75u ; about 220 kohm, filters the follower bias
XCBF nbf VSSA cap_cmim w=20u l=20u ; 0.6 pF, 130 ns with XRBF
XRBD IBIAS NBD VSSA rhigh w=0.5u l=75u ; own filter keeps the delay's kickback off nbf
XCBD NBD VSSA cap_cmim w=20u l=20u ; 0.6 pF, 130 ns with XRBD
XWBF nbf VSSA cparasitic c=5f ; 50 um bias line to the sinks

* auto-zero bias
XMAZS vaz nbf VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the reference current
XMAZD vaz vaz VDDA VDDA sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long diode puts vaz near 0.42 V
XCAZD vaz VSSA cap_cmim w=20u l=20u ; 0.6 pF decoupling
XWAZ vaz VSSA cparasitic c=5f ; 50 um line to the four switches

* track and hold
XMTIP hip TRK_B IP VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u ; as the network's sampling switch
XMTIN hin TRK_B IN VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u ; as the network's sampling switch
XMTQP hqp TRK_B QP VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u ; as the network's sampling switch
XMTQN hqn TRK_B QN VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u ; as the network's sampling switch
XITRK trk TRK_B VDDA VSSA sg13g2_inv_1 ; smallest kit inverter for the dummies
XMJIP hip trk hip VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=1.0828p ad=0.221p ps=10.56u pd=1.98u ; injection dummy with the junctions it has in the drawn network
XMJIN hin trk hin VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=1.0828p ad=0.221p ps=10.56u pd=1.98u ; injection dummy with the junctions it has in the drawn network
XMJQP hqp trk hqp VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=1.0828p ad=0.221p ps=10.56u pd=1.98u ; injection dummy with the junctions it has in the drawn network
XMJQN hqn trk hqn VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=1.0828p ad=0.221p ps=10.56u pd=1.98u ; injection dummy with the junctions it has in the drawn network
XCHIP hip VSSA cap_cmim w=11.5u l=11.5u ; 200 fF, equal to the network's pair caps
XCHIN hin VSSA cap_cmim w=11.5u l=11.5u ; 200 fF, equal to the network's pair caps
XCHQP hqp VSSA cap_cmim w=11.5u l=11.5u ; 200 fF, equal to the network's pair caps
XCHQN hqn VSSA cap_cmim w=11.5u l=11.5u ; 200 fF, equal to the network's pair caps
* The network is simulated as extracted, and an extracted wire is a fixed capacitance that no corner scales,
* so the copies of its wiring here are divided by the kit's corner factor for wire capacitance. Scaled with the
* corner, they moved g_r/g_s by about +1.2% at ss_cold and -1.4% at ff_hot.
XWHIP hip VSSA cparasitic c={7f/cap_cpara} ; as a pair node of the drawn network
XWHIN hin VSSA cparasitic c={7f/cap_cpara} ; as a pair node of the drawn network
XWHQP hqp VSSA cparasitic c={7f/cap_cpara} ; as a pair node of the drawn network
XWHQN hqn VSSA cparasitic c={7f/cap_cpara} ; as a pair node of the drawn network

* hold dummies
* A network pair node carries two selectors and 2 fF of wire, a hold node one mux switch and 1 fF, which made
* g_r/g_s read 0.14% high. The dummy has both channel ends on the hold node, so it adds a terminal and no leak.
XMDHIP hip VDDA hip VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one 1 um selector terminal
XMDHIN hin VDDA hin VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one 1 um selector terminal
XMDHQP hqp VDDA hqp VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one 1 um selector terminal
XMDHQN hqn VDDA hqn VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one 1 um selector terminal

* input mux onto the signal followers
XMSVP sp SVCM_B VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSIP sp SI_B hip VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSQP sp SQ_B hqp VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSVN sn SVCM_B VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSIN sn SI_B hin VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSQN sn SQ_B hqn VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network

* dummies
* Four off switches on sp and sn give them the seven switch terminals that the network's selector puts on RP and RN.
XMDP1 sp VDDA VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDP2 sp VDDA VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDP3 sp VDDA VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDP4 sp VDDA VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDN1 sn VDDA VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDN2 sn VDDA VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDN3 sn VDDA VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDN4 sn VDDA VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
* sp and sn carry what RP and RN carry for a differential step: the drawn rail's 40.6 fF, its 1.4 fF to the
* other rail once more and the 1 fF line, less 1.4 fF. The extracted network's devices carry the kit's
* post-layout flag, which shortens their gate overlap, so each selector terminal loads its node less than a
* schematic switch here (0.13 fF off and 0.7 fF conducting for a 0.5 um selector). With the pair node lighter as
* well, the full 43 fF made g_r/g_s read 0.35% high with those selectors and 0.47% with 1 um ones, and the 1.4 fF
* is set from the references bench. The 40.6 fF is fixed over the corners like the hold wires above.
XWSP sp VSSA cparasitic c={40.6f/cap_cpara} ; as RP to a differential step, without the line
XWSN sn VSSA cparasitic c={40.6f/cap_cpara} ; as RN to a differential step, without the line
XWLP sp VSSA cparasitic c=1f ; 10 um, as on RP
XWLN sn VSSA cparasitic c=1f ; 10 um, as on RN
XWRP RP VSSA cparasitic c=1f ; 10 um, equal on all four follower inputs
XWRN RN VSSA cparasitic c=1f ; 10 um, equal on all four follower inputs

* source followers
XMFSP VDDA sp fsp VSSA sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=17.68u pd=17.68u ; 8 um2 for 1.4 mV vth sigma, wide for gm and a small Cgs
XMFSN VDDA sn fsn VSSA sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=17.68u pd=17.68u ; 8 um2 for 1.4 mV vth sigma, wide for gm and a small Cgs
XMFRP VDDA RP frp VSSA sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=17.68u pd=17.68u ; 8 um2 for 1.4 mV vth sigma, wide for gm and a small Cgs
XMFRN VDDA RN frn VSSA sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=17.68u pd=17.68u ; 8 um2 for 1.4 mV vth sigma, wide for gm and a small Cgs
XMBSP fsp nbf VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two reference fingers for 2 uA
XMBSN fsn nbf VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two reference fingers for 2 uA
XMBRP frp nbf VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two reference fingers for 2 uA
XMBRN frn nbf VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two reference fingers for 2 uA
XWFSP fsp VSSA cparasitic c=2f ; 20 um to the caps
XWFSN fsn VSSA cparasitic c=2f ; 20 um to the caps
XWFRP frp VSSA cparasitic c=2f ; 20 um to the caps
XWFRN frn VSSA cparasitic c=2f ; 20 um to the caps

* sink boost
* BOOST adds a resistor sink from the rising edge before each comparator firing to the firing edge, so
* every level and every return to VCM settles at about 4 uA, and auto-zero ends with the same current.
* A resistor puts no charge on a bias line when it is switched. Its current follows the output level,
* which matches at a threshold, where each signal follower sits at the level of its reference follower.
XRKSP fsp ksp VSSA rhigh w=0.5u l=85u ; 280 kohm, 0.05% residue at ss_cold
XRKSN fsn ksn VSSA rhigh w=0.5u l=85u ; 280 kohm, 0.05% residue at ss_cold
XRKRP frp krp VSSA rhigh w=0.5u l=85u ; 280 kohm, 0.05% residue at ss_cold
XRKRN frn krn VSSA rhigh w=0.5u l=85u ; 280 kohm, 0.05% residue at ss_cold
XMKSP ksp BOOST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a few kohm against 280 kohm
XMKSN ksn BOOST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a few kohm against 280 kohm
XMKRP krp BOOST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a few kohm against 280 kohm
XMKRN krn BOOST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a few kohm against 280 kohm

* kickback shunts
* When the comparator fires, its tail lifts the floating gates and the follower outputs by about 170 mV,
* which cuts the followers off. Without these caps the four sinks recover unequally and add about 1 mV of offset.
XCFSP fsp VSSA cap_cmim w=18.3u l=18.3u ; 0.5 pF, the output still rises about 100 mV at the kick
XCFSN fsn VSSA cap_cmim w=18.3u l=18.3u ; 0.5 pF, the output still rises about 100 mV at the kick
XCFRP frp VSSA cap_cmim w=18.3u l=18.3u ; 0.5 pF, the output still rises about 100 mV at the kick
XCFRN frn VSSA cap_cmim w=18.3u l=18.3u ; 0.5 pF, the output still rises about 100 mV at the kick

* series caps, top plate on the floating gate
XCSSP GSP fsp cap_cmim w=39u l=39u ; 2.3 pF, over 4x the evaluating comparator gate
XCSSN GSN fsn cap_cmim w=39u l=39u ; 2.3 pF, over 4x the evaluating comparator gate
XCSRP GRP frp cap_cmim w=39u l=39u ; 2.3 pF, over 4x the evaluating comparator gate
XCSRN GRN frn cap_cmim w=39u l=39u ; 2.3 pF, over 4x the evaluating comparator gate

* auto-zero switches
XMZSP GSP AZ vaz VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, its charge lands on 2.3 pF
XMZSN GSN AZ vaz VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, its charge lands on 2.3 pF
XMZRP GRP AZ vaz VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, its charge lands on 2.3 pF
XMZRN GRN AZ vaz VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, its charge lands on 2.3 pF
XMYSP GSP AZ_B vaz VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the nmos charge
XMYSN GSN AZ_B vaz VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the nmos charge
XMYRP GRP AZ_B vaz VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the nmos charge
XMYRN GRN AZ_B vaz VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the nmos charge
XWGSP GSP VSSA cparasitic c=2f ; 20 um to the comparator, matched
XWGSN GSN VSSA cparasitic c=2f ; 20 um to the comparator, matched
XWGRP GRP VSSA cparasitic c=2f ; 20 um to the comparator, matched
XWGRN GRN VSSA cparasitic c=2f ; 20 um to the comparator, matched
.ends
