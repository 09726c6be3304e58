// port order with a port the two-cell netlist lacks
module netlist_two_cells (
    input  logic [1:0] data,
    input  logic       clk,
    input  logic       enable,
    output logic       q
);
endmodule
