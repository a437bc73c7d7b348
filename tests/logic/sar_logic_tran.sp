* sar_logic: one conversion of the hd transistor netlist at typical

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/logic/sar_logic.spice
.temp 27

* Supplies and clock
vdd vdd 0 1.8
vss vss 0 0
vclk clk 0 pwl(0 1.8 20n 1.8 20.1n 0 150n 0 150.1n 1.8)
vpd pd 0 0

* Logic under test
xlogic clk pd outp outn valid track track_b start lp_en
+ sw_p_a_9 sw_p_a_8 sw_p_a_7 sw_p_a_6 sw_p_a_5 sw_p_a_4 sw_p_a_3 sw_p_a_2 sw_p_a_1
+ sw_p_b_9 sw_p_b_8 sw_p_b_7 sw_p_b_6 sw_p_b_5 sw_p_b_4 sw_p_b_3 sw_p_b_2 sw_p_b_1 sw_p_l
+ sw_n_a_9 sw_n_a_8 sw_n_a_7 sw_n_a_6 sw_n_a_5 sw_n_a_4 sw_n_a_3 sw_n_a_2 sw_n_a_1
+ sw_n_b_9 sw_n_b_8 sw_n_b_7 sw_n_b_6 sw_n_b_5 sw_n_b_4 sw_n_b_3 sw_n_b_2 sw_n_b_1 sw_n_l
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 done vdd vss sar_logic

* Load the tgate and comparator inputs
ctrack track 0 30f
ctrack_b track_b 0 30f
cstart start 0 10f
clp lp_en 0 5f

* Compute the residue in LSB from the driver inputs
.param vin_lsb = 100.3
bresidue residue 0 v = vin_lsb
+ - 1*(v(sw_p_a_9)+1.8-v(sw_n_b_9))/1.8 + 1*(v(sw_n_a_9)+1.8-v(sw_p_b_9))/1.8
+ - 2*(v(sw_p_a_8)+1.8-v(sw_n_b_8))/1.8 + 2*(v(sw_n_a_8)+1.8-v(sw_p_b_8))/1.8
+ - 4*(v(sw_p_a_7)+1.8-v(sw_n_b_7))/1.8 + 4*(v(sw_n_a_7)+1.8-v(sw_p_b_7))/1.8
+ - 8*(v(sw_p_a_6)+1.8-v(sw_n_b_6))/1.8 + 8*(v(sw_n_a_6)+1.8-v(sw_p_b_6))/1.8
+ - 8*(v(sw_p_a_5)+1.8-v(sw_n_b_5))/1.8 + 8*(v(sw_n_a_5)+1.8-v(sw_p_b_5))/1.8
+ - 16*(v(sw_p_a_4)+1.8-v(sw_n_b_4))/1.8 + 16*(v(sw_n_a_4)+1.8-v(sw_p_b_4))/1.8
+ - 32*(v(sw_p_a_3)+1.8-v(sw_n_b_3))/1.8 + 32*(v(sw_n_a_3)+1.8-v(sw_p_b_3))/1.8
+ - 64*(v(sw_p_a_2)+1.8-v(sw_n_b_2))/1.8 + 64*(v(sw_n_a_2)+1.8-v(sw_p_b_2))/1.8
+ - 120*(v(sw_p_a_1)+1.8-v(sw_n_b_1))/1.8 + 120*(v(sw_n_a_1)+1.8-v(sw_p_b_1))/1.8
+ - v(sw_p_l)/1.8 + v(sw_n_l)/1.8

* Model the comparator
* The timer ramps while start is high, faster with lp_en, and clears within
* about 0.2 ns when start falls. The sign is held once the timer crosses mid-rail,
* so the DAC moving after the decision cannot flip it. Every expression is
* smooth because steps in behavioural sources flipped flip-flops at coarse time
* steps.
ctimer timer 0 1p
btimer 0 timer i = 0.5*(1+tanh((v(start)-0.9)/0.05)) * (0.15m + 0.125m*(1+tanh((v(lp_en)-0.9)/0.05)))
+ - 0.5*(1-tanh((v(start)-0.9)/0.05)) * 5m*v(timer)
csign sign 0 1p
bsign 0 sign i = 0.5*(1-tanh((v(timer)-0.9)/0.02)) * 10m*(0.5*(1+tanh(v(residue)/0.02)) - v(sign))
bp outp_raw 0 v = 0.9*(1+tanh((v(timer)-0.9)/0.02)) * v(sign)
bn outn_raw 0 v = 0.9*(1+tanh((v(timer)-0.9)/0.02)) * (1-v(sign))
rp outp_raw outp 1k
cp outp 0 50f
rn outn_raw outn 1k
cn outn 0 50f
bvalid valid_raw 0 v = max(v(outp), v(outn))
rv valid_raw valid 1k
cv valid 0 50f

.option klu bypass=1
.tran 0.5n 160n

.control
save clk track start valid outp outn lp_en done residue
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0
run
echo "sar_logic_tran: vin 100.3 LSB, expected code 612"
meas tran t_track when v(track)=0.9 fall=1
meas tran t_first when v(start)=0.9 rise=1
let open_to_start = (t_first - t_track) * 1e9
echo "tgates open to first start: $&open_to_start ns"
let k = 1
while k <= 11
  meas tran t_start when v(start)=0.9 rise=$&k
  meas tran t_fall when v(start)=0.9 fall=$&k
  let t_late = t_fall + 0.5n
  meas tran decided max v(outp) from=$&t_start to=$&t_late
  meas tran r find v(residue) at=$&t_start
  let bit = decided gt 0.9
  let held_ns = (t_fall - t_start) * 1e9
  if k < 11
    let next = k + 1
    meas tran t_next when v(start)=0.9 rise=$&next
  else
    meas tran t_next when v(done)=0.9 rise=1
    let t_done = t_next
  end
  let settle_ns = (t_next - t_fall) * 1e9
  echo "decision $&k: residue $&r LSB, outp $&bit, start high $&held_ns ns, start low to the next start or done $&settle_ns ns"
  let k = k + 1
end
let code = 0
let i = 0
while i <= 9
  meas tran level find v(dout_$&i) at=148n
  let code = code + (level gt 0.9) * 2^i
  let i = i + 1
end
let conversion_ns = (t_done - t_track) * 1e9
echo "dout $&code, done $&conversion_ns ns after the tgates opened"
meas tran t_done_fall when v(done)=0.9 fall=1
let done_low = t_done_fall gt 150n
if code = 612 & done_low
  echo "sar_logic_tran: pass"
else
  echo "sar_logic_tran: FAIL"
end
.endc
.end
