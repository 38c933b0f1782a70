* ilm_colmux: one leg of the 2:1 column mux

.subckt ilm_colmux bl blb sa_bl sa_blb wd_bl wd_blb rsel_n wsel vdd vss

* read pass: PMOS, since the bitlines stay near vdd during a read
xp_bl bl rsel_n sa_bl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_blb blb rsel_n sa_blb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write pass: NMOS, it only has to pull one bitline to vss
xn_bl bl wsel wd_bl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_blb blb wsel wd_blb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ilm_colmux
