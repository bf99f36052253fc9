// Search logic reset test

`timescale 1ns/1ns

module xtal_search_reset;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en;
    logic        amp_hi;
    logic [15:0] wait_ticks = 16'd4;
    logic [4:0]  bias;
    logic        done;
    integer      unknowns = 0;
    integer      samples = 0;

    always #5 clk = ~clk;

    xtal_search search (.*);

    task automatic sample(input string where);
        samples = samples + 1;
        if ((^{bias, done}) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("unknown output %s: bias %b, done %b", where, bias, done);
        end
    endtask

    // Reset with en and amp_hi held, then run past blanking into the trials; the
    // first reset comes before any clock edge, so that a register without reset stays x
    task automatic scenario(input logic en_value, input logic amp_value);
        string name;
        name = $sformatf("en %b, amp_hi %b", en_value, amp_value);
        $display("reset with %s", name);
        en = en_value;
        amp_hi = amp_value;
        rst_n = 1'b0;
        #1 sample({name, ", reset asserted"});
        repeat (4) begin
            @(negedge clk);
            sample({name, ", in reset"});
        end
        rst_n = 1'b1;
        repeat (4000) begin
            @(negedge clk);
            sample({name, ", after reset"});
        end
    endtask

    initial begin
        logic [2:0] levels;
        levels = 3'bx10;
        for (int e = 0; e < 3; e++)
            for (int a = 0; a < 3; a++)
                scenario(levels[e], levels[a]);
        $display("reset test: %0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
