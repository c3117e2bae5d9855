`timescale 1ns/1ps

module tb_acardet;

    localparam int  CLOCK_NS  = 20;      // 50 MHz, the fastest tester clock
    localparam int  SETTLE    = 600;     // the sequencer's default counts
    localparam int  PHASE     = 180;
    localparam int  WINDOW    = 100;     // reading window: the last 1 us of a phase at 10 ns
    localparam real VREF      = 0.36;
    localparam real TAU_LOAD  = 10e3 * 10e-12;   // 10 kOhm and 10 pF
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real PI        = 3.141592653589793;
    localparam int  CYCLE_POINTS = 64;
    localparam real SIGMA_RATIO = 0.6;   // one reading's sigma over the noiseless reading at 5 mVrms
    localparam int  AVERAGES  = 80;
    localparam int  GROUPS    = 4;
    localparam int  NOISE_SEED = 11;
    localparam real FLOOR_BAND = 0.05;   // over range: a state within these of the floor or the ceiling
    localparam real CEILING_BAND = 0.12;
    localparam real SYMMETRY_FRACTION = 0.02;   // or the RF pair's steps unequal by 2% of the reading and 8 mV
    localparam real SYMMETRY_ALLOWANCE = 0.008;
    localparam real LOW_CEILING = 0.55;  // a part's own ceiling under the band of the nominal 0.70 V
    localparam int  PLAIN = 0, MISMATCH = 1, NOISY = 2, LOW = 3;
    localparam int  TIME_LIMIT_NS = 1_000_000 + 2 * (GROUPS * AVERAGES + 3) * 4 * PHASE * CLOCK_NS;

    // the noisy copy's parameters
    // They are stated here because its noise density is set from its own noiseless reading at 5 mVrms.
    localparam real NOISY_GAIN = 10.0, NOISY_LOADING = 0.85, NOISY_ALPHA = 0.9, NOISY_N_SLOPE = 1.3, NOISY_TEMP_C = 27.0;
    localparam real NOISELESS_5MV = expected_reading(5e-3, NOISY_GAIN, NOISY_LOADING, NOISY_ALPHA, NOISY_N_SLOPE,
                                                     NOISY_TEMP_C);
    localparam real OUT_NOISE = SIGMA_RATIO * NOISELESS_5MV * $sqrt(2.0 * WINDOW * 10e-9);

    // inputs and clock start unknown, as at power-up
    logic clk = 1'bx, rst_n = 1'bx, en = 1'bx, clock_on = 1'b0;
    logic pd_n, ready, chop;
    real  rf_vrms = 0.0, vref = VREF;
    real  out, idd, out_mismatch, idd_mismatch, out_noisy, idd_noisy, out_low, idd_low;

    acardet_seq seq (.clk(clk), .rst_n(rst_n), .en(en), .pd_n(pd_n), .ready(ready), .chop(chop));

    acardet_model dut (.pd_n(pd_n), .chop(chop), .rf_vrms(rf_vrms), .vref(vref), .out(out), .idd(idd));

    // a second copy with offset and detector-replica mismatch, which the zero subtraction must remove
    acardet_model #(.OFFSET(15e-3), .MISMATCH(4e-3)) dut_mismatch (
        .pd_n(pd_n), .chop(chop), .rf_vrms(rf_vrms), .vref(vref), .out(out_mismatch), .idd(idd_mismatch));

    // a third copy with reading noise at OUT
    acardet_model #(
        .GAIN(NOISY_GAIN), .LOADING(NOISY_LOADING), .ALPHA(NOISY_ALPHA), .N_SLOPE(NOISY_N_SLOPE),
        .TEMP_C(NOISY_TEMP_C), .OUT_NOISE(OUT_NOISE), .SEED(NOISE_SEED)
    ) dut_noisy (.pd_n(pd_n), .chop(chop), .rf_vrms(rf_vrms), .vref(vref), .out(out_noisy), .idd(idd_noisy));

    // a fourth copy whose own ceiling lies under the nominal ceiling's band
    acardet_model #(.OUT_MAX(LOW_CEILING)) dut_low (
        .pd_n(pd_n), .chop(chop), .rf_vrms(rf_vrms), .vref(vref), .out(out_low), .idd(idd_low));

    // clock
    always begin
        #(CLOCK_NS / 2);
        if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    task automatic start_clock();
        clock_on = 1'b1;
    endtask

    task automatic stop_clock();
        if (clk === 1'b1) @(negedge clk);
        clock_on = 1'b0;
    endtask

    int edges = 0;
    always @(posedge clk) edges++;

    // stimulus moves 5 ns after a rising edge, clear of the model's 10 ns steps
    task automatic after_edge();
        @(posedge clk);
        #5;
    endtask

    // bookkeeping
    `include "bench_cases.svh"
    `include "tester.svh"
    int unknown_count = 0, overlap_count = 0;

    // unknown outputs
    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // NaN and infinity both leave a NaN here
    function automatic bit finite(input real value);
        return value - value == 0.0;
    endfunction

    function automatic int unknown_outputs();
        return int'(!known(pd_n)) + int'(!known(ready)) + int'(!known(chop)) + int'(!finite(out))
            + int'(!finite(idd)) + int'(!finite(out_mismatch)) + int'(!finite(idd_mismatch))
            + int'(!finite(out_noisy)) + int'(!finite(idd_noisy)) + int'(!finite(out_low)) + int'(!finite(idd_low));
    endfunction

    // OUT of every copy every 10 ns, 3 ns after the model's step, and unknown outputs from the first reset on
    real window[WINDOW], window_mismatch[WINDOW], window_noisy[WINDOW], window_low[WINDOW];
    int  samples = 0;

    initial begin
        #3;
        forever begin
            window[samples % WINDOW] = out;
            window_mismatch[samples % WINDOW] = out_mismatch;
            window_noisy[samples % WINDOW] = out_noisy;
            window_low[samples % WINDOW] = out_low;
            samples++;
            if (reset_seen && unknown_outputs() > 0) begin
                if (unknown_count == 0)
                    $display("  at %.1f ns: first unknown output: pd_n %b ready %b chop %b out %g idd %g",
                        $realtime, pd_n, ready, chop, out, idd);
                unknown_count += unknown_outputs();
            end
            #10;
        end
    end

    function automatic real window_mean(input int copy);
        real sum = 0.0;
        for (int i = 0; i < WINDOW; i++)
            sum += (copy == LOW) ? window_low[i] : (copy == NOISY) ? window_noisy[i]
                 : (copy == MISMATCH) ? window_mismatch[i] : window[i];
        return sum / WINDOW;
    endfunction

    // ready high with pd_n low
    // Looked at 1 ps after every change, because within one time step the clear reaches pd_n before
    // it reaches ready.
    always @(ready or pd_n) begin
        #0.001;
        if (ready === 1'b1 && pd_n !== 1'b1) overlap_count++;
    end

    // bounded waits
    task automatic wait_ready(output bit seen);
        seen = 1'b0;
        for (int i = 0; i < (SETTLE + 20) * CLOCK_NS && !seen; i++) begin
            #1;
            seen = ready === 1'b1;
        end
    endtask

    task automatic next_chop_edge(output bit seen);
        logic previous;
        previous = chop;
        seen = 1'b0;
        for (int i = 0; i < 2 * PHASE * CLOCK_NS && !seen; i++) begin
            #1;
            seen = chop !== previous;
        end
    endtask

    // en from power-down, and ready SETTLE + 2 edges later through the synchroniser
    int phase_start;

    task automatic enable_and_settle();
        int start;
        bit seen;
        after_edge();
        en = 1'b1;
        start = edges;
        #1 expect_true(pd_n === 1'b1 && ready === 1'b0 && chop === 1'b0,
            $sformatf("pd_n ready chop %b%b%b 1 ns after en rose, not 100", pd_n, ready, chop));
        wait_ready(seen);
        expect_true(seen, "ready never rose");
        expect_true(edges - start == SETTLE + 2,
            $sformatf("ready %0d edges after en, not %0d", edges - start, SETTLE + 2));
        expect_true(chop === 1'b0, $sformatf("chop %b at ready, not 0", chop));
        expect_true(idd == dut.IDD_ON, $sformatf("idd %g A with the bias on", idd));
        phase_start = edges;
    endtask

    // the mean OUT over the last 1 us of the phase that ends at the next chop edge
    task automatic read_phase(input logic phase, output real value, output real value_mismatch);
        bit seen;
        expect_true(chop === phase, $sformatf("chop %b in the phase read as %b", chop, phase));
        next_chop_edge(seen);
        expect_true(seen, "no chop edge within two phases");
        expect_true(edges - phase_start == PHASE,
            $sformatf("phase of %0d edges, not %0d", edges - phase_start, PHASE));
        expect_true(ready === 1'b1, "ready low at the end of a phase");
        phase_start = edges;
        value = window_mean(PLAIN);
        value_mismatch = window_mean(MISMATCH);
    endtask

    // one reading's four states in every copy: the RF pair, then the zero pair, the RF changed at the chop edge
    real states[4][4];

    task automatic read_states(input real vrms);
        real value, value_mismatch;
        rf_vrms = vrms;
        for (int i = 0; i < 4; i++) begin
            read_phase(i[0], value, value_mismatch);
            states[PLAIN][i] = value;
            states[MISMATCH][i] = value_mismatch;
            states[NOISY][i] = window_mean(NOISY);
            states[LOW][i] = window_mean(LOW);
            if (i == 1) rf_vrms = 0.0;
        end
    endtask

    function automatic real copy_reading(input int copy);
        return state_reading(states[copy][0], states[copy][1], states[copy][2], states[copy][3]);
    endfunction

    function automatic bit copy_over_range(input int copy, input real out_min, input real out_max);
        return over_range(states[copy][0], states[copy][1], states[copy][2], states[copy][3], out_min, out_max, FLOOR_BAND, CEILING_BAND);
    endfunction

    function automatic bit copy_asymmetric(input int copy);
        return asymmetric(states[copy][0], states[copy][1], states[copy][2], states[copy][3], SYMMETRY_FRACTION,
                          SYMMETRY_ALLOWANCE);
    endfunction

    // power-down checks
    task automatic expect_off(input string what);
        expect_true(pd_n === 1'b0 && ready === 1'b0 && chop === 1'b0,
            $sformatf("%s: pd_n ready chop %b%b%b, not 000", what, pd_n, ready, chop));
    endtask

    // OUT at 2 and at 10 load time constants after the cut
    task automatic expect_decay(input real level);
        real ratio;
        expect_true(level > 0.1, $sformatf("OUT %g V before the power-down, too low to see it decay", level));
        #(2.0 * TAU_LOAD * 1e9);
        ratio = out / level;
        expect_true(ratio > $exp(-2.1) && ratio < $exp(-1.9),
            $sformatf("OUT at %g of its level 2 load time constants after power-down", ratio));
        #(8.0 * TAU_LOAD * 1e9);
        expect_true(out >= 0.0 && out < 1e-3 * level, $sformatf("OUT %g V after 10 load time constants", out));
        expect_true(idd == dut.IDD_OFF && idd_mismatch == dut_mismatch.IDD_OFF,
            $sformatf("idd %g A in power-down", idd));
    endtask

    task automatic power_down();
        after_edge();
        en = 1'b0;
        #2000;
    endtask

    // half the difference of a phase pair
    function automatic real half_difference(input real phase_a, input real phase_b);
        return (phase_a - phase_b) / 2.0;
    endfunction

    // reading from the diode law
    // The shift is n Vt ln of the mean of exp(v / n Vt) over a sampled RF cycle, not I0's series as in the
    // model, so a slip in either shows.
    function automatic real expected_reading(input real vrms, input real gain, input real loading,
                                             input real alpha, input real n_slope, input real temp_c);
        real nvt, peak, sum;
        nvt  = n_slope * BOLTZMANN * (temp_c + 273.15) / CHARGE;
        peak = alpha * $sqrt(2.0) * vrms;
        sum  = 0.0;
        for (int i = 0; i < CYCLE_POINTS; i++)
            sum += $exp(peak / nvt * $cos(2.0 * PI * (i + 0.5) / CYCLE_POINTS));
        return gain * loading * nvt * $ln(sum / CYCLE_POINTS);
    endfunction

    function automatic bit agrees(input real value, input real target, input real fraction);
        return target != 0.0 && value / target > 1.0 - fraction && value / target < 1.0 + fraction;
    endfunction

    real level, settled, rf_a, rf_b, zero_a, zero_b, expected, reading;
    real rf_a_mismatch, rf_b_mismatch, zero_a_mismatch, zero_b_mismatch, reading_mismatch, expected_mismatch;
    real levels[4], readings[4], nvt, gain_v2, k, deviation_db, peak;
    real noisy_readings[GROUPS * AVERAGES], sum, average, mean, sigma;
    real range_levels[3];
    int  start, stopped_at, overlaps_before;
    bit  seen, flag, flag_mismatch;

    initial begin
        // reset from power-up
        begin_case("reset from unknown inputs and clock: every output known and cleared");
        #3 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1 expect_off("rst_n low, en and clock unknown");
        #20 expect_true(idd == dut.IDD_OFF, $sformatf("idd %g A under reset", idd));
        start_clock();
        repeat (10) @(posedge clk);
        #1 expect_off("rst_n low, clock running");
        #4 en = 1'b0;
        #20 rst_n = 1'b1;
        for (int n = 0; n < SETTLE + 20; n++) begin
            @(posedge clk);
            #1 expect_off("en low after the reset");
        end
        expect_true(out == 0.0, $sformatf("OUT %g V with the bias never on", out));
        end_case();

        // tester's procedure
        begin_case("tester's procedure at 30 mVrms: zero-subtracted reading positive, within 2% of n Vt ln I0");
        rf_vrms = 0.030;
        enable_and_settle();
        settled = out;
        read_phase(1'b0, rf_a, rf_a_mismatch);
        read_phase(1'b1, rf_b, rf_b_mismatch);
        rf_vrms = 0.0;
        read_phase(1'b0, zero_a, zero_a_mismatch);
        read_phase(1'b1, zero_b, zero_b_mismatch);

        reading = state_reading(rf_a, rf_b, zero_a, zero_b);
        expected = expected_reading(0.030, dut.GAIN, dut.LOADING, dut.ALPHA, dut.N_SLOPE, dut.TEMP_C);
        $display("  reading %.4f mV, expected %.4f mV", reading * 1e3, expected * 1e3);
        expect_true(reading > 0.0 && agrees(reading, expected, 0.02),
            $sformatf("reading %g V against %g V", reading, expected));
        expect_true(settled - rf_a < 0.02 * (rf_a - zero_a) && rf_a - settled < 0.02 * (rf_a - zero_a),
            $sformatf("OUT %g V at ready, %g V read in the first phase", settled, rf_a));

        reading_mismatch = state_reading(rf_a_mismatch, rf_b_mismatch, zero_a_mismatch, zero_b_mismatch);
        expected_mismatch = expected_reading(0.030, dut_mismatch.GAIN, dut_mismatch.LOADING,
            dut_mismatch.ALPHA, dut_mismatch.N_SLOPE, dut_mismatch.TEMP_C);
        expect_true(agrees(reading_mismatch, expected_mismatch, 0.02),
            $sformatf("reading with mismatch %g V against %g V", reading_mismatch, expected_mismatch));
        expect_true(agrees(half_difference(zero_a_mismatch, zero_b_mismatch),
                           dut_mismatch.GAIN * dut_mismatch.MISMATCH, 0.02),
            $sformatf("zero half-difference %g V", half_difference(zero_a_mismatch, zero_b_mismatch)));
        expect_true((zero_a_mismatch + zero_b_mismatch) / 2.0 - (VREF + dut_mismatch.OFFSET) < 1e-3
                    && (VREF + dut_mismatch.OFFSET) - (zero_a_mismatch + zero_b_mismatch) / 2.0 < 1e-3,
            $sformatf("zero mean %g V", (zero_a_mismatch + zero_b_mismatch) / 2.0));
        end_case();

        // gain test
        begin_case("gain test at 5, 10, 20 and 30 mVrms: within 0.5 dB of k Vrms^2, exponent 2");
        power_down();
        rf_vrms = 0.0;
        enable_and_settle();
        read_phase(1'b0, zero_a, zero_a_mismatch);
        read_phase(1'b1, zero_b, zero_b_mismatch);
        levels = '{5e-3, 10e-3, 20e-3, 30e-3};
        for (int i = 0; i < 4; i++) begin
            rf_vrms = levels[i];
            read_phase(1'b0, rf_a, rf_a_mismatch);
            read_phase(1'b1, rf_b, rf_b_mismatch);
            readings[i] = state_reading(rf_a, rf_b, zero_a, zero_b);
        end
        rf_vrms = 0.0;

        // small-signal conversion gain and its reading, 10 gain_v2 Vrms^2
        nvt = dut.N_SLOPE * BOLTZMANN * (dut.TEMP_C + 273.15) / CHARGE;
        gain_v2 = dut.GAIN / 10.0 * dut.LOADING * dut.ALPHA * dut.ALPHA / (2.0 * nvt);
        k = 10.0 * gain_v2;
        for (int i = 0; i < 4; i++) begin
            if (readings[i] > 0.0) begin
                deviation_db = 10.0 * $log10(readings[i] / (k * levels[i] * levels[i]));
                $display("  %2.0f mVrms: reading %.4f mV, %.3f dB from k Vrms^2", levels[i] * 1e3, readings[i] * 1e3,
                    deviation_db);
                expect_true(deviation_db > -0.5 && deviation_db < 0.5,
                    $sformatf("%.3f dB from k Vrms^2 at %g mVrms", deviation_db, levels[i] * 1e3));
            end else begin
                $display("  %2.0f mVrms: reading %.4f mV", levels[i] * 1e3, readings[i] * 1e3);
                expect_true(1'b0, $sformatf("reading %g V at %g mVrms, not positive", readings[i], levels[i] * 1e3));
            end
        end
        expect_true(readings[1] > 3.8 * readings[0] && readings[1] < 4.2 * readings[0],
            $sformatf("10 and 5 mVrms readings in a ratio of %g, not about 4", readings[1] / readings[0]));
        end_case();

        // power-down in the settle count
        begin_case("power-down in the settle count: cleared at once, OUT decays through its load, full count again");
        power_down();
        rf_vrms = 0.030;
        after_edge();
        en = 1'b1;
        repeat (SETTLE / 2) @(posedge clk);
        #5 level = out;
        en = 1'b0;
        #1 expect_off("1 ns after en fell in the settle count");
        expect_decay(level);
        enable_and_settle();
        end_case();

        // power-down in a phase
        begin_case("power-down in a phase: cleared at once, OUT decays through its load, full count and phase 0 again");
        read_phase(1'b0, rf_a, rf_a_mismatch);
        repeat (PHASE / 2) @(posedge clk);
        #5 expect_true(chop === 1'b1, $sformatf("chop %b in the second phase", chop));
        level = out;
        en = 1'b0;
        #1 expect_off("1 ns after en fell in a phase");
        expect_decay(level);
        enable_and_settle();
        read_phase(1'b0, rf_a, rf_a_mismatch);
        end_case();

        // en glitches
        begin_case("half-clock en pulse over an edge from power-down: ready never rises, OUT stays at 0");
        power_down();
        after_edge();
        #10 en = 1'b1;
        #1 expect_true(pd_n === 1'b1, "pd_n not high during the pulse");
        #9 en = 1'b0;
        #1 expect_off("1 ns after the pulse");
        peak = 0.0;
        for (int n = 0; n < SETTLE + 20; n++) begin
            @(posedge clk);
            #1 expect_off("en low after the pulse");
            if (out > peak) peak = out;
        end
        expect_true(peak < 1e-3, $sformatf("OUT reached %g V after the pulse", peak));
        expect_true(idd == dut.IDD_OFF, $sformatf("idd %g A after the pulse", idd));
        end_case();

        begin_case("half-clock en drop while ready: ready never high with pd_n low, the count restarts");
        overlaps_before = overlap_count;
        enable_and_settle();
        repeat (PHASE + 20) @(posedge clk);
        #5 expect_true(ready === 1'b1 && chop === 1'b1, $sformatf("ready chop %b%b before the drop", ready, chop));
        en = 1'b0;
        #1 expect_off("during the drop");
        #9 en = 1'b1;
        start = edges;
        #1 expect_true(pd_n === 1'b1 && ready === 1'b0 && chop === 1'b0,
            $sformatf("pd_n ready chop %b%b%b after the drop, not 100", pd_n, ready, chop));
        wait_ready(seen);
        expect_true(seen && edges - start == SETTLE + 2,
            $sformatf("ready %0d edges after the drop, not %0d", edges - start, SETTLE + 2));
        expect_true(overlap_count == overlaps_before, "ready high with pd_n low");
        end_case();

        // stopped clock
        begin_case("clock stopped, en dropped: every output cleared without an edge, no count until the clock runs");
        repeat (PHASE + 20) @(posedge clk);
        stop_clock();
        stopped_at = edges;
        expect_true(ready === 1'b1 && chop === 1'b1, $sformatf("ready chop %b%b before the drop", ready, chop));
        #5 level = out;
        en = 1'b0;
        #1 expect_off("1 ns after en fell, clock stopped");
        expect_decay(level);
        for (int i = 0; i < 10; i++) #100 expect_off("en low, clock stopped");
        en = 1'b1;
        #1 expect_true(pd_n === 1'b1 && ready === 1'b0 && chop === 1'b0,
            $sformatf("pd_n ready chop %b%b%b after en rose, clock stopped", pd_n, ready, chop));
        for (int i = 0; i < 10; i++) #100 expect_true(ready === 1'b0, "ready rose with the clock stopped");
        expect_true(edges == stopped_at, "a clock edge while stopped");
        start = edges;
        start_clock();
        wait_ready(seen);
        expect_true(seen && edges - start == SETTLE + 2,
            $sformatf("ready %0d edges after the clock's restart, not %0d", edges - start, SETTLE + 2));
        end_case();

        // reset in a phase
        begin_case("reset in a phase: every output cleared at once, the count restarts on release");
        repeat (PHASE + 20) @(posedge clk);
        #5 expect_true(ready === 1'b1 && chop === 1'b1, $sformatf("ready chop %b%b before the reset", ready, chop));
        level = out;
        rst_n = 1'b0;
        #1 expect_off("1 ns after rst_n fell");
        expect_decay(level);
        after_edge();
        rst_n = 1'b1;
        start = edges;
        wait_ready(seen);
        expect_true(seen && edges - start == SETTLE + 2,
            $sformatf("ready %0d edges after the reset's release, not %0d", edges - start, SETTLE + 2));
        expect_true(chop === 1'b0, $sformatf("chop %b at ready after the reset", chop));
        end_case();

        // reading noise
        begin_case("averaged reading at 5 mVrms with reading noise: every average within 1 dB, one reading's sigma within 15%");
        power_down();
        rf_vrms = 5e-3;
        enable_and_settle();
        for (int g = 0; g < GROUPS; g++) begin
            sum = 0.0;
            for (int n = 0; n < AVERAGES; n++) begin
                read_states(5e-3);
                noisy_readings[g * AVERAGES + n] = copy_reading(NOISY);
                sum += copy_reading(NOISY);
                expect_true(agrees(copy_reading(PLAIN), NOISELESS_5MV, 0.02),
                    $sformatf("noiseless copy's reading %g V against %g V", copy_reading(PLAIN), NOISELESS_5MV));
            end
            average = sum / AVERAGES;
            if (average > 0.0) begin
                deviation_db = 10.0 * $log10(average / NOISELESS_5MV);
                $display("  average %0d of %0d readings: %.4f mV, %.3f dB from the noiseless %.4f mV", g + 1, AVERAGES,
                    average * 1e3, deviation_db, NOISELESS_5MV * 1e3);
                expect_true(deviation_db > -1.0 && deviation_db < 1.0,
                    $sformatf("average %0d %.3f dB from the noiseless reading", g + 1, deviation_db));
            end else begin
                $display("  average %0d of %0d readings: %.4f mV", g + 1, AVERAGES, average * 1e3);
                expect_true(1'b0, $sformatf("average %0d %g V, not positive", g + 1, average));
            end
        end

        // sample sigma of the single readings
        mean = 0.0;
        for (int i = 0; i < GROUPS * AVERAGES; i++) mean += noisy_readings[i] / (GROUPS * AVERAGES);
        sum = 0.0;
        for (int i = 0; i < GROUPS * AVERAGES; i++) sum += (noisy_readings[i] - mean) ** 2;
        sigma = $sqrt(sum / (GROUPS * AVERAGES - 1));
        $display("  sample sigma of %0d readings: %.4f mV, %.3f of the noiseless reading, set to %.2f", GROUPS * AVERAGES,
            sigma * 1e3, sigma / NOISELESS_5MV, SIGMA_RATIO);
        expect_true(agrees(sigma, SIGMA_RATIO * NOISELESS_5MV, 0.15),
            $sformatf("sample sigma %g V against %g V", sigma, SIGMA_RATIO * NOISELESS_5MV));
        end_case();

        // over range
        begin_case("over range: flagged at 100 mVrms and 1 Vrms, not at 30 mVrms, with bands of 0.05 V and 0.12 V");
        range_levels = '{30e-3, 100e-3, 1.0};
        for (int i = 0; i < 3; i++) begin
            read_states(range_levels[i]);
            flag = copy_over_range(PLAIN, dut.OUT_MIN, dut.OUT_MAX);
            flag_mismatch = copy_over_range(MISMATCH, dut_mismatch.OUT_MIN, dut_mismatch.OUT_MAX);
            $display("  %4.0f mVrms: states %.4f %.4f %.4f %.4f V, reading %.2f mV, over_range %0d, mismatch copy %0d",
                range_levels[i] * 1e3, states[PLAIN][0], states[PLAIN][1], states[PLAIN][2], states[PLAIN][3],
                copy_reading(PLAIN) * 1e3, flag, flag_mismatch);
            expect_true(flag == (i > 0) && flag_mismatch == (i > 0),
                $sformatf("over_range %0d, mismatch copy %0d at %g mVrms", flag, flag_mismatch, range_levels[i] * 1e3));
        end
        rf_vrms = 0.0;
        end_case();

        begin_case("symmetry: a part clipping at its own ceiling under the band flagged at 50 mVrms, no copy at 30 mVrms");
        read_states(30e-3);
        expect_true(!copy_asymmetric(PLAIN) && !copy_asymmetric(MISMATCH) && !copy_asymmetric(LOW),
            $sformatf("asymmetric at 30 mVrms: plain %0d, mismatch %0d, low ceiling %0d", copy_asymmetric(PLAIN),
                copy_asymmetric(MISMATCH), copy_asymmetric(LOW)));
        read_states(50e-3);
        $display("  50 mVrms, low ceiling: states %.4f %.4f %.4f %.4f V, reading %.2f mV, sum of steps %.2f mV",
            states[LOW][0], states[LOW][1], states[LOW][2], states[LOW][3], copy_reading(LOW) * 1e3,
            symmetry_sum(states[LOW][0], states[LOW][1], states[LOW][2], states[LOW][3]) * 1e3);
        expect_true(!copy_over_range(LOW, dut.OUT_MIN, dut.OUT_MAX), "the bands flag the low ceiling at 50 mVrms");
        expect_true(copy_asymmetric(LOW), "the symmetry test misses the low ceiling at 50 mVrms");
        expect_true(!copy_asymmetric(MISMATCH), "the symmetry test flags the mismatch copy at 50 mVrms");
        rf_vrms = 0.0;
        end_case();

        begin_case("ready never high with pd_n low over the whole run");
        expect_true(overlap_count == 0, $sformatf("%0d times", overlap_count));
        end_case();

        print_counts(unknown_count);
        $finish;
    end

    // a bench that hangs ends here, without counts
    initial begin
        #(TIME_LIMIT_NS);
        $display("Error: the bench did not finish within %0d us", TIME_LIMIT_NS / 1000);
        $fatal(1);
    end

endmodule
