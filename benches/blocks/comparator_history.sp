westfold-sar comparator: offset of a decision that follows a large one
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt comparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd vss
.include ../../build/xschem/comparator.spice
.ends
* first sets the first decision's input, x the second's; gap is the reset time between them, shorter
* than the 4.7 ns that the logic gives
.param vsup=1.8 t1=5.6n t2=15.3n first=0.3 x=0 gap=3n
.param second={40n+gap}
.temp 27
vdd vdd 0 {vsup}
vfia vdd_fia 0 {vsup}
vinp sp 0 pwl(0 {0.9+first/2} 30n {0.9+first/2} 31n {0.9+x/2})
vinn sn 0 pwl(0 {0.9-first/2} 30n {0.9-first/2} 31n {0.9-x/2})
rinp sp inp 200
rinn sn inn 200
cinp inp 0 2.3p
cinn inn 0 2.3p

* two decisions, both forced in low-noise mode so that every node takes part
vstart start 0 pwl(0 0 10n 0 10.3n {vsup} 40n {vsup} 40.3n 0 {second} 0 {second+0.3n} {vsup})
vln ln_en 0 pwl(0 0 {10n+t1} 0 {10.3n+t1} {vsup} 40n {vsup} 40.3n 0 {second+t1} 0 {second+t1+0.3n} {vsup})
vtrig trig 0 pwl(0 0 {10n+t2} 0 {10.3n+t2} {vsup} 40n {vsup} 40.3n 0 {second+t2} 0 {second+t2+0.3n} {vsup})
vlp lp_en 0 0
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
.end
