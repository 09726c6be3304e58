// an inverter whose input is left open
module netlist_open_input (a, y);
 input a;
 output y;

 sky130_fd_sc_hd__inv_1 _1_ (.A(),
    .Y(y));
endmodule
