* lirano_seq through d_cosim and Icarus, for the top bench

.subckt lirano_seq VDD VSS EN REFCLK TRIP WAKE SETTLE READY CLKD

* Input stages
* Kit buffers give the pins a real gate load and hand the bridges clean edges.
xin_en     en_buf     EN     VDD VSS sg13g2_buf_1
xin_refclk refclk_buf REFCLK VDD VSS sg13g2_buf_1
xin_trip   trip_buf   TRIP   VDD VSS sg13g2_buf_1

aadc [en_buf refclk_buf trip_buf] [en_d refclk_d trip_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL in Icarus
* The compiled file comes from the seq target of the Makefile. The 50 ps delay stands in for the
* gate depth of the synthesised logic.
asequencer [en_d refclk_d trip_d] [wake_d settle_d ready_d clkd_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/lirano_seq.vvp"] delay=50p

adac [wake_d settle_d ready_d clkd_d] [wake_a settle_a ready_a clkd_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

* Output drivers
xwake_1   wake_n   wake_a   VDD VSS sg13g2_inv_1
xwake_4   WAKE   wake_n     VDD VSS sg13g2_inv_4
xsettle_1 settle_n settle_a VDD VSS sg13g2_inv_1
xsettle_4 SETTLE settle_n   VDD VSS sg13g2_inv_4
xready_1  ready_n  ready_a  VDD VSS sg13g2_inv_1
xready_4  READY  ready_n    VDD VSS sg13g2_inv_4
xclkd_1   clkd_n   clkd_a   VDD VSS sg13g2_inv_1
xclkd_4   CLKD   clkd_n     VDD VSS sg13g2_inv_4

.ends lirano_seq
