* ------------------------------------------------------------------------------
* sequencer.inc -- lomar_seq in co-simulation, with its bridges
* ------------------------------------------------------------------------------
* The calling deck drives seq_wake, seq_gs1, seq_gs0, seq_tmb (tm_az_bypass),
* seq_tmh (tm_hold) and seq_tms (tm_step) from 0 to {vddd}. The outputs reach
* the analog nets pd az1 az2 g1 g0 tst_en tst_step led_en valid through 2 kohm.

.param t_clk  = 62.5n
.param t_edge = 200p
.param t_rst  = 200n

* ------------------------------------------------------------------------------
* Clock, 16 MHz: rising edges at t_clk/2 + n*t_clk, away from the wake edges
* ------------------------------------------------------------------------------

vseq_clk seq_clk 0 pulse(0 {vddd} {0.5*t_clk} {t_edge} {t_edge} {0.5*t_clk - t_edge} {t_clk})

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

vseq_rst seq_rst_n 0 pwl(0 0 {t_rst} 0 {t_rst + t_edge} {vddd})

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------

aseq_in [seq_clk seq_rst_n seq_wake seq_gs1 seq_gs0 seq_tmb seq_tmh seq_tms]
+ [seq_clk_d seq_rst_n_d seq_wake_d seq_gs1_d seq_gs0_d seq_tmb_d seq_tmh_d seq_tms_d] seq_adc
.model seq_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* in  = {clk, rst_n, wake, gain_sel[1], gain_sel[0], tm_az_bypass, tm_hold, tm_step}
* out = {pd_n, az1, az2, g[1], g[0], tst_en, tst_step, led_en, valid}
* d_cosim outputs sit at 0 until the logic runs; pd leaves the logic inverted
* and ~ turns it back, so pd is 1 (power-down) at the operating point.

aseq
+ [seq_clk_d seq_rst_n_d seq_wake_d seq_gs1_d seq_gs0_d seq_tmb_d seq_tmh_d seq_tms_d]
+ [~seq_pd_d seq_az1_d seq_az2_d seq_g1_d seq_g0_d seq_tst_en_d seq_tst_step_d seq_led_en_d seq_valid_d]
+ seq_cosim
.model seq_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/lomar_seq_cosim.vvp"] delay=1n

* ------------------------------------------------------------------------------
* Outputs: 200 ps edges from 0 to {vddd}, 2 kohm to each analog net
* ------------------------------------------------------------------------------

aseq_out
+ [seq_pd_d seq_az1_d seq_az2_d seq_g1_d seq_g0_d seq_tst_en_d seq_tst_step_d seq_led_en_d seq_valid_d]
+ [seq_pd_o seq_az1_o seq_az2_o seq_g1_o seq_g0_o seq_tst_en_o seq_tst_step_o seq_led_en_o seq_valid_o]
+ seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise={t_edge} t_fall={t_edge}

rseq_pd       seq_pd_o       pd       2k
rseq_az1      seq_az1_o      az1      2k
rseq_az2      seq_az2_o      az2      2k
rseq_g1       seq_g1_o       g1       2k
rseq_g0       seq_g0_o       g0       2k
rseq_tst_en   seq_tst_en_o   tst_en   2k
rseq_tst_step seq_tst_step_o tst_step 2k
rseq_led_en   seq_led_en_o   led_en   2k
rseq_valid    seq_valid_o    valid    2k
