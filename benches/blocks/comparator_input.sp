westfold-sar comparator: input capacitance on a top plate in reset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt comparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd vss
.include ../../build/xschem/comparator.spice
.ends
* The array sees the comparator in reset between decisions, when its pmos inputs are on and its
* nmos inputs off. inn is held at the same level.
.param vsup=1.8 vin=0.9
.temp 27
vdd vdd 0 {vsup}
vfia vdd_fia 0 {vsup}
vinp inp 0 dc {vin} ac 1
vinn inn 0 dc {vin}
vstart start 0 0
vln ln_en 0 0
vtrig trig 0 0
vlp lp_en 0 {vsup}
vt4 trim4 0 {vsup}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
* vmid at the delay generator's level, which it holds within 40 mV at every corner
vlevel vmid 0 0.9
xdut inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd 0 comparator
.control
foreach level 0.6 1.2 0.9
  alterparam vin=$level
  reset
  ac lin 1 1meg 1meg
  let cin = -imag(i(vinp)) / (2 * pi * 1e6) * 1e15
  echo "comparator_input: top plate at $level V"
  print cin
end
let cin_ff = cin
print cin_ff
.endc
.end
