westfold-sar capture: +452 mV, then -601 mV twice, every decision read from the transient

.include adc_fixture.inc

* one sample a microsecond from 0.3 us; the input steps while the second sample tracks
.param vcm=0.9
vinput_p input_p 0 pwl(0 {vcm+0.226} 1.05u {vcm+0.226} 1.06u {vcm-0.3005})
vinput_n input_n 0 pwl(0 {vcm-0.226} 1.05u {vcm-0.226} 1.06u {vcm+0.3005})
vpowerdown pd_source 0 0

.control
set wr_singlescale
set wr_vecnames
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xadc.start) v(xadc.outp) v(xadc.outn) v(xadc.top_p) v(xadc.top_n)
tran 0.5n 3.2u 0 5n
wrdata capture.txt v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xadc.start) v(xadc.outp) v(xadc.outn) v(xadc.top_p) v(xadc.top_n)
.endc

.end
