westfold-sar energy: comparator and delay generator, 100 mV then 0.5 mV back to back

.param vcm=0.9 vref=1.2

* supplies, the FIA on its own source
vsupply vdd 0 {vdd}
vfia vdd_fia 0 {vdd}
vground vss 0 0

* inputs through 200 Ohm onto the array capacitance: 100 mV, 0.5 mV, then +25, -25, +60 and -60 mV,
* which bound the self-trigger level
vinput_p input_p 0 pwl(0 {vcm+0.05} 27n {vcm+0.05} 28n {vcm+0.00025} 97n {vcm+0.00025} 98n {vcm+0.0125}
+ 167n {vcm+0.0125} 168n {vcm-0.0125} 237n {vcm-0.0125} 238n {vcm+0.03} 307n {vcm+0.03} 308n {vcm-0.03})
vinput_n input_n 0 pwl(0 {vcm-0.05} 27n {vcm-0.05} 28n {vcm-0.00025} 97n {vcm-0.00025} 98n {vcm-0.0125}
+ 167n {vcm-0.0125} 168n {vcm+0.0125} 237n {vcm+0.0125} 238n {vcm-0.03} 307n {vcm-0.03} 308n {vcm+0.03})
rinput_p input_p inp 200
rinput_n input_n inn 200
carray_p inp 0 2.3p
carray_n inn 0 2.3p

* decision requests; the start handshake drops start once valid rises, as the logic does
vrequest request 0 pwl(0 0 10n 0 11n {vdd} 25n {vdd} 26n 0 30n 0 31n {vdd} 90n {vdd} 91n 0
+ 100n 0 101n {vdd} 160n {vdd} 161n 0 170n 0 171n {vdd} 230n {vdd} 231n 0
+ 240n 0 241n {vdd} 300n {vdd} 301n 0 310n 0 311n {vdd} 370n {vdd} 371n 0)
xdecided valid vdd_hi request vss vss vdd vdd decided sky130_fd_sc_hd__dfrtp_1
xstart decided request vss vss vdd vdd start sky130_fd_sc_hd__and2b_1
rtie vdd vdd_hi 1k
vlp lp_source 0 {vdd}
rlp lp_source lp_en 1k
vpowerdown pd 0 0

* trim at mid-range, code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xcomparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd vss comparator
xdelay start pd ln_en trig vmid vdd vss delay_gen

* logic loads
coutp outp 0 35f
coutn outn 0 35f
cvalid valid 0 10f

.option klu bypass=1

.control
set wr_singlescale
set wr_vecnames
save v(start) v(valid) v(outp) v(outn) v(ln_en) v(trig) v(xcomparator.fire) i(vfia)
* The latch regenerates in about 0.1 ns, so the step is capped there; a 0.2 ns cap decides a
* 0.5 mV input the wrong way at typical.
tran 0.1n 380n
wrdata energy.txt v(start) v(valid) v(outp) v(outn) v(ln_en) v(trig) v(xcomparator.fire) i(vfia)
.endc

.end
