`timescale 1ns/1ps

// SETTLE and PHASE are sized for the fastest tester clock (50 MHz), because a slower clock only
// lengthens the waits.
module acardet_seq #(
    parameter int SETTLE = 600,  // 12 us at 50 MHz, above the 10 us wake-up limit
    parameter int PHASE  = 180   // 3.6 us at 50 MHz, for the amplifier to settle and be read
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd_n,
    output logic ready,
    output logic chop
);

    // one counter for the settle and phase counts, which never run at once
    localparam int W_SETTLE = (SETTLE > 1) ? $clog2(SETTLE) : 1;
    localparam int W_PHASE  = (PHASE  > 1) ? $clog2(PHASE)  : 1;
    localparam int W        = (W_SETTLE > W_PHASE) ? W_SETTLE : W_PHASE;

    // clear
    logic clr_n;
    assign clr_n = rst_n & en;

    // pd_n is the clear itself, not a flip-flop, so that the bias follows en at once in both
    // directions with the clock running or stopped. An en glitch reaches the bias as it would
    // anyway, and the same clear restarts the count.
    assign pd_n = clr_n;

    logic [1:0]   sync;
    logic [W-1:0] count;

    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            sync  <= 2'b00;
            count <= '0;
            ready <= 1'b0;
            chop  <= 1'b0;
        end else begin
            // synchroniser on en's release
            sync <= {sync[0], 1'b1};

            // settle count, then chop phases
            if (sync[1]) begin
                if (!ready) begin
                    if (count == W'(SETTLE - 1)) begin
                        ready <= 1'b1;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end else begin
                    if (count == W'(PHASE - 1)) begin
                        chop  <= ~chop;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
            end
        end
    end

endmodule
