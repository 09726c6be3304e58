// two kit cells for flow/netlist.py
module netlist_two_cells (clk, rst_n, data, q);
 input clk;
 input rst_n;
 input [1:0] data;
 output q;

 wire \state.q[0] ;
 wire held;

 sky130_fd_sc_hd__dfrbp_1 \state_reg[0] (.CLK(clk),
    .D(data[1]),
    .Q(\state.q[0] ),
    .Q_N(),
    .RESET_B(rst_n));
 sky130_fd_sc_hd__nand3_1 _1_ (.A(held),
    .B(data[0]),
    .C(1'b1),
    .Y(q));
 assign held = \state.q[0] ;
endmodule
