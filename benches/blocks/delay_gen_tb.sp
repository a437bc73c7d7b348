westfold-sar delay generator testbench
.lib corners.lib typical

* wrap the xschem netlist, whose own subcircuit lines are commented out
.subckt delay_gen start pd ln_en trig vmid vdd vss
.include ../../build/xschem/delay_gen.spice
.ends

* supplies
Vdd vdd 0 {vsup}
Vss vss 0 0

* start: 40 ns, 3 ns, 40 ns, then eleven 30 ns pulses at 60 ns spacing, one in pd and one 1 us after pd falls
Vstart start_src 0 pwl(0 0
+ 20n 0 21n {vsup} 60n {vsup} 61n 0
+ 70n 0 71n {vsup} 73n {vsup} 74n 0
+ 80n 0 81n {vsup} 120n {vsup} 121n 0
+ 200n 0 201n {vsup} 230n {vsup} 231n 0  260n 0 261n {vsup} 290n {vsup} 291n 0
+ 320n 0 321n {vsup} 350n {vsup} 351n 0  380n 0 381n {vsup} 410n {vsup} 411n 0
+ 440n 0 441n {vsup} 470n {vsup} 471n 0  500n 0 501n {vsup} 530n {vsup} 531n 0
+ 560n 0 561n {vsup} 590n {vsup} 591n 0  620n 0 621n {vsup} 650n {vsup} 651n 0
+ 680n 0 681n {vsup} 710n {vsup} 711n 0  740n 0 741n {vsup} 770n {vsup} 771n 0
+ 800n 0 801n {vsup} 830n {vsup} 831n 0
+ 1400n 0 1401n {vsup} 1440n {vsup} 1441n 0
+ 3000n 0 3001n {vsup} 3040n {vsup} 3041n 0)
Rstart start_src start 200
Vpd pd_src 0 pwl(0 0 1300n 0 1301n {vsup} 2000n {vsup} 2001n 0)
Rpd pd_src pd 200

* block and its loads
Xdut start pd ln_en trig vmid vdd vss delay_gen
Cln ln_en 0 30f
Ctrig trig 0 20f
Cvmid vmid 0 5f

* Draw 4 fC packets of alternating sign from vmid as each running decision ends, as the
* comparator's equalisation does. They cancel on average, so vmid sees no DC load.
Ipacket_a vmid 0 pulse(0 4u 231n 0.1n 0.1n 0.9n 120n 5)
Ipacket_b vmid 0 pulse(0 -4u 291n 0.1n 0.1n 0.9n 120n 5)

* Draw 100 nA from the settled vmid late in the run to measure its source resistance
Iprobe vmid 0 pwl(0 0 3600n 0 3601n 100n)

.tran 0.1n 4600n

* delays of the first long pulse
.meas tran t1 trig v(start) val='vsup/2' rise=1 targ v(ln_en) val='vsup/2' rise=1
.meas tran t2 trig v(start) val='vsup/2' rise=1 targ v(trig) val='vsup/2' rise=1

* reset after the first long pulse
.meas tran reset_ln trig v(start) val='vsup/2' fall=1 targ v(ln_en) val='vsup/2' fall=1
.meas tran reset_trig trig v(start) val='vsup/2' fall=1 targ v(trig) val='vsup/2' fall=1

* 3 ns pulse must reach neither output, and the next pulse must keep its delays
.meas tran short_ln_max max v(ln_en) from=70n to=80n
.meas tran short_trig_max max v(trig) from=70n to=80n
.meas tran t1_after_short trig v(start) val='vsup/2' rise=3 targ v(ln_en) val='vsup/2' rise=2
.meas tran t2_after_short trig v(start) val='vsup/2' rise=3 targ v(trig) val='vsup/2' rise=2
.meas tran reset_short trig v(start) val='vsup/2' fall=3 targ v(trig) val='vsup/2' fall=2

* last running pulse, after ten decisions
.meas tran t1_last trig v(start) val='vsup/2' rise=14 targ v(ln_en) val='vsup/2' rise=13
.meas tran t2_last trig v(start) val='vsup/2' rise=14 targ v(trig) val='vsup/2' rise=13

* first pulse 1 us after pd falls
.meas tran t1_wake trig v(start) val='vsup/2' rise=16 targ v(ln_en) val='vsup/2' rise=14
.meas tran t2_wake trig v(start) val='vsup/2' rise=16 targ v(trig) val='vsup/2' rise=14

* report in ns
.meas tran t1_ns param='t1*1e9'
.meas tran t2_ns param='t2*1e9'
.meas tran window_ns param='(t2-t1)*1e9'
.meas tran reset_ln_ns param='reset_ln*1e9'
.meas tran reset_trig_ns param='reset_trig*1e9'
.meas tran t1_after_short_ns param='t1_after_short*1e9'
.meas tran t2_after_short_ns param='t2_after_short*1e9'
.meas tran reset_short_ns param='reset_short*1e9'
.meas tran t1_last_ns param='t1_last*1e9'
.meas tran t2_last_ns param='t2_last*1e9'
.meas tran t1_wake_ns param='t1_wake*1e9'
.meas tran t2_wake_ns param='t2_wake*1e9'

* vmid while running, in pd and 1 us after pd falls
.meas tran vmid_run avg v(vmid) from=200n to=1200n
.meas tran vmid_min min v(vmid) from=200n to=1200n
.meas tran vmid_max max v(vmid) from=200n to=1200n
.meas tran vmid_ripple_mv param='(vmid_max-vmid_min)*1e3'
.meas tran vmid_pd max v(vmid) from=1600n to=2000n
.meas tran vmid_wake find v(vmid) at=3000n
.meas tran vmid_wake_error_mv param='(vmid_wake-vmid_run)*1e3'

* source resistance of vmid
.meas tran vmid_unloaded avg v(vmid) from=3500n to=3600n
.meas tran vmid_loaded avg v(vmid) from=4400n to=4600n
.meas tran vmid_source_kohm param='(vmid_unloaded-vmid_loaded)/100n*1e-3'

* running and power-down supply current
.meas tran idd_run avg i(Vdd) from=200n to=1200n
.meas tran power_run_uw param='-idd_run*vsup*1e6'
.meas tran idd_pd avg i(Vdd) from=1600n to=2000n
.meas tran idd_run_ua param='-idd_run*1e6'
.meas tran idd_pd_na param='-idd_pd*1e9'
.meas tran pd_ln_max max v(ln_en) from=1350n to=2000n
.meas tran pd_trig_max max v(trig) from=1350n to=2000n

.end
