// a pin that the inverter does not have
module netlist_no_pin (a, y);
 input a;
 output y;

 sky130_fd_sc_hd__inv_1 _1_ (.A(a),
    .Z(y));
endmodule
