comparator decision, energy and self-trigger bench

.param corner_t1=6n corner_t2=16n vsup=1.8 code=16
.param thigh={corner_t2+9n} per={corner_t2+24n} tstart=10n
.csparam vsup={vsup} corner_t1={corner_t1} per={per} tstart={tstart} thigh={thigh}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.subckt comparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0
+ outp outn valid vdd_fia vdd vss
.include ../../build/xschem/comparator.spice
.ends

* supplies
vdd vdd 0 {vsup}
vfia vdd_fia 0 {vsup}

* arrays: source impedance and top-plate capacitance
.func dv(k) {k==0 ? 100m : k==1 ? -100m : k==2 ? 0.5m : k==3 ? -0.5m : k==4 ? 10m : k==5 ? 20m : k==6 ? 30m : k==7 ? 40m : 60m}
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

* timing: start from logic, ln_en and trig from the delay generator
vstart start 0 pulse(0 {vsup} {tstart} 1n 1n {thigh-1n} {per})
vln ln_en 0 pulse(0 {vsup} {tstart+corner_t1} 1n 1n {thigh-corner_t1-1n} {per})
vtrig trig 0 pulse(0 {vsup} {tstart+corner_t2} 1n 1n {thigh-corner_t2-1n} {per})
vlp lp_en 0 pwl(0 {vsup} {tstart+2*per-5n} {vsup} {tstart+2*per-4n} 0
+ {tstart+4*per-5n} 0 {tstart+4*per-4n} {vsup})

* trim at code 16
vt4 trim4 0 {vsup}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid
+ vdd_fia vdd 0 comparator

* next-stage loads
coutp outp 0 20f
coutn outn 0 20f
cvalid valid 0 60f

.tran 0.1n {tstart+9*per}

.control
set noaskquit
save v(start) v(valid) v(outp) v(outn) i(vfia) i(vdd) v(ln_en)
run
let ts = tstart
let vs = vsup
* decision time, sign and FIA energy of each decision
let k = 0
while k < 9
  let ta = ts + k*per + 0.5n
  let tb = ta + per
  meas tran tdec when v(valid)=0.9 rise=1 from=$&ta to=$&tb
  meas tran qfia integ i(vfia) from=$&ta to=$&tb
  let tprobe = ts + k*per + thigh - 0.5n
  meas tran vop find v(outp) at=$&tprobe
  let dt = (tdec - ta + 0.5n)*1e9
  let ef = -qfia*vs*1e12
  echo "decision $&k: t_ns = $&dt  outp = $&vop  e_fia_pj = $&ef"
  if k = 0
    let e100 = ef
    let t100 = dt
  end
  if k = 2
    let e05 = ef
    let t05 = dt
  end
  let k = k + 1
end
let ratio = e100/e05
print t100 t05 e100 e05 ratio
.endc
.end
