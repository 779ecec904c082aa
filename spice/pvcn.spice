.subckt pvcn VDDA VSSA VCM REFP REFN F1_B F2_B F3_B RVCM_B R1P_B R1N_B R2P_B R2N_B R3P_B R3N_B RP RN

* level storage
XC1P c1p VSSA cap_cmim w=11.5u l=11.5u $ 200 fF for kT/C and follower charge sharing
XC1N c1n VSSA cap_cmim w=11.5u l=11.5u $ equal to the signal hold caps
XC2P c2p VSSA cap_cmim w=11.5u l=11.5u $ as c1p
XC2N c2n VSSA cap_cmim w=11.5u l=11.5u $ as c1p
XC3P c3p VSSA cap_cmim w=11.5u l=11.5u $ as c1p
XC3N c3n VSSA cap_cmim w=11.5u l=11.5u $ as c1p

* sampling switches, open on the rising edge of Fk_B
* At 1.08 V an open switch holding the top of REFP has its gate only 65 mV above the held node. Two and a half
* times the minimum length leaks well below a minimum switch at ff and 85 C, and the dummies below take back the
* larger channel charge.
XS1P c1p F1_B REFP VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ long, the held node's largest leak
XS1N c1n F1_B REFN VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ matched to its p side
XS2P c2p F2_B REFP VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ as pair 1
XS2N c2n F2_B REFN VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ as pair 1
XS3P c3p F3_B REFP VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ as pair 1
XS3N c3n F3_B REFN VDDA sg13_lv_pmos w=1.3u l=0.32u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ as pair 1

* injection dummies
* Each dummy has both channel ends on its cap and turns on as the switch turns off, one inverter later.
* At half the switch's width it takes back the half of the channel charge that lands on the cap, with the
* same dependence on the level, so the stored level keeps no injection on either side.
XIP1 f1 F1_B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives two dummies, 2 fF on the sampling line
XIN1 f1 F1_B VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives two dummies
XIP2 f2 F2_B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XIN2 f2 F2_B VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XIP3 f3 F3_B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XIN3 f3 F3_B VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pair 1
XJ1P c1p f1 c1p VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ half the switch
XJ1N c1n f1 c1n VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ half the switch
XJ2P c2p f2 c2p VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ half the switch
XJ2N c2n f2 c2n VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ half the switch
XJ3P c3p f3 c3p VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ half the switch
XJ3N c3n f3 c3n VDDA sg13_lv_pmos w=0.65u l=0.32u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ half the switch

* selectors
* Long selectors leak less at ff, 85 C and 1.08 V, where two of every held node's three off switches are
* selectors. A level still settles onto the follower input well within its slot.

* zero level
XZP RP RVCM_B VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size, matched to the follower inputs
XZN RN RVCM_B VCM VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size

* levels L1..L3, straight
XA1P RP R1P_B c1p VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA1N RN R1P_B c1n VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA2P RP R2P_B c2p VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA2N RN R2P_B c2n VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA3P RP R3P_B c3p VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA3N RN R3P_B c3n VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size

* levels L7..L5, crossed
XB1P RP R1N_B c1n VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB1N RN R1N_B c1p VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB2P RP R2N_B c2n VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB2N RN R2N_B c2p VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB3P RP R3N_B c3n VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB3N RN R3N_B c3p VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size

.ends pvcn
