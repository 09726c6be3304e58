// a cell that the kit does not have
module netlist_no_cell (a, y);
 input a;
 output y;

 sky130_fd_sc_hd__nokit_1 _1_ (.A(a),
    .Y(y));
endmodule
