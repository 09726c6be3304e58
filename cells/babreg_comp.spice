* babreg compensation
.subckt babreg_comp GATE VOUT

* nulling resistor and Miller cap
XRZ GATE mid VOUT sky130_fd_pr__res_high_po w=0.35 l=4 $ zero near the 100 uA output pole
* Cc is four equal MIM units, because the PDK generator draws at most 30 x 30 um
XCC1 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ 7 pF in four units sets the crossover near 1 MHz
XCC2 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ unit 2 of Cc
XCC3 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ unit 3 of Cc
XCC4 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ unit 4 of Cc
.ends babreg_comp
