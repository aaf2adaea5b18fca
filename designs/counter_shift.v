// Counter and shift register for library mapping

module counter_shift (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       load,
    input  wire       enable,
    input  wire [3:0] value,
    input  wire       serial,
    output reg  [3:0] count,
    output reg  [3:0] shift,
    output wire       select,
    output wire       flag,
    output wire       high
);

    // counter with load, no reset
    always @(posedge clock)
        if (load)
            count <= value;
        else if (enable)
            count <= count + 4'd1;

    // shift register with asynchronous active-low reset
    always @(posedge clock or negedge reset_n)
        if (!reset_n)
            shift <= 4'd0;
        else
            shift <= {shift[2:0], ~(serial & count[3] & enable)};

    // inverted 2:1 mux and and-or-invert outputs
    assign select = ~(shift[3] ? count[0] : value[0]);
    assign flag = ~((count[1] & shift[1]) | load);

    // constant output, needs a tie cell
    assign high = 1'b1;

endmodule
