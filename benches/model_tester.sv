`timescale 1ns/1ps

module model_tester #(
    parameter real TEMP_C      = 27.0,
    parameter real N_SLOPE     = 1.3,
    parameter real ALPHA       = 0.9,
    parameter real LOADING     = 0.85,
    parameter real GAIN        = 10.0,
    parameter real OFFSET      = 0.0,
    parameter real V_FILTER    = 0.45,
    parameter real OUT_MAX     = 0.70,
    parameter real OUT_MIN     = 0.02,
    parameter real V_OFF       = 0.1,
    parameter real T_BIAS      = 0.3e-6,
    parameter real SLEW_FILTER = 0.33e6,
    parameter real TAU_FILTER  = 0.31e-6,
    parameter real TAU_AMP     = 0.16e-6,
    parameter real IDD_ON      = 90e-6,
    parameter real IDD_OFF     = 1e-9,
    parameter real VRMS        = 0.030,
    parameter real VREF        = 0.36,
    parameter real CLOCK_NS    = 20.0
);

    localparam int  SAMPLES  = 100;      // reading window: the last 1 us of a phase at 10 ns
    localparam int  HISTORY  = 4096;     // OUT from en to the first reading, at 10 ns
    localparam real WAKE_BAND = 0.02;    // within 2% of the output change at VRMS

    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic pd_n, ready, chop;
    real  rf_vrms = VRMS, vref = VREF, out, idd;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    acardet_seq seq (.clk(clk), .rst_n(rst_n), .en(en), .pd_n(pd_n), .ready(ready), .chop(chop));

    acardet_model #(
        .TEMP_C(TEMP_C), .N_SLOPE(N_SLOPE), .ALPHA(ALPHA), .LOADING(LOADING), .GAIN(GAIN),
        .OFFSET(OFFSET), .V_FILTER(V_FILTER), .OUT_MAX(OUT_MAX), .OUT_MIN(OUT_MIN), .V_OFF(V_OFF), .T_BIAS(T_BIAS),
        .SLEW_FILTER(SLEW_FILTER), .TAU_FILTER(TAU_FILTER), .TAU_AMP(TAU_AMP), .IDD_ON(IDD_ON),
        .IDD_OFF(IDD_OFF)
    ) dut (.pd_n(pd_n), .chop(chop), .rf_vrms(rf_vrms), .vref(vref), .out(out), .idd(idd));

    // OUT sampled every 10 ns: a ring for the reading window, a record from en for the wake-up
    real window[SAMPLES];
    real history[HISTORY];
    int  filled = 0, recorded = 0;
    real t_en;

    always #10 begin
        window[filled % SAMPLES] = out;
        filled = filled + 1;
        if (en && recorded < HISTORY) begin
            history[recorded] = out;
            recorded = recorded + 1;
        end
    end

    function automatic real window_mean();
        real sum = 0.0;
        for (int i = 0; i < SAMPLES; i++) sum = sum + window[i];
        return sum / SAMPLES;
    endfunction

    // the reading taken at the end of the phase that is running
    task automatic read_phase(output real value);
        @(chop);
        value = window_mean();
    endtask

    real on_0, on_1, zero_0, zero_1, reading, change, band, t_wake_ns, idd_on;
    int  wake_index, window_start;

    initial begin
        // clear, then enable with the RF on
        #200 rst_n = 1'b1;
        #800 en = 1'b1;
        t_en = $realtime;
        @(posedge ready);
        idd_on = idd;

        // RF on: both phases; then the RF off and both phases again
        read_phase(on_0);
        window_start = recorded - SAMPLES;
        read_phase(on_1);
        rf_vrms = 0.0;
        read_phase(zero_0);
        read_phase(zero_1);

        reading = (on_0 - on_1) / 2.0 - (zero_0 - zero_1) / 2.0;
        change  = on_0 - zero_0;

        // wake-up: from en until OUT last leaves the band around its settled first reading
        band = WAKE_BAND * ((change < 0.0) ? -change : change);
        wake_index = 0;
        for (int i = 0; i < window_start; i++)
            if (history[i] > on_0 + band || history[i] < on_0 - band) wake_index = i + 1;
        t_wake_ns = wake_index * 10.0;

        $display("reading_mv = %.6g", reading * 1e3);
        $display("gain_v2 = %.6g", reading / (10.0 * VRMS * VRMS));
        $display("out_change_mv = %.6g", change * 1e3);
        $display("t_wake_us = %.6g", t_wake_ns * 1e-3);
        $display("idd_on_ua = %.6g", idd_on * 1e6);
        $finish;
    end

    // a tester that never reaches its readings must not hang
    initial begin
        #200000;
        $display("Error: the tester's procedure did not finish within 200 us");
        $fatal(1);
    end

endmodule
