westfold-sar comparator: supply current while start is low, ff, 1.98 V, 70 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.subckt comparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd vss
.include ../../build/xschem/comparator.spice
.ends
* The top plates are swept over the tracking range; the trim code mixes ones and zeros.
.param vsup=1.98 vin=0.9
.temp 70
vdd vdd 0 {vsup}
vfia vdd_fia 0 {vsup}
vinp inp 0 {vin}
vinn inn 0 {1.8-vin}
vstart start 0 0
vln ln_en 0 0
vtrig trig 0 0
vlp lp_en 0 {vsup}
vt4 trim4 0 {vsup}
vt3 trim3 0 0
vt2 trim2 0 {vsup}
vt1 trim1 0 0
vt0 trim0 0 {vsup}
* vmid at the delay generator's level, which it holds within 40 mV at every corner
vlevel vmid 0 0.9
xdut inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd 0 comparator
.control
foreach level 0.3 0.9 1.5
  alterparam vin=$level
  reset
  * from a transient, so that no latch sits in a false operating point
  tran 1n 200n
  meas tran ivdd avg i(vdd) from=100n to=200n
  meas tran ifia avg i(vfia) from=100n to=200n
  let reset_current_na = -(ivdd + ifia) * 1e9
  echo "comparator_reset: inp at $level V"
  print reset_current_na
end
.endc
.end
