westfold-sar wake: first conversion 1 us after power-down release

.include adc_fixture.inc

* DC input at the centre of code 600, 88.5 LSB of 2.34375 mV
.param vcm=0.9 difference=0.20742
vinput_p input_p 0 {vcm+difference/2}
vinput_n input_n 0 {vcm-difference/2}

* power-down until 2.3 us, then the first sample at 3.3 us and three more
vpowerdown pd_source 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)

.control
set wr_singlescale
set wr_vecnames
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 0.5n 7.2u 0 5n
wrdata wake.txt v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc

.end
