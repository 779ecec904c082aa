* whole-macro testbench; the including deck defines the phase node phi and the parameters
* trim (delay code), amplitude (I/Q amplitude relative to full scale) and tstop

.param tref=100n period=1u slot=62.5n lead=25n rsource=5k rpin=2k
.param abit0={trim - 2*floor(trim/2)} abit1={floor(trim/2) - 2*floor(trim/4)}
.param abit2={floor(trim/4) - 2*floor(trim/8)} abit3={floor(trim/8) - 2*floor(trim/16)}
.param abit4={floor(trim/16)}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* bias current with its source's shunt
ibias 0 ibias 1u
rbias ibias 0 10meg
cbias ibias 0 1p

* common-mode reference
vvcm vcm_src 0 0.9
rvcm vcm_src vcm {rsource}
cvcm vcm 0 200f

* reference clock, phase 0 at tref
vrefp refp_src 0 sin(0.9 0.125 {1/period} 0 0 {90 - 360*tref/period})
vrefn refn_src 0 sin(0.9 -0.125 {1/period} 0 0 {90 - 360*tref/period})
rrefp refp_src refp {rsource}
rrefn refn_src refn {rsource}
crefp refp 0 200f
crefn refn 0 200f

* input phasor
bip ip_src 0 v = 0.9 + 0.125*amplitude*cos(v(phi))
bin in_src 0 v = 0.9 - 0.125*amplitude*cos(v(phi))
bqp qp_src 0 v = 0.9 + 0.125*amplitude*sin(v(phi))
bqn qn_src 0 v = 0.9 - 0.125*amplitude*sin(v(phi))
rip ip_src ip {rsource}
rin in_src in {rsource}
rqp qp_src qp {rsource}
rqn qn_src qn {rsource}
cip ip 0 200f
cin in 0 200f
cqp qp 0 200f
cqn qn 0 200f

* clocks through kit buffers
vclk clk_src 0 pulse(0 {vdd} {tref - lead - 0.1n} 200p 200p {slot/2 - 200p} {slot})
vsync sync_src 0 pulse(0 {vdd} {tref - 0.1n} 200p 200p {period/2 - 200p} {period})
xbclk clk16 clk_src vbench 0 sg13g2_buf_1
xbsync sync sync_src vbench 0 sg13g2_buf_1

* static pins
* Reset, test and trim hold still while the macro converts, so a source behind a driver's output resistance
* stands for each, and saves the transistors of seven buffers in every time step.
vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
vtest test_src 0 0
vtrim0 trim0_src 0 {abit0*vdd}
vtrim1 trim1_src 0 {abit1*vdd}
vtrim2 trim2_src 0 {abit2*vdd}
vtrim3 trim3_src 0 {abit3*vdd}
vtrim4 trim4_src 0 {abit4*vdd}
rrst rst_src rst_n {rpin}
rtest test_src test {rpin}
rtrim0 trim0_src trim0 {rpin}
rtrim1 trim1_src trim1 {rpin}
rtrim2 trim2_src trim2 {rpin}
rtrim3 trim3_src trim3 {rpin}
rtrim4 trim4_src trim4 {rpin}

* macro
xdut vdda 0 vddd 0 ibias vcm ip in qp qn refp refn clk16 sync rst_n trim0 trim1 trim2 trim3 trim4 test
+ dout3 dout2 dout1 dout0 valid dly_out phase_adc

* The comparator's set-reset latch can settle half way at the operating point, right at the logic's
* input threshold, and the logic and the analog solution then alternate without end. Start it decided.
.ic v(xdut.cmp)=0 v(xdut.xcore.cmp_b)={vdd}

* output loads
cdout3 dout3 0 20f
cdout2 dout2 0 20f
cdout1 dout1 0 20f
cdout0 dout0 0 20f
cvalid valid 0 20f
cdly dly_out 0 20f
