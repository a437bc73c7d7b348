cdac testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 27
.option reltol=1e-5 vntol=1e-7 abstol=1e-14

* wrap the xschem netlist, whose own subcircuit lines are commented out
.subckt cdac top vref vss sw_a1 sw_a2 sw_a3 sw_a4 sw_a5 sw_a6 sw_a7 sw_a8 sw_a9
+ sw_b1 sw_b2 sw_b3 sw_b4 sw_b5 sw_b6 sw_b7 sw_b8 sw_b9 sw_l
.include ../../build/xschem/cdac.spice
.ends

* supplies and reference
Vdd vdd 0 {vsup}
Vref vref_src 0 1.2
Rref vref_src vref 20

* reset levels, then moves 1 (A down), 5 (B up) and the LSB
Va1 sw_a1_src 0 pwl(0 0 50n 0 51n {vsup})
Vb5 sw_b5_src 0 pwl(0 {vsup} 100n {vsup} 101n 0)
Vl sw_l_src 0 pwl(0 0 150n 0 151n {vsup})
Ra1 sw_a1_src sw_a1 200
Rb5 sw_b5_src sw_b5 200
Rl sw_l_src sw_l 200
Vlow sw_low 0 0
Vhigh sw_high 0 {vsup}

Xdut top vref 0 sw_a1 sw_low sw_low sw_low sw_low sw_low sw_low sw_low sw_low
+ sw_high sw_high sw_high sw_high sw_b5 sw_high sw_high sw_high sw_high sw_l cdac

* comparator input and off tgate on the top plate
Cload top 0 64f

* precharge to 0.9 V, released at 20 ns
Vpre pre 0 0.9
Spre pre top ctl 0 swpre
Vctl ctl 0 pwl(0 1 19n 1 20n 0)
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e15

* 10 fC into the floating top plate to read its total capacitance
Iinj 0 top pwl(0 0 200n 0 200.1n 10u 201n 10u 201.1n 0)

* one unit alone for the unit capacitance
Vunit unit 0 pwl(0 0 10n 1)
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=1.35 L=1.35 mult=1 m=1

.control
tran 0.05n 240n
let lsb = 2.34m

* unit and total capacitance at top
meas tran iunit avg i(Vunit) from=1n to=9n
let cu_ff = -iunit*10n/1*1e15
meas tran vbefore find v(top) at=199n
meas tran vafter find v(top) at=230n
let ctop_ff = 10e-15/(vafter - vbefore)*1e15
let cp_ff = ctop_ff - 512*cu_ff
let cp_percent = 100*cp_ff/(512*cu_ff)
print cu_ff ctop_ff cp_ff cp_percent

* top-plate steps against vref*units*Cu/Ctop
meas tran v0 find v(top) at=49n
meas tran v1 find v(top) at=99n
meas tran v5 find v(top) at=149n
meas tran vl find v(top) at=199n
let step_move1_mv = (v1 - v0)*1e3
let step_move5_mv = (v5 - v1)*1e3
let step_lsb_mv = (vl - v5)*1e3
let expected_move1_mv = -1200*120*cu_ff/ctop_ff
let expected_move5_mv = 1200*8*cu_ff/ctop_ff
let expected_lsb_mv = -1200*cu_ff/ctop_ff
print step_move1_mv expected_move1_mv step_move5_mv expected_move5_mv step_lsb_mv expected_lsb_mv

* settling to 0.5 LSB after the driver input crosses mid-rail
let err1 = abs(v(top) - v1)
let err5 = abs(v(top) - v5)
let errl = abs(v(top) - vl)
meas tran ts1 when err1=1.17m cross=last from=50n to=99n
meas tran ts5 when err5=1.17m cross=last from=100n to=149n
meas tran tsl when errl=1.17m cross=last from=150n to=199n
meas tran bot1_end find v(xdut.bot_a1) at=99n
let errb1 = abs(v(xdut.bot_a1) - bot1_end)
meas tran tsb1 when errb1=1.17m cross=last from=50n to=99n
meas tran bot5_end find v(xdut.bot_b5) at=149n
let errb5 = abs(v(xdut.bot_b5) - bot5_end)
meas tran tsb5 when errb5=1.17m cross=last from=100n to=149n
meas tran botl_end find v(xdut.bot_l) at=199n
let errbl = abs(v(xdut.bot_l) - botl_end)
meas tran tsbl when errbl=1.17m cross=last from=150n to=199n
let settle_move1_ns = ts1*1e9 - 50.5
let settle_move5_ns = ts5*1e9 - 100.5
let settle_lsb_ns = tsl*1e9 - 150.5
let settle_bottom_move1_ns = tsb1*1e9 - 50.5
let settle_bottom_move5_ns = tsb5*1e9 - 100.5
let settle_bottom_lsb_ns = tsbl*1e9 - 150.5
print settle_move1_ns settle_move5_ns settle_lsb_ns
print settle_bottom_move1_ns settle_bottom_move5_ns settle_bottom_lsb_ns

* energy drawn from vref per move
let pref = -i(Vref)*1.2
meas tran e1 integ pref from=49n to=99n
meas tran e5 integ pref from=99n to=149n
meas tran el integ pref from=149n to=199n
let energy_move1_fj = e1*1e15
let energy_move5_fj = e5*1e15
let energy_lsb_fj = el*1e15
print energy_move1_fj energy_move5_fj energy_lsb_fj
.endc
.end
