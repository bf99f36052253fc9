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
        if ((^bias) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("unknown bias %s: %b", where, bias);
        end
        if ((^done) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("unknown done %s: %b", where, done);
        end
    endtask

    // Hold en and amp_hi at their reset levels, unknown included, through reset,
    // then drive known levels and run past blanking into the trials. The first reset
    // comes before any clock edge, so that a register without reset stays x.
    task automatic scenario(input logic reset_en, input logic reset_amp,
                            input logic run_en, input logic run_amp);
        string name;
        name = $sformatf("en %b, amp_hi %b in reset, then en %b, amp_hi %b",
                         reset_en, reset_amp, run_en, run_amp);
        $display("reset with %s", name);
        en = reset_en;
        amp_hi = reset_amp;
        rst_n = 1'b0;
        #1 sample({name, ", reset asserted"});
        repeat (4) begin
            @(negedge clk);
            sample({name, ", in reset"});
        end
        @(negedge clk);
        rst_n = 1'b1;
        en = run_en;
        amp_hi = run_amp;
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
                for (int r = 0; r < 4; r++)
                    scenario(levels[e], levels[a], r[1], r[0]);
        $display("reset test: %0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
