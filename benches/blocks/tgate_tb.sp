westfold-sar tgate: on-resistance, off capacitance, hold step, droop and sampled sine
.lib corners.lib slow
.option reltol=1e-5 vntol=1e-7 abstol=1e-14
.csparam vsup={vsup}
.csparam carray={carray}

* wrap the xschem netlist, whose own subcircuit lines are commented out
.subckt tgate in out en enb vdd vss
.include ../../build/xschem/tgate.spice
.ends

Vdd vdd 0 {vsup}

* on-resistance: out held 1 mV above and below an input that ramps from 0.3 to 1.5 V
* The boost lives only in a transient, so the input ramps at 0.2 V/us while tracking, and
* the two offsets cancel the current that charges the capacitance on out.
Venr enr 0 pwl(0 0 50n 0 51n {vsup})
Venbr enbr 0 pwl(0 {vsup} 50n {vsup} 51n 0)
Vramp ramp 0 pwl(0 0.3 200n 0.3 6.2u 1.5)
Xronp ramp ronp enr enbr vdd 0 tgate
Xronn ramp ronn enr enbr vdd 0 tgate
Eramp ramp_copy 0 ramp 0 1
Vronp ronp ramp_copy 1m
Vronn ronn ramp_copy -1m

* capacitance on out while holding, input at 0.9 V
Vcin cin 0 0.9
Vcen cen 0 0
Vcenb cenb 0 {vsup}
Xc03 cin c03 cen cenb vdd 0 tgate
Xc09 cin c09 cen cenb vdd 0 tgate
Xc15 cin c15 cen cenb vdd 0 tgate
Vc03 c03 0 dc 0.3 ac 1
Vc09 c09 0 dc 0.9 ac 1
Vc15 c15 0 dc 1.5 ac 1

* hold step at five inputs, then the two end inputs swap while holding
Venh enh 0 pwl(0 0 50n 0 51n {vsup} 350n {vsup} 351n 0)
Venbh enbh 0 pwl(0 {vsup} 50n {vsup} 51n 0 350n 0 351n {vsup})
Vh1 h1s 0 pwl(0 0.3 380n 0.3 390n 1.5)
Vh2 h2s 0 0.6
Vh3 h3s 0 0.9
Vh4 h4s 0 1.2
Vh5 h5s 0 pwl(0 1.5 380n 1.5 390n 0.3)
Rh1 h1s h1 200
Rh2 h2s h2 200
Rh3 h3s h3 200
Rh4 h4s h4 200
Rh5 h5s h5 200
Xh1 h1 o1 enh enbh vdd 0 tgate
Xh2 h2 o2 enh enbh vdd 0 tgate
Xh3 h3 o3 enh enbh vdd 0 tgate
Xh4 h4 o4 enh enbh vdd 0 tgate
Xh5 h5 o5 enh enbh vdd 0 tgate
Co1 o1 0 {carray}
Co2 o2 0 {carray}
Co3 o3 0 {carray}
Co4 o4 0 {carray}
Co5 o5 0 {carray}

* differential sine, 312.5 kHz and 0.6 V peak a side, 1 MHz clock tracking for 300 ns
* skew delays enb behind en, as the logic's buffer does.
.param skew=1p
Vsp sps 0 sin(0.9 0.6 312.5k)
Vsn sns 0 sin(0.9 -0.6 312.5k)
Vens ens 0 pulse(0 {vsup} 1p 1n 1n 299n 1u)
Venbs enbs 0 pulse({vsup} 0 {skew} 1n 1n 299n 1u)
Vdds vdds 0 {vsup}
Rsp sps sp 200
Rsn sns sn 200
Xsp sp tp ens enbs vdds 0 tgate
Xsn sn tn ens enbs vdds 0 tgate
Ctp tp 0 {carray}
Ctn tn 0 {carray}

* the same sine after a long power-down, tracking from the operating point until 2.3 us
Vpdw pdw 0 pwl(0 {vsup} 2.3u {vsup} 2.301u 0)
Benw enw 0 v = max(v(ens), v(pdw))
Benbw enbw 0 v = {vsup} - v(enw)
Rwp sps wp 200
Rwn sns wn 200
Xwp wp twp enw enbw vdd 0 tgate
Xwn wn twn enw enbw vdd 0 tgate
Ctwp twp 0 {carray}
Ctwn twn 0 {carray}

* the same sine from a supply ramped up in 1 us with en high
Vddu vddu 0 pwl(0 0 1u {vsup})
Benu enu 0 v = v(vddu) * v(enw) / {vsup}
Benbu enbu 0 v = v(vddu) - v(enu)
Rup sps up 200
Run sns un 200
Xup up tup enu enbu vddu 0 tgate
Xun un tun enu enbu vddu 0 tgate
Ctup tup 0 {carray}
Ctun tun 0 {carray}

* supply current of two switches held on, as in power-down
Vddq vddq 0 {vsup}
Venq enq 0 {vsup}
Venbq enbq 0 0
Vq03 q03 0 0.3
Vq15 q15 0 1.5
Xq03 q03 qo03 enq enbq vddq 0 tgate
Xq15 q15 qo15 enq enbq vddq 0 tgate
Cq03 qo03 0 {carray}
Cq15 qo15 0 {carray}

.control
echo "tgate_tb: switch gate after an unbounded power-down, inputs 0.3 and 1.5 V"
op
let held_on_gate03 = v(xq03.switch_gate)
let held_on_gate15 = v(xq15.switch_gate)
print held_on_gate03 held_on_gate15

echo "tgate_tb: capacitance on out while holding"
ac lin 1 1meg 1meg
let coff03_ff = abs(imag(i(Vc03)))/(2*pi*1e6)*1e15
let coff09_ff = abs(imag(i(Vc09)))/(2*pi*1e6)*1e15
let coff15_ff = abs(imag(i(Vc15)))/(2*pi*1e6)*1e15
print coff03_ff coff09_ff coff15_ff

echo "tgate_tb: transient, 16.4 us"
tran 1n 16.4u 0 20n

echo "tgate_tb: on-resistance"
let ron = 2m/abs(i(Vronp) - i(Vronn))
let k = 0
while k < 13
  let vk = 0.3 + 0.1*k
  let tk = 200e-9 + k*0.5e-6
  meas tran ron_k find ron at=$&tk
  echo "ron at $&vk V: $&ron_k Ohm"
  let k = k + 1
end
meas tran ron_max max ron from=200n to=6.2u
meas tran ron_min min ron from=200n to=6.2u
let ron_spread = ron_max - ron_min
let tau_max_ns = (ron_max + 200)*carray*1e9
let tau_spread_ns = ron_spread*carray*1e9
print ron_max ron_min ron_spread tau_max_ns tau_spread_ns

echo "tgate_tb: gate drive while tracking, 0.3, 0.9 and 1.5 V"
meas tran drive03 find v(xh1.switch_gate) at=340n
meas tran drive09 find v(xh3.switch_gate) at=340n
meas tran drive15 find v(xh5.switch_gate) at=340n
let drive03 = drive03 - 0.3
let drive09 = drive09 - 0.9
let drive15 = drive15 - 1.5
meas tran rise_start when v(xh3.switch_gate)=0.9 rise=1
meas tran rise_end when v(xh3.switch_gate)=2.1 rise=1
let gate_rise_ns = (rise_end - rise_start)*1e9
print drive03 drive09 drive15 gate_rise_ns

echo "tgate_tb: hold step and droop"
meas tran o1a find v(o1) at=370n
meas tran o2a find v(o2) at=370n
meas tran o3a find v(o3) at=370n
meas tran o4a find v(o4) at=370n
meas tran o5a find v(o5) at=370n
meas tran o1b find v(o1) at=1070n
meas tran o5b find v(o5) at=1070n
let step03_mv = (o1a - 0.3)*1e3
let step06_mv = (o2a - 0.6)*1e3
let step09_mv = (o3a - 0.9)*1e3
let step12_mv = (o4a - 1.2)*1e3
let step15_mv = (o5a - 1.5)*1e3
let step_high = max(max(max(step03_mv, step06_mv), max(step09_mv, step12_mv)), step15_mv)
let step_low = min(min(min(step03_mv, step06_mv), min(step09_mv, step12_mv)), step15_mv)
let step_range_mv = step_high - step_low
let droop03_mv = (o1b - o1a)*1e3
let droop15_mv = (o5b - o5a)*1e3
print step03_mv step06_mv step09_mv step12_mv step15_mv step_range_mv droop03_mv droop15_mv

echo "tgate_tb: sampled sine, 16 samples of 5 cycles"
* Fit offset, fundamental and third harmonic to the held differential voltage; the
* residual is what remains after offset and fundamental, so it holds every harmonic.
let n = 16
let w = 2*pi*312.5e3
let k = 0
let sum0 = 0
let sums = 0
let sumc = 0
let sums3 = 0
let sumc3 = 0
let sumsq = 0
let errsq = 0
let errmax = 0
while k < n
  let ts = 300.5e-9 + k*1e-6
  let tr = ts + 20e-9
  meas tran hp find v(tp) at=$&tr
  meas tran hn find v(tn) at=$&tr
  let held = hp - hn
  let ideal = 1.2*sin(w*ts)
  let err = (held - ideal)*1e3
  echo "sample $&k held $&held V, error $&err mV"
  let sum0 = sum0 + held
  let sums = sums + held*sin(w*ts)
  let sumc = sumc + held*cos(w*ts)
  let sums3 = sums3 + held*sin(3*w*ts)
  let sumc3 = sumc3 + held*cos(3*w*ts)
  let sumsq = sumsq + held*held
  let errsq = errsq + err*err
  if abs(err) > errmax
    let errmax = abs(err)
  end
  let k = k + 1
end
let offset_mv = sum0/n*1e3
let a1 = 2*sqrt(sums*sums + sumc*sumc)/n
let a3 = 2*sqrt(sums3*sums3 + sumc3*sumc3)/n
let gain_error_pct = (a1/1.2 - 1)*100
let lag_ns = atan(-sumc/sums)/w*1e9
let residual_mv = sqrt(abs(sumsq/n - (sum0/n)^2 - a1*a1/2))*1e3
let h3_dbc = 20*log10(a3/a1)
let error_max_mv = errmax
let error_rms_mv = sqrt(errsq/n)
print error_max_mv error_rms_mv offset_mv gain_error_pct lag_ns residual_mv h3_dbc

echo "tgate_tb: first samples after power-down and after power-up, against steady clocking"
let k = 0
while k < 4
  let ts = 2.3005e-6 + k*1e-6
  let tr = ts + 20e-9
  meas tran hp find v(tp) at=$&tr
  meas tran hn find v(tn) at=$&tr
  meas tran wp find v(twp) at=$&tr
  meas tran wn find v(twn) at=$&tr
  meas tran up find v(tup) at=$&tr
  meas tran un find v(tun) at=$&tr
  let after_pd = (wp - wn - hp + hn)*1e3
  let after_up = (up - un - hp + hn)*1e3
  echo "sample $&k: after power-down $&after_pd mV, after power-up $&after_up mV"
  let k = k + 1
end

echo "tgate_tb: power of two switches at 1 MS/s, and current held on"
meas tran qen integ i(Vens) from=10u to=10.3005u
meas tran qenb integ i(Venbs) from=10.3005u to=11u
meas tran qvdd integ i(Vdds) from=10u to=11u
let drive_uw = -(qen + qenb)*vsup*1e12
let supply_uw = -qvdd*vsup*1e12
meas tran iq avg i(Vddq) from=1u to=2u
let held_on_current_na = -iq*1e9
print drive_uw supply_uw held_on_current_na

echo "tgate_tb: largest device voltages in the sine run, worst of gate-source, gate-drain and drain-source"
let msample = max(max(vecmax(abs(v(tp) - v(xsp.switch_gate))), vecmax(abs(v(xsp.switch_gate) - v(sp)))), vecmax(abs(v(tp) - v(sp))))
let mkeep = max(max(vecmax(abs(v(tp) - v(enbs))), vecmax(abs(v(enbs) - v(sp)))), vecmax(abs(v(tp) - v(sp))))
let mcharge = max(max(vecmax(abs(v(xsp.boost_top) - v(xsp.switch_gate))), vecmax(abs(v(xsp.switch_gate) - v(vdds)))), vecmax(abs(v(xsp.boost_top) - v(vdds))))
let mground = max(max(vecmax(abs(v(xsp.boost_bottom) - v(enbs))), vecmax(abs(v(enbs)))), vecmax(abs(v(xsp.boost_bottom))))
let minput = max(max(vecmax(abs(v(sp) - v(xsp.switch_gate))), vecmax(abs(v(xsp.switch_gate) - v(xsp.boost_bottom)))), vecmax(abs(v(sp) - v(xsp.boost_bottom))))
let mpass = max(max(vecmax(abs(v(xsp.switch_gate) - v(xsp.pass_gate))), vecmax(abs(v(xsp.pass_gate) - v(xsp.boost_top)))), vecmax(abs(v(xsp.switch_gate) - v(xsp.boost_top))))
let mpass_on = max(max(vecmax(abs(v(xsp.pass_gate) - v(ens))), vecmax(abs(v(ens) - v(xsp.boost_bottom)))), vecmax(abs(v(xsp.pass_gate) - v(xsp.boost_bottom))))
let mpass_hold = max(max(vecmax(abs(v(xsp.pass_gate) - v(xsp.switch_gate))), vecmax(abs(v(xsp.switch_gate) - v(xsp.boost_bottom)))), vecmax(abs(v(xsp.pass_gate) - v(xsp.boost_bottom))))
let mpass_off = max(max(vecmax(abs(v(xsp.pass_gate) - v(ens))), vecmax(abs(v(ens) - v(vdds)))), vecmax(abs(v(xsp.pass_gate) - v(vdds))))
let mdischarge_top = max(max(vecmax(abs(v(xsp.switch_gate) - v(xsp.boost_top))), vecmax(abs(v(xsp.boost_top) - v(xsp.stack_upper)))), vecmax(abs(v(xsp.switch_gate) - v(xsp.stack_upper))))
let mdischarge_mid = max(max(vecmax(abs(v(xsp.stack_upper) - v(vdds))), vecmax(abs(v(vdds) - v(xsp.stack_lower)))), vecmax(abs(v(xsp.stack_upper) - v(xsp.stack_lower))))
let mdischarge = max(max(vecmax(abs(v(xsp.stack_lower) - v(enbs))), vecmax(abs(v(enbs)))), vecmax(abs(v(xsp.stack_lower))))
let gate_peak = vecmax(v(xsp.switch_gate))
print msample mkeep mcharge mground minput mpass mpass_on mpass_hold mpass_off mdischarge_top mdischarge_mid mdischarge gate_peak
.endc
.end
