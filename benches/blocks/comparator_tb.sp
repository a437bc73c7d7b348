westfold-sar comparator: decisions, energy and self-trigger at typical
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt comparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vdd_fia vdd vss
.include ../../build/xschem/comparator.spice
.ends
.param vsup=1.8 t1=6n t2=16n per=60n tstart=10n code=16
.temp 27
vdd vdd 0 {vsup}
vfia vdd_fia 0 {vsup}
.func dv(k) {k==0 ? 100m : k==1 ? -100m : k==2 ? 0.5m : k==3 ? -0.5m : k==4 ? 20m : k==5 ? 30m : k==6 ? 40m : k==7 ? 50m : 60m}
vinp sp 0 pwl(0 {0.9+dv(0)/2} {tstart+1*per-5n} {0.9+dv(0)/2} {tstart+1*per-4n} {0.9+dv(1)/2}
+ {tstart+2*per-5n} {0.9+dv(1)/2} {tstart+2*per-4n} {0.9+dv(2)/2}
+ {tstart+3*per-5n} {0.9+dv(2)/2} {tstart+3*per-4n} {0.9+dv(3)/2}
+ {tstart+4*per-5n} {0.9+dv(3)/2} {tstart+4*per-4n} {0.9+dv(4)/2}
+ {tstart+5*per-5n} {0.9+dv(4)/2} {tstart+5*per-4n} {0.9+dv(5)/2}
+ {tstart+6*per-5n} {0.9+dv(5)/2} {tstart+6*per-4n} {0.9+dv(6)/2}
+ {tstart+7*per-5n} {0.9+dv(6)/2} {tstart+7*per-4n} {0.9+dv(7)/2}
+ {tstart+8*per-5n} {0.9+dv(7)/2} {tstart+8*per-4n} {0.9+dv(8)/2})
vinn sn 0 pwl(0 {0.9-dv(0)/2} {tstart+1*per-5n} {0.9-dv(0)/2} {tstart+1*per-4n} {0.9-dv(1)/2}
+ {tstart+2*per-5n} {0.9-dv(1)/2} {tstart+2*per-4n} {0.9-dv(2)/2}
+ {tstart+3*per-5n} {0.9-dv(2)/2} {tstart+3*per-4n} {0.9-dv(3)/2}
+ {tstart+4*per-5n} {0.9-dv(3)/2} {tstart+4*per-4n} {0.9-dv(4)/2}
+ {tstart+5*per-5n} {0.9-dv(4)/2} {tstart+5*per-4n} {0.9-dv(5)/2}
+ {tstart+6*per-5n} {0.9-dv(5)/2} {tstart+6*per-4n} {0.9-dv(6)/2}
+ {tstart+7*per-5n} {0.9-dv(6)/2} {tstart+7*per-4n} {0.9-dv(7)/2}
+ {tstart+8*per-5n} {0.9-dv(7)/2} {tstart+8*per-4n} {0.9-dv(8)/2})
rinp sp inp 200
rinn sn inn 200
cinp inp 0 2.3p
cinn inn 0 2.3p
vstart start 0 pulse(0 {vsup} {tstart} 1n 1n {t2+8n} {per})
vln ln_en 0 pulse(0 {vsup} {tstart+t1} 1n 1n {8n+t2-t1} {per})
vtrig trig 0 pulse(0 {vsup} {tstart+t2} 1n 1n 8n {per})
vlp lp_en 0 {vsup}
vt4 trim4 0 {vsup}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdut inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vdd_fia vdd 0 comparator
coutp outp 0 20f
coutn outn 0 20f
cvalid valid 0 60f
.control
save v(start) v(valid) v(outp) v(outn) i(vfia) v(ln_en)
tran 0.1n 550n
let k = 0
while k < 9
  let ta = 10n + k*60n + 0.5n
  let tb = ta + 59n
  meas tran tdec when v(valid)=0.9 rise=1 from=$&ta to=$&tb
  meas tran qfia integ i(vfia) from=$&ta to=$&tb
  let tp = tdec + 1n
  meas tran vop find v(outp) at=$&tp
  let dt = (tdec - ta + 0.5n)*1e9
  let e = -qfia*1.8e12
  echo "decision $&k: dv_index $&k t_ns = $&dt outp = $&vop e_pj = $&e"
  let k = k + 1
end
.endc
.end
