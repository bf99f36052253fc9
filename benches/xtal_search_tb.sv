// Search logic testbench top

`timescale 1ns/1ns

module xtal_search_tb;

    // Run the clock here, not from Python, so that long waits stay fast
    localparam int HALF_PERIOD_NS = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        amp_hi = 1'b0;
    logic [15:0] wait_ticks = 16'd1;
    logic [4:0]  bias;
    logic        done;

    always #HALF_PERIOD_NS clk = ~clk;

    xtal_search search (.*);

endmodule
