.subckt delay VDDA VSSA NBD IN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* Six current-starved stages, each a starved inverter and a restoring inverter, so both clock
* edges pass every stage. The 31 trim units are identical (transmission gate and 4 fF) and spread
* so that no stage carries more than six, which keeps every stage well under 12 ns at code 31.
* One unit switch per capacitor keeps the curve monotonic, since a switch's own channel charge
* then scales with the bit weight. An idle unit is parked at ground, because a floating unit left
* the operating point unsolvable at -40 C.

* pmos bias
XMNB pb NBD VSSA VSSA sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA, a copy of the reference
XMPB pb pb VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode, half a stage source
XCPB pb VDDA cap_cmim w=10u l=10u $ 150 fF holds pb against the sources' kickback

* trim bit complements
XMTN0 trim_b0 TRIM0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
XMTP0 trim_b0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static
XMTN1 trim_b1 TRIM1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
XMTP1 trim_b1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static
XMTN2 trim_b2 TRIM2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
XMTP2 trim_b2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static
XMTN3 trim_b3 TRIM3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
XMTP3 trim_b3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static
XMTN4 trim_b4 TRIM4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
XMTP4 trim_b4 TRIM4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static

* stage 1
XMN1S n1 NBD VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA sink, two reference widths
XMN1 x1 IN n1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, small drain on the slow node
XMP1 x1 IN p1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch, small drain on the slow node
XMP1S p1 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA source, twice the diode
XMN1R y1 x1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restoring, long against crowbar current
XMP1R y1 x1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restoring, trip near mid supply
XW1 x1 VSSA cparasitic c=1f $ 10 um to the trim units
XMT1_4_0 x1 trim_b4 t1_4_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU1_4_0 x1 TRIM4 t1_4_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK1_4_0 t1_4_0 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC1_4_0 t1_4_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT1_4_1 x1 trim_b4 t1_4_1 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU1_4_1 x1 TRIM4 t1_4_1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK1_4_1 t1_4_1 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC1_4_1 t1_4_1 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT1_4_2 x1 trim_b4 t1_4_2 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU1_4_2 x1 TRIM4 t1_4_2 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK1_4_2 t1_4_2 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC1_4_2 t1_4_2 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT1_3_0 x1 trim_b3 t1_3_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU1_3_0 x1 TRIM3 t1_3_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK1_3_0 t1_3_0 trim_b3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC1_3_0 t1_3_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT1_2_0 x1 trim_b2 t1_2_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU1_2_0 x1 TRIM2 t1_2_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK1_2_0 t1_2_0 trim_b2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC1_2_0 t1_2_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns

* stage 2
XMN2S n2 NBD VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA sink, two reference widths
XMN2 x2 y1 n2 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, small drain on the slow node
XMP2 x2 y1 p2 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch, small drain on the slow node
XMP2S p2 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA source, twice the diode
XMN2R y2 x2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restoring, long against crowbar current
XMP2R y2 x2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restoring, trip near mid supply
XW2 x2 VSSA cparasitic c=1f $ 10 um to the trim units
XMT2_4_0 x2 trim_b4 t2_4_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU2_4_0 x2 TRIM4 t2_4_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK2_4_0 t2_4_0 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC2_4_0 t2_4_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT2_4_1 x2 trim_b4 t2_4_1 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU2_4_1 x2 TRIM4 t2_4_1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK2_4_1 t2_4_1 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC2_4_1 t2_4_1 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT2_4_2 x2 trim_b4 t2_4_2 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU2_4_2 x2 TRIM4 t2_4_2 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK2_4_2 t2_4_2 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC2_4_2 t2_4_2 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT2_3_0 x2 trim_b3 t2_3_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU2_3_0 x2 TRIM3 t2_3_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK2_3_0 t2_3_0 trim_b3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC2_3_0 t2_3_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT2_2_0 x2 trim_b2 t2_2_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU2_2_0 x2 TRIM2 t2_2_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK2_2_0 t2_2_0 trim_b2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC2_2_0 t2_2_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns

* stage 3
XMN3S n3 NBD VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA sink, two reference widths
XMN3 x3 y2 n3 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, small drain on the slow node
XMP3 x3 y2 p3 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch, small drain on the slow node
XMP3S p3 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA source, twice the diode
XMN3R y3 x3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restoring, long against crowbar current
XMP3R y3 x3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restoring, trip near mid supply
XW3 x3 VSSA cparasitic c=1f $ 10 um to the trim units
XMT3_4_0 x3 trim_b4 t3_4_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU3_4_0 x3 TRIM4 t3_4_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK3_4_0 t3_4_0 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC3_4_0 t3_4_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT3_4_1 x3 trim_b4 t3_4_1 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU3_4_1 x3 TRIM4 t3_4_1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK3_4_1 t3_4_1 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC3_4_1 t3_4_1 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT3_4_2 x3 trim_b4 t3_4_2 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU3_4_2 x3 TRIM4 t3_4_2 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK3_4_2 t3_4_2 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC3_4_2 t3_4_2 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT3_3_0 x3 trim_b3 t3_3_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU3_3_0 x3 TRIM3 t3_3_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK3_3_0 t3_3_0 trim_b3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC3_3_0 t3_3_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT3_3_1 x3 trim_b3 t3_3_1 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU3_3_1 x3 TRIM3 t3_3_1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK3_3_1 t3_3_1 trim_b3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC3_3_1 t3_3_1 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT3_0_0 x3 trim_b0 t3_0_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU3_0_0 x3 TRIM0 t3_0_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK3_0_0 t3_0_0 trim_b0 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC3_0_0 t3_0_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns

* stage 4
XMN4S n4 NBD VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA sink, two reference widths
XMN4 x4 y3 n4 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, small drain on the slow node
XMP4 x4 y3 p4 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch, small drain on the slow node
XMP4S p4 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA source, twice the diode
XMN4R y4 x4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restoring, long against crowbar current
XMP4R y4 x4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restoring, trip near mid supply
XW4 x4 VSSA cparasitic c=1f $ 10 um to the trim units
XMT4_4_0 x4 trim_b4 t4_4_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU4_4_0 x4 TRIM4 t4_4_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK4_4_0 t4_4_0 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC4_4_0 t4_4_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT4_4_1 x4 trim_b4 t4_4_1 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU4_4_1 x4 TRIM4 t4_4_1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK4_4_1 t4_4_1 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC4_4_1 t4_4_1 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT4_4_2 x4 trim_b4 t4_4_2 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU4_4_2 x4 TRIM4 t4_4_2 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK4_4_2 t4_4_2 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC4_4_2 t4_4_2 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT4_3_0 x4 trim_b3 t4_3_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU4_3_0 x4 TRIM3 t4_3_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK4_3_0 t4_3_0 trim_b3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC4_3_0 t4_3_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT4_3_1 x4 trim_b3 t4_3_1 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU4_3_1 x4 TRIM3 t4_3_1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK4_3_1 t4_3_1 trim_b3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC4_3_1 t4_3_1 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns

* stage 5
XMN5S n5 NBD VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA sink, two reference widths
XMN5 x5 y4 n5 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, small drain on the slow node
XMP5 x5 y4 p5 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch, small drain on the slow node
XMP5S p5 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA source, twice the diode
XMN5R y5 x5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restoring, long against crowbar current
XMP5R y5 x5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restoring, trip near mid supply
XW5 x5 VSSA cparasitic c=1f $ 10 um to the trim units
XMT5_4_0 x5 trim_b4 t5_4_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU5_4_0 x5 TRIM4 t5_4_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK5_4_0 t5_4_0 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC5_4_0 t5_4_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT5_4_1 x5 trim_b4 t5_4_1 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU5_4_1 x5 TRIM4 t5_4_1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK5_4_1 t5_4_1 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC5_4_1 t5_4_1 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT5_3_0 x5 trim_b3 t5_3_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU5_3_0 x5 TRIM3 t5_3_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK5_3_0 t5_3_0 trim_b3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC5_3_0 t5_3_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT5_2_0 x5 trim_b2 t5_2_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU5_2_0 x5 TRIM2 t5_2_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK5_2_0 t5_2_0 trim_b2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC5_2_0 t5_2_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT5_1_0 x5 trim_b1 t5_1_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU5_1_0 x5 TRIM1 t5_1_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK5_1_0 t5_1_0 trim_b1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC5_1_0 t5_1_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns

* stage 6
XMN6S n6 NBD VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA sink, two reference widths
XMN6 x6 y5 n6 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, small drain on the slow node
XMP6 x6 y5 p6 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch, small drain on the slow node
XMP6S p6 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA source, twice the diode
XMN6R y6 x6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restoring, long against crowbar current
XMP6R y6 x6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restoring, trip near mid supply
XW6 x6 VSSA cparasitic c=1f $ 10 um to the trim units
XMT6_4_0 x6 trim_b4 t6_4_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU6_4_0 x6 TRIM4 t6_4_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK6_4_0 t6_4_0 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC6_4_0 t6_4_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT6_4_1 x6 trim_b4 t6_4_1 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU6_4_1 x6 TRIM4 t6_4_1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK6_4_1 t6_4_1 trim_b4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC6_4_1 t6_4_1 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT6_3_0 x6 trim_b3 t6_3_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU6_3_0 x6 TRIM3 t6_3_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK6_3_0 t6_3_0 trim_b3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC6_3_0 t6_3_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT6_2_0 x6 trim_b2 t6_2_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU6_2_0 x6 TRIM2 t6_2_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK6_2_0 t6_2_0 trim_b2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC6_2_0 t6_2_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns
XMT6_1_0 x6 trim_b1 t6_1_0 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit gate, upper half
XMU6_1_0 x6 TRIM1 t6_1_0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit gate, lower half
XMK6_1_0 t6_1_0 trim_b1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parks an idle unit at ground, minimum
XC6_1_0 t6_1_0 VSSA cap_cmim w=1.63u l=1.63u $ one trim unit, 4 fF for about 1.5 ns

* output buffer
XMO1N o1 y6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1P o1 y6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO2N OUT o1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives three flip-flop clocks and the test gate
XMO2P OUT o1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives three flip-flop clocks and the test gate
.ends
