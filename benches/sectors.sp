Rotating phasor converted once at the centre of each sector
.include ../spice/phase_adc.spice
.include ../spice/core.spice
.include harness.spice
.param trim=14 amplitude=1
.param first_hold=1325n tstop=16950n rotation=0.392699
vphi phi 0 pwl(0 {rotation/2 - rotation*first_hold/1u} {tstop} {rotation/2 + rotation*(tstop - first_hold)/1u})
.save v(valid) v(dout3) v(dout2) v(dout1) v(dout0) i(vdda)
.tran 1n {tstop} 0 2n
.meas tran supply_current avg i(vdda) from=1075n to=16075n
.meas tran analog_power_uw param={(vdd*1u - supply_current*vdd)*1e6}
.control
run
set wr_singlescale
set wr_vecnames
wrdata sectors_codes.txt v(valid) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
