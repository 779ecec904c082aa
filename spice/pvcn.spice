.subckt pvcn VDDA VSSA VCM REFP REFN F1_B F2_B F3_B RVCM_B R1P_B R1N_B R2P_B R2N_B R3P_B R3N_B RP RN

* level storage
XC1P c1p VSSA cap_cmim w=11.5u l=11.5u $ 200 fF for kT/C and follower charge sharing
XC1N c1n VSSA cap_cmim w=11.5u l=11.5u $ equal to the signal hold caps
XC2P c2p VSSA cap_cmim w=11.5u l=11.5u $ as c1p
XC2N c2n VSSA cap_cmim w=11.5u l=11.5u $ as c1p
XC3P c3p VSSA cap_cmim w=11.5u l=11.5u $ as c1p
XC3N c3n VSSA cap_cmim w=11.5u l=11.5u $ as c1p

* sampling switches, open on the rising edge of Fk_B
XS1P c1p F1_B REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ron 2.5k to 7.3k, injection 0.2% of the level
XS1N c1n F1_B REFN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to its p side
XS2P c2p F2_B REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pair 1
XS2N c2n F2_B REFN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pair 1
XS3P c3p F3_B REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pair 1
XS3N c3n F3_B REFN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pair 1

* zero level
XZP RP RVCM_B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size, matched to the follower inputs
XZN RN RVCM_B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size

* levels L1..L3, straight
XA1P RP R1P_B c1p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA1N RN R1P_B c1n VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA2P RP R2P_B c2p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA2N RN R2P_B c2n VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA3P RP R3P_B c3p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XA3N RN R3P_B c3n VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size

* levels L7..L5, crossed
XB1P RP R1N_B c1n VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB1N RN R1N_B c1p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB2P RP R2N_B c2n VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB2N RN R2N_B c2p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB3P RP R3N_B c3n VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size
XB3N RN R3N_B c3p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ selector size

* estimated wiring
XW1P c1p VSSA cparasitic c=2f $ 20 um, switch to cap and two selectors
XW1N c1n VSSA cparasitic c=2f $ 20 um
XW2P c2p VSSA cparasitic c=2f $ 20 um
XW2N c2n VSSA cparasitic c=2f $ 20 um
XW3P c3p VSSA cparasitic c=2f $ 20 um
XW3N c3n VSSA cparasitic c=2f $ 20 um
XWRP RP VSSA cparasitic c=4f $ 40 um, rail along seven selectors
XWRN RN VSSA cparasitic c=4f $ 40 um
XWFP REFP VSSA cparasitic c=3f $ 30 um, pin to three sampling switches
XWFN REFN VSSA cparasitic c=3f $ 30 um
.ends pvcn
