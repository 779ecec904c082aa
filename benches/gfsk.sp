GFSK burst demodulated from the macro's successive codes
.include ../spice/phase_adc.spice
.include ../spice/core.spice
.include harness.spice
.include ../tests/cases/gfsk_burst.spice
.param trim=14 amplitude=1
.save v(valid) v(dout3) v(dout2) v(dout1) v(dout0)
.tran 1n {tstop} 0 2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata gfsk_codes.txt v(valid) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
