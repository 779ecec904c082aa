Rotating phasor converted once at the centre of each sector
.include ../spice/phase_adc.spice
.include ../spice/core.spice
.include harness.spice
* the code that the production trim picks at 1.2 V and 27 C on each of the three process corners
.param trim=14 amplitude=1
.param first_hold=1325n tstop=16950n rotation=0.392699
vphi phi 0 pwl(0 {rotation/2 - rotation*first_hold/1u} {tstop} {rotation/2 + rotation*(tstop - first_hold)/1u})
.save v(valid) v(dout3) v(dout2) v(dout1) v(dout0) v(vdda) i(vdda)
.tran 1n {tstop} 0 2n
* measured in the control section, since a .meas line makes batch ngspice run the transient again
.control
run
meas tran supply_current avg i(vdda) from=1075n to=16075n
meas tran supply_level avg v(vdda) from=1075n to=16075n
let analog_power_uw = (supply_level*1u - supply_current*supply_level)*1e6
print analog_power_uw
set wr_singlescale
set wr_vecnames
wrdata sectors_codes.txt v(valid) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
