* ADC fixture

.include spice/westfold_sar.spice
.param vref=1.2

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 20

* inputs through 200 Ohm each
rinput_p input_p vinp 200
rinput_n input_n vinn 200

* 1 MHz clock, 30% high, 1 ns edges, falling at 0.3 us and every microsecond after
* The clock is high at the operating point, so the logic starts in reset. One short hold phase
* from 50 to 150 ns charges the sampling switches' boost capacitors before the first sample,
* as any clock after power-up does.
vclock clock_source 0 pwl(0 {vdd} 49n {vdd} 50n 0 149n 0 150n {vdd} 299n {vdd} 300n 0 999n 0 1000n {vdd}
+ 1299n {vdd} 1300n 0 r=300n)
rclock clock_source clk 50
rpowerdown pd_source pd 1k

* trim at mid-range, code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* solver and error control of every whole-ADC deck
* The logic's nets and the latch nodes move 3 to 6 fC in a full swing, below the default charge
* tolerance of the error control, which let latches switch inside one accepted step; chgtol times
* trtol (7) is set below that charge (design failure note on the charge tolerance).
.option klu bypass=1 chgtol=3e-16

* pace the time step while a conversion runs
* The source loads nothing but its own capacitor. Its 350 MHz tone is on only while clk,
* done and pd are low, so the error control keeps the step near 0.5 ns at most while the
* comparator and logic act, and picks longer steps while the ADC tracks, waits for the clock
* or is powered down.
bpace pace 0 v = sin(2.2e9*time) * (1 - v(clk)/{vdd}) * (1 - v(done)/{vdd}) * (1 - v(pd)/{vdd})
cpace pace 0 1p

xadc vinp vinn vref clk pd trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd vss westfold_sar

* output loads
cdout9 dout9 0 10f
cdout8 dout8 0 10f
cdout7 dout7 0 10f
cdout6 dout6 0 10f
cdout5 dout5 0 10f
cdout4 dout4 0 10f
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f
cdone done 0 10f
