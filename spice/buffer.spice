.subckt buffer VDDA VSSA IBIAS NBD VCM IP IN QP QN RP RN TRK_B SVCM_B SI_B SQ_B AZ AZ_B GSP GSN GRP GRN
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
XMTIP hip TRK_B IP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch as the mux
XMTIN hin TRK_B IN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch as the mux
XMTQP hqp TRK_B QP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch as the mux
XMTQN hqn TRK_B QN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch as the mux
XCHIP hip VSSA cap_cmim w=11.5u l=11.5u ; 200 fF, equal to the network's pair caps
XCHIN hin VSSA cap_cmim w=11.5u l=11.5u ; 200 fF, equal to the network's pair caps
XCHQP hqp VSSA cap_cmim w=11.5u l=11.5u ; 200 fF, equal to the network's pair caps
XCHQN hqn VSSA cap_cmim w=11.5u l=11.5u ; 200 fF, equal to the network's pair caps
XWHIP hip VSSA cparasitic c=1f ; 10 um to the mux
XWHIN hin VSSA cparasitic c=1f ; 10 um to the mux
XWHQP hqp VSSA cparasitic c=1f ; 10 um to the mux
XWHQN hqn VSSA cparasitic c=1f ; 10 um to the mux

* input mux onto the signal followers
XMSVP sp SVCM_B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSIP sp SI_B hip VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSQP sp SQ_B hqp VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSVN sn SVCM_B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSIN sn SI_B hin VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network
XMSQN sn SQ_B hqn VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; selector size shared with the network

* dummies
* Four off switches on sp and sn give them the seven switch terminals that the network's selector puts on RP and RN.
XMDP1 sp VDDA VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDP2 sp VDDA VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDP3 sp VDDA VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDP4 sp VDDA VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDN1 sn VDDA VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDN2 sn VDDA VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDN3 sn VDDA VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XMDN4 sn VDDA VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies a selector switch
XWSP sp VSSA cparasitic c=5f ; 10 um plus the 40 um rail along seven switches, as RP in the network
XWSN sn VSSA cparasitic c=5f ; 10 um plus the 40 um rail along seven switches, as RN in the network
XWRP RP VSSA cparasitic c=1f ; 10 um, equal on all four follower inputs
XWRN RN VSSA cparasitic c=1f ; 10 um, equal on all four follower inputs

* source followers
XMFSP VDDA sp fsp VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 um2, 1.4 mV vth sigma
XMFSN VDDA sn fsn VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 um2, 1.4 mV vth sigma
XMFRP VDDA RP frp VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 um2, 1.4 mV vth sigma
XMFRN VDDA RN frn VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 um2, 1.4 mV vth sigma
XMBSP fsp nbf VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two reference fingers for 2 uA
XMBSN fsn nbf VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two reference fingers for 2 uA
XMBRP frp nbf VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two reference fingers for 2 uA
XMBRN frn nbf VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two reference fingers for 2 uA
XWFSP fsp VSSA cparasitic c=2f ; 20 um to the caps
XWFSN fsn VSSA cparasitic c=2f ; 20 um to the caps
XWFRP frp VSSA cparasitic c=2f ; 20 um to the caps
XWFRN frn VSSA cparasitic c=2f ; 20 um to the caps

* kickback shunts
* When the comparator fires, its tail lifts the floating gates and the follower outputs by about 170 mV,
* which cuts the followers off. Without these caps the four sinks recover unequally and add about 1 mV of offset.
XCFSP fsp VSSA cap_cmim w=18.3u l=18.3u ; 0.5 pF cuts the kick to a tenth
XCFSN fsn VSSA cap_cmim w=18.3u l=18.3u ; 0.5 pF cuts the kick to a tenth
XCFRP frp VSSA cap_cmim w=18.3u l=18.3u ; 0.5 pF cuts the kick to a tenth
XCFRN frn VSSA cap_cmim w=18.3u l=18.3u ; 0.5 pF cuts the kick to a tenth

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
