* ilm_sense: StrongARM sense amplifier with SR output latch

.subckt ilm_sense sa_bl sa_blb sae clamp_n dout vdd vss

* tail, 4 um: 40 mV resolved in 0.23 ns at ss_cold
xn_tail tail sae vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 8/0.3: 3.8 mV sigma for the pair, 5 mV with the latch's share
xn_in_bl drain_bl sa_bl tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_in_blb drain_blb sa_blb tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled latch at L = 0.3. The NMOS pair refers about 0.7 of its own
* mismatch to the input, hence 4 um. The PMOS pair only restores the losing
* node and hardly reaches the input, so 1.5 um is enough.
xn_latch_bl set_n reset_n drain_bl vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_latch_blb reset_n set_n drain_blb vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_latch_bl set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_latch_blb reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset while sae is low, 1 um: every node back at vdd within the precharge phase
xp_reset_set set_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_reset_reset reset_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_reset_bl drain_bl sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_reset_blb drain_blb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverters between the StrongARM and the latch, 1.5/1: a low threshold ignores
* the dip of the losing node, and the latch state never loads set_n or reset_n,
* which with the latch on those nodes gave a 2.5 mV hysteresis
xp_set set set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_set set set_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_reset reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_reset reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch, NOR pair: holds dout while the StrongARM is reset. A read 0 takes
* one stage more (reset, q, q_n), so that side gets 1.5 um on q and 4 um series
* PMOS on q_n, which brings both reads within 20 ps of each other.
xp_q_a q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_q_b q q_n q_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_q_a q reset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_q_b q q_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_qn_a qn_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_qn_b q_n q qn_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_qn_a q_n set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_qn_b q_n q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver, 3/1.5: 10 fF plus wire in 0.1 ns at ss_cold
xp_out dout q_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_out dout q_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Input clamp, on for about 0.35 ns at tt after sae falls, from clamp_n, which the
* replica's one-shot drives for all 16 amplifiers. The input pair's channel charge
* (about 20 fC) leaves through the gates when the tail and drains reset, and lifted
* the inputs 0.39 V above vdd through the PMOS mux. 3 um holds the kick under 0.1 V
* in the one-column deck and adds about 1.5 fF to each input.
xp_clamp_bl sa_bl clamp_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_clamp_blb sa_blb clamp_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends ilm_sense
