westfold-sar convert: 16 conversions of a -1 dBFS coherent sine at 1 MS/s

.include adc_fixture.inc

* -1 dBFS of 2.4 Vpp differential, 5 cycles in 16 samples from 0.3 us
.param vcm=0.9 amplitude=0.5348 tone=312.5k
vinput_p input_p 0 sin({vcm} {amplitude} {tone} 0 0 17.2)
vinput_n input_n 0 sin({vcm} {-amplitude} {tone} 0 0 17.2)
vpowerdown pd_source 0 0

* Device bypass is off: with it, an arming latch of the logic changed state with no input
* change in a sine conversion at typical (simulation-cost note).
.option klu bypass=0

.control
set wr_singlescale
set wr_vecnames
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vsupply) i(vreference)
tran 0.5n 16.35u 0 5n
wrdata convert.txt v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vsupply) i(vreference)
.endc

.end
