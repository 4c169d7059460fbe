* ------------------------------------------------------------------------------
* frame_logic.inc -- clock, stimulus and sequencer of the frame bench
* ------------------------------------------------------------------------------
* Four frames; frame k (k = 0..3) has wake high from t_w<k> to t_w<k> + t_wake_on
* and gain_sel = k, set t_gs_lead before its wake rises (frame 0's from t = 0).
* The test pins are held low. The sequencer and its bridges are in
* sequencer.inc. The logic supply {vddd} is a .param of the calling deck.

* ------------------------------------------------------------------------------
* Times
* ------------------------------------------------------------------------------

.param t_wake0   = 0.5u
.param t_frame   = 6.5u
.param t_wake_on = 5.5u
.param t_gs_lead = 250n
.param t_w0      = {t_wake0}
.param t_w1      = {t_wake0 + 1*t_frame}
.param t_w2      = {t_wake0 + 2*t_frame}
.param t_w3      = {t_wake0 + 3*t_frame}
.param t_stop    = {t_wake0 + 4*t_frame}

* ------------------------------------------------------------------------------
* Wake and gain_sel
* ------------------------------------------------------------------------------

vseq_wake seq_wake 0 pwl(0 0
+ {t_w0} 0 {t_w0 + t_edge} {vddd} {t_w0 + t_wake_on} {vddd} {t_w0 + t_wake_on + t_edge} 0
+ {t_w1} 0 {t_w1 + t_edge} {vddd} {t_w1 + t_wake_on} {vddd} {t_w1 + t_wake_on + t_edge} 0
+ {t_w2} 0 {t_w2 + t_edge} {vddd} {t_w2 + t_wake_on} {vddd} {t_w2 + t_wake_on + t_edge} 0
+ {t_w3} 0 {t_w3 + t_edge} {vddd} {t_w3 + t_wake_on} {vddd} {t_w3 + t_wake_on + t_edge} 0)

* gain_sel[0]: 0, 1, 0, 1
vseq_gs0 seq_gs0 0 pwl(0 0
+ {t_w1 - t_gs_lead} 0 {t_w1 - t_gs_lead + t_edge} {vddd}
+ {t_w2 - t_gs_lead} {vddd} {t_w2 - t_gs_lead + t_edge} 0
+ {t_w3 - t_gs_lead} 0 {t_w3 - t_gs_lead + t_edge} {vddd})

* gain_sel[1]: 0, 0, 1, 1
vseq_gs1 seq_gs1 0 pwl(0 0 {t_w2 - t_gs_lead} 0 {t_w2 - t_gs_lead + t_edge} {vddd})

* ------------------------------------------------------------------------------
* Test pins held low
* ------------------------------------------------------------------------------

vseq_tmb seq_tmb 0 0
vseq_tmh seq_tmh 0 0
vseq_tms seq_tms 0 0

.include sequencer.inc
