westfold-sar comparator: one conversion's decisions, energy and power at typical
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt comparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd vss
.include ../../build/xschem/comparator.spice
.ends
* The residues of a binary search on +303.7 mV over 2.4 V full scale, one decision every 60 ns, lp_en
* high in decisions 1 to 5, ln_en and trig at the delay generator's typical times.
.param vsup=1.8 t1=5.6n t2=15.3n per=60n tstart=10n
.func dv(k) {k==0 ? 303.7m : k==1 ? -296.3m : k==2 ? 3.7m : k==3 ? -146.3m : k==4 ? -71.3m : k==5 ? -33.8m
+ : k==6 ? -15.05m : k==7 ? -5.675m : k==8 ? -0.9875m : k==9 ? 1.36m : 0.19m}
.temp 27
vdd vdd 0 {vsup}
vfia vdd_fia 0 {vsup}
vinp sp 0 pwl(0 {0.9+dv(0)/2} {tstart+1*per-5n} {0.9+dv(0)/2} {tstart+1*per-4n} {0.9+dv(1)/2}
+ {tstart+2*per-5n} {0.9+dv(1)/2} {tstart+2*per-4n} {0.9+dv(2)/2}
+ {tstart+3*per-5n} {0.9+dv(2)/2} {tstart+3*per-4n} {0.9+dv(3)/2}
+ {tstart+4*per-5n} {0.9+dv(3)/2} {tstart+4*per-4n} {0.9+dv(4)/2}
+ {tstart+5*per-5n} {0.9+dv(4)/2} {tstart+5*per-4n} {0.9+dv(5)/2}
+ {tstart+6*per-5n} {0.9+dv(5)/2} {tstart+6*per-4n} {0.9+dv(6)/2}
+ {tstart+7*per-5n} {0.9+dv(6)/2} {tstart+7*per-4n} {0.9+dv(7)/2}
+ {tstart+8*per-5n} {0.9+dv(7)/2} {tstart+8*per-4n} {0.9+dv(8)/2}
+ {tstart+9*per-5n} {0.9+dv(8)/2} {tstart+9*per-4n} {0.9+dv(9)/2}
+ {tstart+10*per-5n} {0.9+dv(9)/2} {tstart+10*per-4n} {0.9+dv(10)/2})
vinn sn 0 pwl(0 {0.9-dv(0)/2} {tstart+1*per-5n} {0.9-dv(0)/2} {tstart+1*per-4n} {0.9-dv(1)/2}
+ {tstart+2*per-5n} {0.9-dv(1)/2} {tstart+2*per-4n} {0.9-dv(2)/2}
+ {tstart+3*per-5n} {0.9-dv(2)/2} {tstart+3*per-4n} {0.9-dv(3)/2}
+ {tstart+4*per-5n} {0.9-dv(3)/2} {tstart+4*per-4n} {0.9-dv(4)/2}
+ {tstart+5*per-5n} {0.9-dv(4)/2} {tstart+5*per-4n} {0.9-dv(5)/2}
+ {tstart+6*per-5n} {0.9-dv(5)/2} {tstart+6*per-4n} {0.9-dv(6)/2}
+ {tstart+7*per-5n} {0.9-dv(6)/2} {tstart+7*per-4n} {0.9-dv(7)/2}
+ {tstart+8*per-5n} {0.9-dv(7)/2} {tstart+8*per-4n} {0.9-dv(8)/2}
+ {tstart+9*per-5n} {0.9-dv(8)/2} {tstart+9*per-4n} {0.9-dv(9)/2}
+ {tstart+10*per-5n} {0.9-dv(9)/2} {tstart+10*per-4n} {0.9-dv(10)/2})
rinp sp inp 200
rinn sn inn 200
cinp inp 0 2.3p
cinn inn 0 2.3p
vstart start 0 pulse(0 {vsup} {tstart} 0.3n 0.3n {t2+8n} {per})
vln ln_en 0 pulse(0 {vsup} {tstart+t1} 0.3n 0.3n {8n+t2-t1} {per})
vtrig trig 0 pulse(0 {vsup} {tstart+t2} 0.3n 0.3n 8n {per})
vlp lp_en 0 pwl(0 {vsup} {tstart+5*per-5n} {vsup} {tstart+5*per-4n} 0)
vt4 trim4 0 {vsup}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
* vmid at the delay generator's level, which it holds within 40 mV at every corner
vlevel vmid 0 0.9
xdut inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd 0 comparator
coutp outp 0 35f
coutn outn 0 35f
cvalid valid 0 10f
.control
save v(start) v(valid) v(outp) v(outn) v(ln_en) i(vfia) i(vdd)
tran 0.1n 670n
let k = 0
let total = 0
while k < 11
  let ta = 10n + k*60n
  let tb = ta + 60n
  meas tran tdec when v(valid)=0.9 rise=1 from=$&ta to=$&tb
  meas tran tln when v(ln_en)=0.9 rise=1 from=$&ta to=$&tb
  meas tran qfia integ i(vfia) from=$&ta to=$&tb
  meas tran qvdd integ i(vdd) from=$&ta to=$&tb
  let tp = tdec + 1n
  meas tran vop find v(outp) at=$&tp
  let dt = (tdec - ta) * 1e9
  let fired = 0
  if tdec < tln
    let fired = 1
  end
  let e_fia = -qfia * 1.8e15
  let e_vdd = -qvdd * 1.8e15
  let total = total + e_fia + e_vdd
  echo "decision $&k: t_ns = $&dt outp = $&vop self_fired = $&fired e_fia_fj = $&e_fia e_vdd_fj = $&e_vdd"
  let k = k + 1
end
* one conversion every microsecond
let energy_pj = total / 1000
let power_uw = energy_pj
print energy_pj power_uw
.endc
.end
