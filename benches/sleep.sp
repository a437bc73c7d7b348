westfold-sar sleep: supply current in power-down with the clock running

.include adc_fixture.inc

.param vcm=0.9
vinput_p input_p 0 {vcm+0.1}
vinput_n input_n 0 {vcm-0.1}
vpowerdown pd_source 0 {vdd}

.control
save i(vsupply) i(vreference)
tran 0.5n 4u 0 5n
meas tran supply_avg avg i(vsupply) from=1u to=4u
meas tran reference_avg avg i(vreference) from=1u to=4u
let idd_ua = -(supply_avg + reference_avg) * 1e6
print idd_ua
.endc

.end
