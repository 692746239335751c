* Phase sequencer co-simulation

* Sequencer RTL compiled for Icarus. Place one sequencer in a deck, because
* every instance would share the single libvvp loaded into ngspice.
.model sawcol_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sawcol_seq.vvp"]
+ delay=200e-9

* Sequencer with a clock-rate input, fclk at 0 V and twice fclk at vdd.
* Change the rate only while clk_en holds the clock, or expect one short
* clock period where the rate moves.
.subckt sawcol_sequencer_rate rst_n fast clk_en rate rs tg r s y az c1 c2 spd smp fclk=4e6

* Digital clock, gated glitch-free while clk_en is low
aclock rate clk_free clock
.model clock d_osc cntl_array=[0 {vdd}] freq_array=[{fclk} {2*fclk}] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12

* Sample the pins at half supply
apins [rst_n fast clk_en] [rst_n_d fast_d enable_d] pin
.model pin adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12

* Latch the enable while the clock is low so a gated edge is never cut short
ainvert clk_free clk_low invert
.model invert d_inverter rise_delay=1e-12 fall_delay=1e-12
alatch enable_d clk_low NULL NULL enable_q NULL hold
.model hold d_dlatch data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=1
agate [clk_free enable_q] clk gate
.model gate d_and rise_delay=1e-12 fall_delay=1e-12

* Sequencer RTL in Icarus
asequencer [clk rst_n_d fast_d] [rs_d tg_d r_d s_d y_d az_d c1_d c2_d spd_d smp_d] sawcol_seq_vvp

* Phases out at 0 V and vdd with 1 ns edges
aphases [rs_d tg_d r_d s_d y_d az_d c1_d c2_d spd_d smp_d] [rs tg r s y az c1 c2 spd smp] phase
.model phase dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-12 t_rise=1e-9 t_fall=1e-9

.ends sawcol_sequencer_rate

* Sequencer at a fixed clock rate
.subckt sawcol_sequencer rst_n fast clk_en rs tg r s y az c1 c2 spd smp fclk=4e6
xsequencer rst_n fast clk_en 0 rs tg r s y az c1 c2 spd smp sawcol_sequencer_rate fclk={fclk}
.ends sawcol_sequencer
