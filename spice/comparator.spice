.subckt comparator VDDA VSSA GSP GSN GRP GRN CLKC OUT OUT_B
* clock inverter
XMCKP clkb CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives tail and four resets in 50 ps
XMCKN clkb CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail and input pairs
* The tail is long on purpose. A full-strength tail puts the inputs in strong inversion, and their channel
* charge then pulls xa and xb far below ground, where the reset devices conduct and add their mismatch.
XMT tail clkb VDDA VDDA sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; limits the inputs to moderate inversion
XM1 xa GSP tail VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.45 mV sigma a pair
XM2 xb GSN tail VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.45 mV sigma a pair
XM3 xb GRP tail VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.45 mV sigma a pair
XM4 xa GRN tail VDDA sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 48 um2, 0.45 mV sigma a pair
XWT tail VSSA cparasitic c=5f ; 40 um joining the four input pairs
XWXA xa VSSA cparasitic c=3f ; 25 um, matched
XWXB xb VSSA cparasitic c=3f ; 25 um, matched

* regenerative latch
XMLPA outa outb xa VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 um2, about 0.2 mV at the gates
XMLPB outb outa xb VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 um2, about 0.2 mV at the gates
XMLNA outa outb VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 um2, about 0.15 mV at the gates
XMLNB outb outa VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 um2, about 0.15 mV at the gates
XWOA outa VSSA cparasitic c=2f ; 15 um, matched
XWOB outb VSSA cparasitic c=2f ; 15 um, matched

* reset
XMRXA xa clkb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off during the decision, minimum
XMRXB xb clkb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off during the decision, minimum
XMROA outa clkb VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, its leakage mismatch reaches the gates
XMROB outb clkb VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, its leakage mismatch reaches the gates

* set-reset latch, holds the decision while outa and outb are reset
XMS1 s1 outa VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor gate, 5 fF load
XMS2 OUT OUT_B s1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor gate, 5 fF load
XMS3 OUT outa VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nor gate, 5 fF load
XMS4 OUT OUT_B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nor gate, 5 fF load
XMR1 r1 outb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor gate, 5 fF load
XMR2 OUT_B OUT r1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor gate, 5 fF load
XMR3 OUT_B outb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nor gate, 5 fF load
XMR4 OUT_B OUT VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nor gate, 5 fF load
.ends
