// port order for the two-cell netlist
module netlist_two_cells (
    input  logic [1:0] data,
    input  logic       clk,
    input  logic       rst_n,
    output logic       q
);
endmodule
