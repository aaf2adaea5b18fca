// Combinational logic with a constant output, for mapping tests

module constant_logic (
    input  wire [2:0] a,
    input  wire       b,
    input  wire       s,
    output wire       nand3,
    output wire       aoi,
    output wire       mux,
    output wire       low
);

    assign nand3 = ~(a[0] & a[1] & a[2]);
    assign aoi = ~((a[0] & a[1]) | b);
    assign mux = ~(s ? a[2] : b);
    assign low = 1'b0;

endmodule
