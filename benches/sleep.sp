westfold-sar sleep: supply current in power-down with the clock running

.include adc_fixture.inc

.param vcm=0.9
vinput_p input_p 0 {vcm+0.1}
vinput_n input_n 0 {vcm-0.1}
vpowerdown pd_source 0 {vdd}

* The logic's nets and the latch nodes move 3 to 6 fC in a full swing, below the default charge
* tolerance of the error control, which let latches switch inside one accepted step; chgtol times
* trtol (7) is set below that charge (design failure note on the charge tolerance).
.option klu bypass=1 chgtol=3e-16

.control
save i(vsupply) i(vreference)
tran 0.5n 4u 0 5n
meas tran supply_avg avg i(vsupply) from=1u to=4u
meas tran reference_avg avg i(vreference) from=1u to=4u
let idd_ua = -(supply_avg + reference_avg) * 1e6
print idd_ua
.endc

.end
