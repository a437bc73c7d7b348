tgate testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 27
.param ctop=2.9p
.option reltol=1e-5 vntol=1e-7 abstol=1e-14

* wrap the xschem netlist, whose own subcircuit lines are commented out
.subckt tgate in out en enb vdd vss
.include ../../build/xschem/tgate.spice
.ends

Vdd vdd 0 {vsup}

* on-resistance: output held 1 mV above the input
Vsweep sin_dc 0 0.9
Xron sin_dc ron_out vdd 0 vdd 0 tgate
Vron ron_out ron_ref 0
Eron ron_ref ron_ofs sin_dc 0 1
Vofs ron_ofs 0 1m

* leakage: hold 0.3 V and 1.5 V, then move each input to the other end
Vla la_src 0 pwl(0 0.3 100n 0.3 110n 1.5)
Vlb lb_src 0 pwl(0 1.5 100n 1.5 110n 0.3)
Rla la_src la 200
Rlb lb_src lb 200
Xla la topa hold holdb vdd 0 tgate
Xlb lb topb hold holdb vdd 0 tgate
Cla topa 0 1.8p
Clb topb 0 1.8p
Vhold hold 0 pwl(0 {vsup} 50n {vsup} 51n 0)
Vholdb holdb 0 pwl(0 0 50n 0 51n {vsup})

* tracking: 312.5 kHz sine peaking at 1.5 V, 1 MHz clock at 30 % duty
Vsig sig_src 0 sin(0.9 0.6 312.5k)
Rsig sig_src sig 200
Xtrack sig top clk clkb vdd 0 tgate
Ctop top 0 {ctop}
Vclk clk 0 pulse(0 {vsup} 0 1n 1n 299n 1u)
Vclkb clkb 0 pulse({vsup} 0 0 1n 1n 299n 1u)

.control
* on-resistance over the input range
dc Vsweep 0.3 1.5 0.01
let ron = 1m/abs(i(Vron))
let ron_max_kohm = vecmax(ron)/1e3
let ron_min_kohm = vecmin(ron)/1e3
let ron_spread_kohm = ron_max_kohm - ron_min_kohm
meas dc v_at_max when ron=vecmax(ron)
let tau_max_ns = (vecmax(ron) + 200)*2.9e-3
print ron_max_kohm ron_min_kohm ron_spread_kohm tau_max_ns

* droop of the held plates from 150 ns to 850 ns
tran 1n 850n
meas tran a150 find v(topa) at=150n
meas tran a850 find v(topa) at=850n
meas tran b150 find v(topb) at=150n
meas tran b850 find v(topb) at=850n
meas tran a49 find v(topa) at=49n
meas tran b49 find v(topb) at=49n
let droop_low_mv = (a850 - a150)*1e3
let droop_high_mv = (b850 - b150)*1e3
let hold_step_low_mv = (a150 - a49)*1e3
let hold_step_high_mv = (b150 - b49)*1e3
print droop_low_mv droop_high_mv hold_step_low_mv hold_step_high_mv

* sampled error: held top plate 20 ns after each falling clock against the ideal sine
tran 1n 8u
let worst = 0
let sumsq = 0
let k = 0
while k < 8
  let ts = 300.5e-9 + k*1e-6
  let tread = ts + 20e-9
  let videal = 0.9 + 0.6*sin(2*pi*312.5e3*ts)
  meas tran vheld find v(top) at=$&tread
  let err = (vheld - videal)*1e3
  echo sample $&k ideal $&videal error_mv $&err
  let sumsq = sumsq + err*err
  if abs(err) > worst
    let worst = abs(err)
  end
  let k = k + 1
end
let sampled_error_max_mv = worst
let sampled_error_rms_mv = sqrt(sumsq/8)
print sampled_error_max_mv sampled_error_rms_mv
.endc
.end
