// acardet_seq: test-mode sequencer of the ACARDET RMS detector.
//
// On the tester's enable it wakes the bias (pd_n), waits a settle count longer than the
// macro's wake-up time, then raises ready and toggles the chopper phase (chop) so that the
// tester reads OUT late in each phase and takes half the difference of the two readings.
//
//   clear      rst_n low (asynchronous) or en low: counter, synchroniser, ready and chop are
//              cleared at once, with or without a clock; pd_n = 0 (power-down).
//   wake       en high: pd_n = 1 at once. en's rising edge passes two flip-flops before the
//              count starts, so an en glitch shorter than a clock clears everything and
//              restarts the count, and ready never stays high over a dropped bias.
//   settle     SETTLE clock cycles after the synchroniser: ready = 1 at the (SETTLE + 2)-th
//              rising clock edge after en rises.
//   phases     chop = 0 for the first PHASE cycles after ready rises, then it toggles every
//              PHASE cycles (period 2 PHASE cycles) for as long as en stays high.
//
// Defaults: SETTLE = 600 and PHASE = 180 cycles are sized for the fastest tester clock that
// the flow is timed at, 50 MHz (20 ns): 12 us of settle (above the 10 us wake-up limit) and
// 3.6 us phases (amplifier and filter settling after a chopper edge plus the reading). At the
// nominal 10 MHz tester clock the same counts give 60 us and 18 us: longer, and still correct,
// as every clock up to 50 MHz is.
//
// Synthesisable: no initial blocks, no delays; every flip-flop has the same asynchronous
// clear, and ready and chop come straight from flip-flops (no glitches).

`timescale 1ns/1ps

module acardet_seq #(
    parameter int SETTLE = 600,  // settle count, clock cycles (>= 1)
    parameter int PHASE  = 180   // chopper phase length, clock cycles (>= 1)
) (
    input  logic clk,    // tester clock, up to 50 MHz
    input  logic rst_n,  // asynchronous reset, active low
    input  logic en,     // tester enable: high wakes the macro
    output logic pd_n,   // bias enable of the analog macro (low = power-down)
    output logic ready,  // high once the macro has settled
    output logic chop    // chopper phase: 0 = FREP to INA, FDET to INB; 1 = swapped
);

    // The settle count and the phase count never run at once, so they share one counter,
    // as wide as the larger of the two needs ($clog2 of each parameter).
    localparam int W_SETTLE = (SETTLE > 1) ? $clog2(SETTLE) : 1;
    localparam int W_PHASE  = (PHASE  > 1) ? $clog2(PHASE)  : 1;
    localparam int W        = (W_SETTLE > W_PHASE) ? W_SETTLE : W_PHASE;

    // One clear for everything: rst_n low or en low.
    logic clr_n;
    assign clr_n = rst_n & en;

    // pd_n is the clear itself, combinational, not a flip-flop: it must follow en at once in
    // both directions, with the clock running or stopped (a flip-flop would keep the bias off
    // until the first clock edge, and never wake it with the clock stopped). It is one AND
    // of two pins with no reconvergent path, so it has no hazard of its own: it moves only
    // when rst_n or en moves. Since it drives the analog bias directly, an en glitch reaches
    // the bias as it would anyway, and the same clear restarts the count below.
    assign pd_n = clr_n;

    // Two-flip-flop synchroniser on en's rising edge. When the clear is released, only
    // sync[0] has a D of 1 (it may go metastable and has a cycle to resolve); every other
    // flip-flop keeps its cleared value at that edge, since its D depends on sync[1].
    logic [1:0]   sync;
    logic [W-1:0] count;

    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            sync  <= 2'b00;
            count <= '0;
            ready <= 1'b0;
            chop  <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};
            if (sync[1]) begin
                if (!ready) begin
                    // settle: SETTLE edges after sync[1] rises, then ready
                    if (count == W'(SETTLE - 1)) begin
                        ready <= 1'b1;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end else begin
                    // phases: chop toggles every PHASE edges, starting at 0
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
