westfold-sar noise: low-noise-mode input noise of the comparator, from .noise at mid-integration

* The transient finds the delay generator's T1 and T2 and the FIA's state halfway between them.
* .noise then runs at that state: each floating FIA node is held at its transient voltage through
* a large inductor, whose series resistor is open during the transient and shorted for the analysis.

.param vcm=0.9 t1=6n t2=16n hold=1e15

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* inputs: 0.5 mV apart, through 200 Ohm onto the array capacitance
vinput_p input_p 0 dc {vcm+0.00025} ac 1
vinput_n input_n 0 dc {vcm-0.00025}
rinput_p input_p inp 200
rinput_n input_n inn 200
carray_p inp 0 2.3p
carray_n inn 0 2.3p

* start through a logic gate; the delay generator sets the timing that ln_en and trig copy
vrequest request 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
xbuffer request vss vss vdd vdd start sky130_fd_sc_hd__buf_2
vpowerdown pd 0 0
xdelay start pd delay_ln delay_trig vmid vdd vss delay_gen
cdelay_ln delay_ln 0 30f
cdelay_trig delay_trig 0 20f
vln ln_en 0 dc {vdd} pwl(0 0 {10n+t1} 0 {11n+t1} {vdd})
vtrig trig 0 dc 0 pwl(0 0 {10n+t2} 0 {11n+t2} {vdd})
vlp lp_en 0 0

* trim at mid-range, code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xcomparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd vdd vss comparator
coutp outp 0 20f
coutn outn 0 20f
cvalid valid 0 60f

* holds for the noise operating point
vhold_head hold_head_source 0 0
lhold_head hold_head_source hold_head 1k
rhold_head hold_head xcomparator.head {hold}
vhold_tail hold_tail_source 0 0
lhold_tail hold_tail_source hold_tail 1k
rhold_tail hold_tail xcomparator.tail {hold}
vhold_fa hold_fa_source 0 0
lhold_fa hold_fa_source hold_fa 1k
rhold_fa hold_fa xcomparator.fa {hold}
vhold_fb hold_fb_source 0 0
lhold_fb hold_fb_source hold_fb 1k
rhold_fb hold_fb xcomparator.fb {hold}
vhold_a hold_a_source 0 0
lhold_a hold_a_source hold_a 1k
rhold_a hold_a xcomparator.latch_a {hold}
vhold_b hold_b_source 0 0
lhold_b hold_b_source hold_b 1k
rhold_b hold_b xcomparator.latch_b {hold}

.options sparse

.control
set wr_singlescale
set wr_vecnames

* find the delay generator's timing
tran 0.2n 60n
meas tran start_at when v(start)=0.9 rise=1
meas tran ln_at when v(delay_ln)=0.9 rise=1
meas tran trig_at when v(delay_trig)=0.9 rise=1
let t1_found = ln_at - start_at
let t2_found = trig_at - start_at
print t1_found t2_found
set t1_value = $&t1_found
set t2_value = $&t2_found

* rerun with ln_en and trig on that timing and take the state halfway
alterparam t1=$t1_value
alterparam t2=$t2_value
reset
tran 0.2n 60n
meas tran start_again when v(start)=0.9 rise=1
let middle = start_again + ($t1_value + $t2_value) / 2
meas tran head_v find v(xcomparator.head) at=$&middle
meas tran tail_v find v(xcomparator.tail) at=$&middle
meas tran fa_v find v(xcomparator.fa) at=$&middle
meas tran fb_v find v(xcomparator.fb) at=$&middle
meas tran latch_a_v find v(xcomparator.latch_a) at=$&middle
meas tran latch_b_v find v(xcomparator.latch_b) at=$&middle

* hold that state and run .noise
alter vhold_head dc = $&head_v
alter vhold_tail dc = $&tail_v
alter vhold_fa dc = $&fa_v
alter vhold_fb dc = $&fb_v
alter vhold_a dc = $&latch_a_v
alter vhold_b dc = $&latch_b_v
alter rhold_head = 1m
alter rhold_tail = 1m
alter rhold_fa = 1m
alter rhold_fb = 1m
alter rhold_a = 1m
alter rhold_b = 1m
alter rinput_p = 1m
alter rinput_n = 1m
op
print v(xcomparator.head) v(xcomparator.fa) v(xcomparator.fb)
noise v(xcomparator.fa, xcomparator.fb) vinput_p dec 20 10k 100g
setplot previous
wrdata noise.txt inoise_spectrum
let integration_ns = ($t2_value - $t1_value) * 1e9
print integration_ns
.endc

.end
