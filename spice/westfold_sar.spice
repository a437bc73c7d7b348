* westfold_sar top

.subckt westfold_sar vinp vinn vref clk pd trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd vss

* sampling switches
xtgate_p vinp top_p track track_b vdd vss tgate
xtgate_n vinn top_n track track_b vdd vss tgate

* arrays with their drivers
xdac_p top_p vref vss
+ sw_p_a_1 sw_p_a_2 sw_p_a_3 sw_p_a_4 sw_p_a_5 sw_p_a_6 sw_p_a_7 sw_p_a_8 sw_p_a_9
+ sw_p_b_1 sw_p_b_2 sw_p_b_3 sw_p_b_4 sw_p_b_5 sw_p_b_6 sw_p_b_7 sw_p_b_8 sw_p_b_9 sw_p_l cdac
xdac_n top_n vref vss
+ sw_n_a_1 sw_n_a_2 sw_n_a_3 sw_n_a_4 sw_n_a_5 sw_n_a_6 sw_n_a_7 sw_n_a_8 sw_n_a_9
+ sw_n_b_1 sw_n_b_2 sw_n_b_3 sw_n_b_4 sw_n_b_5 sw_n_b_6 sw_n_b_7 sw_n_b_8 sw_n_b_9 sw_n_l cdac

* comparator, its FIA pin tied to vdd
xcomparator top_p top_n start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0
+ outp outn valid vmid vdd vdd vss comparator

xdelay start pd ln_en trig vmid vdd vss delay_gen

xlogic clk pd outp outn valid track track_b start lp_en
+ sw_p_a_9 sw_p_a_8 sw_p_a_7 sw_p_a_6 sw_p_a_5 sw_p_a_4 sw_p_a_3 sw_p_a_2 sw_p_a_1
+ sw_p_b_9 sw_p_b_8 sw_p_b_7 sw_p_b_6 sw_p_b_5 sw_p_b_4 sw_p_b_3 sw_p_b_2 sw_p_b_1 sw_p_l
+ sw_n_a_9 sw_n_a_8 sw_n_a_7 sw_n_a_6 sw_n_a_5 sw_n_a_4 sw_n_a_3 sw_n_a_2 sw_n_a_1
+ sw_n_b_9 sw_n_b_8 sw_n_b_7 sw_n_b_6 sw_n_b_5 sw_n_b_4 sw_n_b_3 sw_n_b_2 sw_n_b_1 sw_n_l
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd vss sar_logic

* estimated wire loads between the blocks
* About 0.2 fF/um of routing: the control nets cross the arrays (about 100 um), the
* comparator and delay generator sit beside the logic (about 50 um).
cwire_start start vss 10f
cwire_valid valid vss 10f
cwire_outp outp vss 10f
cwire_outn outn vss 10f
cwire_lp_en lp_en vss 10f
cwire_ln_en ln_en vss 10f
cwire_trig trig vss 10f
cwire_vmid vmid vss 10f
cwire_track track vss 20f
cwire_track_b track_b vss 20f
cwire_vinp vinp vss 20f
cwire_vinn vinn vss 20f
cwire_p_a1 sw_p_a_1 vss 20f
cwire_p_a2 sw_p_a_2 vss 20f
cwire_p_a3 sw_p_a_3 vss 20f
cwire_p_b1 sw_p_b_1 vss 20f
cwire_p_b2 sw_p_b_2 vss 20f
cwire_p_b3 sw_p_b_3 vss 20f
cwire_n_a1 sw_n_a_1 vss 20f
cwire_n_a2 sw_n_a_2 vss 20f
cwire_n_a3 sw_n_a_3 vss 20f
cwire_n_b1 sw_n_b_1 vss 20f
cwire_n_b2 sw_n_b_2 vss 20f
cwire_n_b3 sw_n_b_3 vss 20f
.ends westfold_sar
