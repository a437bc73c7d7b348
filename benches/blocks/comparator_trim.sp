westfold-sar comparator: one forced decision for the trim sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt comparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd vss
.include ../../build/xschem/comparator.spice
.ends
* ln_en and trig at the delay generator's typical times (energy bench)
.param vsup=1.8 t1=5.6n t2=15.3n x=0 b4=1 b3=0 b2=0 b1=0 b0=0
.temp 27
vdd vdd 0 {vsup}
vfia vdd_fia 0 {vsup}
vinp sp 0 {0.9+x/2}
vinn sn 0 {0.9-x/2}
rinp sp inp 200
rinn sn inn 200
cinp inp 0 2.3p
cinn inn 0 2.3p
* 0.3 ns edges, as the logic and the delay generator drive them
vstart start 0 pwl(0 0 10n 0 10.3n {vsup})
vln ln_en 0 pwl(0 0 {10n+t1} 0 {10.3n+t1} {vsup})
vtrig trig 0 pwl(0 0 {10n+t2} 0 {10.3n+t2} {vsup})
vlp lp_en 0 0
vt4 trim4 0 {vsup*b4}
vt3 trim3 0 {vsup*b3}
vt2 trim2 0 {vsup*b2}
vt1 trim1 0 {vsup*b1}
vt0 trim0 0 {vsup*b0}
* vmid at the delay generator's level, which it holds within 40 mV at every corner
vlevel vmid 0 0.9
xdut inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd 0 comparator
coutp outp 0 35f
coutn outn 0 35f
cvalid valid 0 10f
.end
