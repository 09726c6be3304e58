* babreg compensation
.subckt babreg_comp GATE VOUT

* Nulling resistor, Miller cap and the bypass of the resistor.
* At 10 mA the loop above the Rz-Cc zero is the pass device's own loop through Cc:
* VOUT drives GATE through Rz against the gate capacitance, and Rz with that
* capacitance is a pole near the 45 MHz crossover. Cz shorts Rz there; at 100 uA,
* where the crossover is near 1.3 MHz, it is far below Cz's pole with Rz.
XRZ GATE mid VOUT sky130_fd_pr__res_high_po w=0.35 l=3 $ 4 kohm, zero near the 100 uA output pole
* Cc is six equal MIM units, because the PDK generator draws at most 30 x 30 um
XCC1 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ 10.5 pF in six units sets the 100 uA crossover near 1.3 MHz, below the output pole's resonance
XCC2 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ unit 2 of Cc
XCC3 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ unit 3 of Cc
XCC4 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ unit 4 of Cc
XCC5 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ unit 5 of Cc
XCC6 mid VOUT sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ unit 6 of Cc
XCZ1 GATE mid sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ Cz, 0.55 pF in two units, against the pass device's 0.7 pF to 1.4 pF of gate capacitance
XCZ2 GATE mid sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ unit 2 of Cz
.ends babreg_comp
