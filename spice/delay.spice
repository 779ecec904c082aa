.subckt delay VDDA VSSA NBD IN EN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* Five current-starved stages, each a starved inverter, a detector and two inverters that square
* the detector's output before it drives the next stage. A rising IN charges every starved node
* from ground with a PMOS source, so the edge that CLKD keeps is the one the sources and the trim
* units set. Each trim unit is a 4.2 fF capacitor grounded through an NMOS switch on its bottom
* plate, and bit k switches 2^k identical units, so the curve is monotonic by construction. An
* idle unit floats with its starved node, which rests at ground between edges, so its bottom plate
* stays between the rails and loads the node with only its switch's junction.

* gate, closed while EN is low so that only the passed CLK16 edges reach the starved nodes
XMGN1 gb IN gm VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nand of IN and EN, idles high
XMGN2 gm EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP1 gb IN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP2 gb EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* source bias
* The starved current is a third of the reference plus two shares that rise with the supply, so
* the ramps keep pace with a trip point near half the supply. The larger share comes from a long
* NMOS in strong inversion, whose falling mobility also offsets the stages' own drift with
* temperature. It follows the supply less when hot, so a long PMOS from pb to ground, which
* conducts only once the supply clears its threshold and the diode's, adds most on a fast process
* at a high supply.
XMNB1 pb NBD fs1 VSSA sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three reference devices in series, 0.33 uA
XMNB2 fs1 NBD fs2 VSSA sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB3 fs2 NBD VSSA VSSA sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMV pb VDDA VSSA VSSA sg13_lv_nmos w=0.15u l=200u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.115 uA at tt, 0.074 to 0.18 uA over supply and temperature
XMH pb VSSA VSSA VDDA sg13_lv_pmos w=0.15u l=85u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 9 nA at tt, up to 33 nA at ff and 1.32 V
XMPB pb pb VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, one source finger
XCPB pb VDDA cap_cmim w=48u l=48u $ 3.5 pF, the sources' kickback moves the next edges by under 0.1 ns
XMPN nb pb VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy for the sinks
XMNN nb nb VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, one sink finger
XCNB nb VSSA cap_cmim w=10u l=10u $ 150 fF, nb only times the falling edge

* stage 1
* The sources' kickback on pb speeds up every stage after the first, so a unit here weighs about
* 7% more. Bits 2, 3 and 4 each put a fifth to a quarter of their units here, so no step grows at
* a carry.
XMP1S p1 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four diode fingers, the timed ramp
XMP1 x1 gb p1 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, small drain on the slow node
XMN1 x1 gb n1 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ switch, small drain on the slow node
XMN1S n1 nb VSSA VSSA sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four diode fingers, the falling ramp
XMN1D r1 x1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ detector, wide so that its output stays fast at 1.08 V and -40 C
XMP1D r1 x1 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ detector, the wider half, so the trip rises slightly with temperature
XMN1A s1 r1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ light load on the detector
XMP1A s1 r1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1B y1 s1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sharp edge into the next switches
XMP1B y1 s1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XW1 x1 VSSA cparasitic c=1f $ 10 um to the trim units
* The MIM model's series resistor sits at PLUS, so PLUS goes to the switch. On the starved node it
* stopped trapezoidal runs with a time step too small.
XS1_4 b1_4 TRIM4 VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u $ bit 4, 3 units
XC1_4_0 b1_4 x1 cap_cmim w=1.61u l=1.61u $ one unit, 4.2 fF
XC1_4_1 b1_4 x1 cap_cmim w=1.61u l=1.61u
XC1_4_2 b1_4 x1 cap_cmim w=1.61u l=1.61u
XS1_3 b1_3 TRIM3 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ bit 3, 2 units
XC1_3_0 b1_3 x1 cap_cmim w=1.61u l=1.61u
XC1_3_1 b1_3 x1 cap_cmim w=1.61u l=1.61u
XS1_2 b1_2 TRIM2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 2, 1 unit
XC1_2_0 b1_2 x1 cap_cmim w=1.61u l=1.61u

* stage 2
XMP2S p2 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMP2 x2 y1 p2 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 x2 y1 n2 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2S n2 nb VSSA VSSA sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMN2D r2 x2 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2D r2 x2 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN2A s2 r2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2A s2 r2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2B y2 s2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2B y2 s2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XW2 x2 VSSA cparasitic c=1f
XS2_4 b2_4 TRIM4 VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ bit 4, 4 units
XC2_4_0 b2_4 x2 cap_cmim w=1.61u l=1.61u
XC2_4_1 b2_4 x2 cap_cmim w=1.61u l=1.61u
XC2_4_2 b2_4 x2 cap_cmim w=1.61u l=1.61u
XC2_4_3 b2_4 x2 cap_cmim w=1.61u l=1.61u
XS2_3 b2_3 TRIM3 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ bit 3, 2 units
XC2_3_0 b2_3 x2 cap_cmim w=1.61u l=1.61u
XC2_3_1 b2_3 x2 cap_cmim w=1.61u l=1.61u
XS2_0 b2_0 TRIM0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 0, 1 unit
XC2_0_0 b2_0 x2 cap_cmim w=1.61u l=1.61u

* stage 3
XMP3S p3 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMP3 x3 y2 p3 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 x3 y2 n3 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN3S n3 nb VSSA VSSA sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMN3D r3 x3 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3D r3 x3 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN3A s3 r3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3A s3 r3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3B y3 s3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3B y3 s3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XW3 x3 VSSA cparasitic c=1f
XS3_4 b3_4 TRIM4 VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u $ bit 4, 3 units
XC3_4_0 b3_4 x3 cap_cmim w=1.61u l=1.61u
XC3_4_1 b3_4 x3 cap_cmim w=1.61u l=1.61u
XC3_4_2 b3_4 x3 cap_cmim w=1.61u l=1.61u
XS3_3 b3_3 TRIM3 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ bit 3, 2 units
XC3_3_0 b3_3 x3 cap_cmim w=1.61u l=1.61u
XC3_3_1 b3_3 x3 cap_cmim w=1.61u l=1.61u
XS3_2 b3_2 TRIM2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 2, 1 unit
XC3_2_0 b3_2 x3 cap_cmim w=1.61u l=1.61u

* stage 4
XMP4S p4 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMP4 x4 y3 p4 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 x4 y3 n4 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN4S n4 nb VSSA VSSA sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMN4D r4 x4 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4D r4 x4 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN4A s4 r4 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP4A s4 r4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4B y4 s4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4B y4 s4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XW4 x4 VSSA cparasitic c=1f
XS4_4 b4_4 TRIM4 VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u $ bit 4, 3 units
XC4_4_0 b4_4 x4 cap_cmim w=1.61u l=1.61u
XC4_4_1 b4_4 x4 cap_cmim w=1.61u l=1.61u
XC4_4_2 b4_4 x4 cap_cmim w=1.61u l=1.61u
XS4_3 b4_3 TRIM3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 3, 1 unit
XC4_3_0 b4_3 x4 cap_cmim w=1.61u l=1.61u
XS4_2 b4_2 TRIM2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 2, 1 unit
XC4_2_0 b4_2 x4 cap_cmim w=1.61u l=1.61u
XS4_1 b4_1 TRIM1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 1, 1 unit
XC4_1_0 b4_1 x4 cap_cmim w=1.61u l=1.61u

* stage 5
XMP5S p5 pb VDDA VDDA sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMP5 x5 y4 p5 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 x5 y4 n5 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN5S n5 nb VSSA VSSA sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMN5D r5 x5 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5D r5 x5 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN5A s5 r5 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP5A s5 r5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5B y5 s5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5B y5 s5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XW5 x5 VSSA cparasitic c=1f
XS5_4 b5_4 TRIM4 VSSA VSSA sg13_lv_nmos w=0.9u l=0.13u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u $ bit 4, 3 units
XC5_4_0 b5_4 x5 cap_cmim w=1.61u l=1.61u
XC5_4_1 b5_4 x5 cap_cmim w=1.61u l=1.61u
XC5_4_2 b5_4 x5 cap_cmim w=1.61u l=1.61u
XS5_3 b5_3 TRIM3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 3, 1 unit
XC5_3_0 b5_3 x5 cap_cmim w=1.61u l=1.61u
XS5_2 b5_2 TRIM2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 2, 1 unit
XC5_2_0 b5_2 x5 cap_cmim w=1.61u l=1.61u
XS5_1 b5_1 TRIM1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 1, 1 unit
XC5_1_0 b5_1 x5 cap_cmim w=1.61u l=1.61u

* output
XMON OUT y5 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives three flip-flop clocks and the test gate
XMOP OUT y5 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives three flip-flop clocks and the test gate
.ends
