// Wake-up bias search

module xtal_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        amp_hi,
    input  logic [15:0] wait_ticks,
    output logic [4:0]  bias,
    output logic        done
);

    localparam logic [4:0]  FULL_SCALE = 5'd31;
    localparam logic [15:0] BLANK_TICKS = 16'd50;
    localparam logic [15:0] TIMEOUT_TICKS = 16'd65535;
    // Try one code lower after eight waits of amp_hi high
    localparam logic [2:0]  LAST_HIGH_WAIT = 3'd7;

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] BLANK   = 3'd1;
    localparam logic [2:0] WAIT    = 3'd2;
    localparam logic [2:0] TRIAL   = 3'd3;
    localparam logic [2:0] RESTORE = 3'd4;
    localparam logic [2:0] VERIFY  = 3'd5;
    localparam logic [2:0] TRACK   = 3'd6;
    localparam logic [2:0] LOWER   = 3'd7;

    logic [1:0]  sync;
    logic        seen;
    logic [5:0]  phase;
    logic        tick;
    logic [2:0]  state;
    logic [15:0] count;
    logic [15:0] count_next;
    logic        wait_over;
    logic [4:0]  failing;
    logic [4:0]  passing;
    logic [2:0]  bit_index;
    logic [4:0]  next_trial;
    logic        stayed_high;
    logic [2:0]  high_waits;

    // Synchronise amp_hi
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], amp_hi};
    end
    assign seen = sync[1];

    // Divide the clock into ticks of 64
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)              phase <= 6'd0;
        else if (state == IDLE)  phase <= 6'd0;
        else                     phase <= phase + 6'd1;
    end
    assign tick = (phase == 6'd63);

    // Wait of zero ticks acts as one
    assign count_next = count + 16'd1;
    assign wait_over = (count_next >= wait_ticks);
    assign next_trial = failing | (5'd1 << (bit_index - 3'd1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            bias <= 5'd0;
            done <= 1'b0;
            count <= 16'd0;
            failing <= 5'd0;
            passing <= FULL_SCALE;
            bit_index <= 3'd0;
            stayed_high <= 1'b0;
            high_waits <= 3'd0;
        end else if (en) begin
            if (state == IDLE) begin
                state <= BLANK;
                bias <= FULL_SCALE;
                count <= 16'd0;
            end else if (tick) begin
                case (state)
                    BLANK: begin
                        count <= count_next;
                        if (count_next == BLANK_TICKS) begin
                            state <= WAIT;
                            count <= 16'd0;
                        end
                    end

                    WAIT: begin
                        count <= count_next;
                        if (seen) begin
                            state <= TRIAL;
                            count <= 16'd0;
                            failing <= 5'd0;
                            passing <= FULL_SCALE;
                            bit_index <= 3'd4;
                            bias <= 5'd16;
                        end else if (count_next == TIMEOUT_TICKS) begin
                            state <= TRACK;
                            count <= 16'd0;
                            done <= 1'b1;
                            stayed_high <= 1'b1;
                            high_waits <= 3'd0;
                        end
                    end

                    // A trial ends at once when amp_hi falls
                    TRIAL: begin
                        if (!seen) begin
                            state <= RESTORE;
                            count <= 16'd0;
                            failing <= bias;
                            bias <= passing;
                        end else if (wait_over) begin
                            passing <= bias;
                            count <= 16'd0;
                            if (bit_index == 3'd0) begin
                                state <= VERIFY;
                            end else begin
                                state <= TRIAL;
                                bit_index <= bit_index - 3'd1;
                                bias <= next_trial;
                            end
                        end else begin
                            count <= count_next;
                        end
                    end

                    // Restore the last passing code for one wait, whatever amp_hi does
                    RESTORE: begin
                        count <= count_next;
                        if (wait_over) begin
                            count <= 16'd0;
                            if (bit_index == 3'd0) begin
                                state <= VERIFY;
                            end else begin
                                state <= TRIAL;
                                bit_index <= bit_index - 3'd1;
                                bias <= next_trial;
                            end
                        end
                    end

                    VERIFY: begin
                        count <= count_next;
                        if (wait_over) begin
                            count <= 16'd0;
                            if (seen || bias == FULL_SCALE) begin
                                state <= TRACK;
                                done <= 1'b1;
                                stayed_high <= 1'b1;
                                high_waits <= 3'd0;
                            end else begin
                                bias <= bias + 5'd1;
                            end
                        end
                    end

                    // Track on the level of amp_hi, one decision a wait
                    TRACK: begin
                        count <= count_next;
                        if (!seen) stayed_high <= 1'b0;
                        if (wait_over) begin
                            count <= 16'd0;
                            stayed_high <= 1'b1;
                            if (!seen) begin
                                high_waits <= 3'd0;
                                if (bias != FULL_SCALE) bias <= bias + 5'd1;
                            end else if (!stayed_high) begin
                                high_waits <= 3'd0;
                            end else if (high_waits == LAST_HIGH_WAIT && bias != 5'd1) begin
                                state <= LOWER;
                                high_waits <= 3'd0;
                                bias <= bias - 5'd1;
                            end else if (high_waits != LAST_HIGH_WAIT) begin
                                high_waits <= high_waits + 3'd1;
                            end
                        end
                    end

                    // Keep the lower code only if amp_hi stays high for the whole wait
                    LOWER: begin
                        if (!seen) begin
                            state <= TRACK;
                            count <= 16'd0;
                            stayed_high <= 1'b1;
                            bias <= bias + 5'd1;
                        end else begin
                            count <= count_next;
                            if (wait_over) begin
                                state <= TRACK;
                                count <= 16'd0;
                                stayed_high <= 1'b1;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end else begin
            state <= IDLE;
            bias <= 5'd0;
            done <= 1'b0;
            count <= 16'd0;
        end
    end

endmodule
