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
    parameter real CLOCK_NS    = 20.0,
    parameter real OUT_NOISE   = 0.0,
    parameter real FLOOR_BAND  = 0.05,
    parameter real CEILING_BAND = 0.12,
    parameter real SYMMETRY_FRACTION = 0.02,
    parameter real SYMMETRY_ALLOWANCE = 0.008,
    parameter integer SEED     = 1,
    parameter integer RECORD   = 0
);

    localparam int  SAMPLES  = 100;      // reading window: the last 1 us of a phase at 10 ns
    localparam int  HISTORY  = 4096;     // OUT from en to the first reading, at 10 ns
    localparam real WAKE_BAND = 0.02;    // within 2% of the output change at VRMS
    localparam int  PHASE    = 180;      // the sequencer's default phase count
    localparam int  LEVELS   = 4;

    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic pd_n, ready, chop;
    real  rf_vrms = VRMS, vref = VREF, out, idd;
    real  out_noisy, idd_noisy;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    acardet_seq seq (.clk(clk), .rst_n(rst_n), .en(en), .pd_n(pd_n), .ready(ready), .chop(chop));

    acardet_model #(
        .TEMP_C(TEMP_C), .N_SLOPE(N_SLOPE), .ALPHA(ALPHA), .LOADING(LOADING), .GAIN(GAIN),
        .OFFSET(OFFSET), .V_FILTER(V_FILTER), .OUT_MAX(OUT_MAX), .OUT_MIN(OUT_MIN), .V_OFF(V_OFF), .T_BIAS(T_BIAS),
        .SLEW_FILTER(SLEW_FILTER), .TAU_FILTER(TAU_FILTER), .TAU_AMP(TAU_AMP), .IDD_ON(IDD_ON),
        .IDD_OFF(IDD_OFF)
    ) dut (.pd_n(pd_n), .chop(chop), .rf_vrms(rf_vrms), .vref(vref), .out(out), .idd(idd));

    // a noisy copy for the record, on the same sequencer and RF
    if (RECORD > 0) begin : record_copy
        acardet_model #(
            .TEMP_C(TEMP_C), .N_SLOPE(N_SLOPE), .ALPHA(ALPHA), .LOADING(LOADING), .GAIN(GAIN),
            .OFFSET(OFFSET), .V_FILTER(V_FILTER), .OUT_MAX(OUT_MAX), .OUT_MIN(OUT_MIN), .V_OFF(V_OFF), .T_BIAS(T_BIAS),
            .SLEW_FILTER(SLEW_FILTER), .TAU_FILTER(TAU_FILTER), .TAU_AMP(TAU_AMP), .IDD_ON(IDD_ON),
            .IDD_OFF(IDD_OFF), .OUT_NOISE(OUT_NOISE), .SEED(SEED)
        ) dut_noisy (.pd_n(pd_n), .chop(chop), .rf_vrms(rf_vrms), .vref(vref), .out(out_noisy), .idd(idd_noisy));
    end

    // OUT sampled every 10 ns: a ring for the reading window, a record from en for the wake-up
    real window[SAMPLES], window_noisy[SAMPLES];
    real history[HISTORY];
    int  filled = 0, recorded = 0;
    real t_en;

    always #10 begin
        window[filled % SAMPLES] = out;
        window_noisy[filled % SAMPLES] = out_noisy;
        filled = filled + 1;
        if (en && recorded < HISTORY) begin
            history[recorded] = out;
            recorded = recorded + 1;
        end
    end

    function automatic real window_mean(input bit noisy);
        real sum = 0.0;
        for (int i = 0; i < SAMPLES; i++) sum = sum + (noisy ? window_noisy[i] : window[i]);
        return sum / SAMPLES;
    endfunction

    `include "tester.svh"

    // the reading taken at the end of the phase that is running
    task automatic read_phase(output real value);
        @(chop);
        value = window_mean(1'b0);
    endtask

    // one reading of both copies: the RF pair, then the zero pair, the RF changed at the chop edge
    task automatic read_both(input real vrms, output real value, output real value_noisy);
        real states[4], states_noisy[4];
        rf_vrms = vrms;
        for (int i = 0; i < 4; i++) begin
            @(chop);
            states[i] = window_mean(1'b0);
            states_noisy[i] = window_mean(1'b1);
            if (i == 1) rf_vrms = 0.0;
        end
        value = state_reading(states[0], states[1], states[2], states[3]);
        value_noisy = state_reading(states_noisy[0], states_noisy[1], states_noisy[2], states_noisy[3]);
    endtask

    real on_0, on_1, zero_0, zero_1, reading, change, band, t_wake_ns, idd_on;
    real levels[LEVELS] = '{3e-3, 5e-3, 10e-3, 30e-3};
    real clean, noisy;
    int  wake_index, window_start, record_file;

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

        reading = state_reading(on_0, on_1, zero_0, zero_1);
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
        $display("over_range = %0d", over_range(on_0, on_1, zero_0, zero_1, OUT_MIN, OUT_MAX, FLOOR_BAND, CEILING_BAND));
        $display("asymmetric = %0d", asymmetric(on_0, on_1, zero_0, zero_1, SYMMETRY_FRACTION, SYMMETRY_ALLOWANCE));

        // record: RECORD readings at each level, noisy and noiseless
        if (RECORD > 0) begin
            record_file = $fopen("model_record.dat", "w");
            if (record_file == 0) begin
                $display("Error: cannot write model_record.dat");
                $fatal(1);
            end
            $fdisplay(record_file, "level_mv reading_mv clean_mv");
            for (int i = 0; i < LEVELS; i++)
                for (int n = 0; n < RECORD; n++) begin
                    read_both(levels[i], clean, noisy);
                    $fdisplay(record_file, "%g %.6g %.6g", levels[i] * 1e3, noisy * 1e3, clean * 1e3);
                end
            $fclose(record_file);
        end
        $finish;
    end

    // a tester that never reaches its readings must not hang
    // The limit is 200 us for the main procedure and twice the record's four phases a reading.
    localparam real LIMIT_NS = 200000.0 + 2.0 * RECORD * LEVELS * 4 * PHASE * CLOCK_NS;

    initial begin
        #(LIMIT_NS);
        $display("Error: the tester's procedure did not finish within %.0f us", LIMIT_NS * 1e-3);
        $fatal(1);
    end

endmodule
