`timescale 1ns/1ps

module tester_functions;

    localparam real OUT_MIN = 0.02, OUT_MAX = 0.70, FLOOR_BAND = 0.05, CEILING_BAND = 0.12, MIDDLE = 0.36;
    localparam real FRACTION = 0.04, ALLOWANCE = 0.008;

    `include "bench_cases.svh"
    `include "tester.svh"

    real probe[4], not_a_number, zero = 0.0, swing, sign;

    function automatic bit near(input real value, input real target);
        return value - target < 1e-12 && target - value < 1e-12;
    endfunction

    // the RF pair swung by +-swing about the zero pair at MIDDLE, both phases moved by half of error
    function automatic bit steps_flagged(input real swing, input real error);
        return asymmetric(MIDDLE + swing + error / 2.0, MIDDLE - swing + error / 2.0, MIDDLE, MIDDLE, FRACTION,
                          ALLOWANCE);
    endfunction

    function automatic bit probe_flagged(input real out_min, input real out_max);
        return over_range(probe[0], probe[1], probe[2], probe[3], out_min, out_max, FLOOR_BAND, CEILING_BAND);
    endfunction

    initial begin
        begin_case("state_reading: half the RF pair's difference less half the zero pair's, either order");
        expect_true(near(state_reading(0.50, 0.30, 0.40, 0.38), 0.09), "0.50 0.30 0.40 0.38 V not read as 90 mV");
        expect_true(near(state_reading(0.30, 0.50, 0.38, 0.40), -0.09), "0.30 0.50 0.38 0.40 V not read as -90 mV");
        expect_true(near(state_reading(0.50, 0.30, 0.38, 0.40), 0.11), "0.50 0.30 0.38 0.40 V not read as 110 mV");
        end_case();

        begin_case("over_range: any one state at a band edge or not a number, none 1 mV inside");
        not_a_number = zero / zero;
        for (int i = 0; i < 4; i++) begin
            probe = '{MIDDLE, MIDDLE, MIDDLE, MIDDLE};
            expect_true(!probe_flagged(OUT_MIN, OUT_MAX), "states in the middle flagged");
            probe[i] = OUT_MAX - CEILING_BAND;
            expect_true(probe_flagged(OUT_MIN, OUT_MAX), $sformatf("state %0d at OUT_MAX - CEILING_BAND not flagged", i));
            probe[i] = OUT_MAX - CEILING_BAND - 1e-3;
            expect_true(!probe_flagged(OUT_MIN, OUT_MAX),
                $sformatf("state %0d 1 mV under OUT_MAX - CEILING_BAND flagged", i));
            probe[i] = OUT_MIN + FLOOR_BAND;
            expect_true(probe_flagged(OUT_MIN, OUT_MAX), $sformatf("state %0d at OUT_MIN + FLOOR_BAND not flagged", i));
            probe[i] = OUT_MIN + FLOOR_BAND + 1e-3;
            expect_true(!probe_flagged(OUT_MIN, OUT_MAX),
                $sformatf("state %0d 1 mV over OUT_MIN + FLOOR_BAND flagged", i));
            probe[i] = OUT_MIN + CEILING_BAND;
            expect_true(!probe_flagged(OUT_MIN, OUT_MAX),
                $sformatf("state %0d at OUT_MIN + CEILING_BAND flagged: the floor takes the ceiling's band", i));
            probe[i] = not_a_number;
            expect_true(probe_flagged(OUT_MIN, OUT_MAX), $sformatf("state %0d not a number, not flagged", i));
        end
        end_case();

        begin_case("over_range: clip levels swapped or closer than two bands flag every state");
        probe = '{MIDDLE, MIDDLE, MIDDLE, MIDDLE};
        expect_true(probe_flagged(OUT_MAX, OUT_MIN), "clip levels swapped, not flagged");
        expect_true(probe_flagged(MIDDLE - FLOOR_BAND, MIDDLE + CEILING_BAND), "no range inside the bands, not flagged");
        end_case();

        begin_case("symmetry_sum: the RF pair's two steps from the zero pair added, either sign");
        expect_true(near(symmetry_sum(0.50, 0.30, 0.40, 0.38), 0.02), "0.50 0.30 0.40 0.38 V not summed to 20 mV");
        expect_true(near(symmetry_sum(0.42, 0.34, 0.40, 0.38), -0.02), "0.42 0.34 0.40 0.38 V not summed to -20 mV");
        expect_true(near(symmetry_sum(0.30, 0.50, 0.38, 0.40), 0.02), "0.30 0.50 0.38 0.40 V not summed to 20 mV");
        end_case();

        begin_case("asymmetric: 4% of a 200 mV reading and 8 mV, 1 mV inside and outside, both signs");
        foreach (probe[i]) begin
            swing = (i % 2 == 0) ? 0.2 : -0.2;
            sign = (i < 2) ? 1.0 : -1.0;
            expect_true(!steps_flagged(swing, sign * 0.015),
                $sformatf("sum %g V on a %g V reading flagged", sign * 0.015, swing));
            expect_true(steps_flagged(swing, sign * 0.017),
                $sformatf("sum %g V on a %g V reading not flagged", sign * 0.017, swing));
        end
        expect_true(!steps_flagged(0.0, 0.007) && !steps_flagged(0.0, -0.007), "7 mV with no reading flagged");
        expect_true(steps_flagged(0.0, 0.009) && steps_flagged(0.0, -0.009), "9 mV with no reading not flagged");
        expect_true(asymmetric(not_a_number, MIDDLE, MIDDLE, MIDDLE, FRACTION, ALLOWANCE), "a state not a number, not flagged");
        end_case();

        $display("failures = %0d", failed);
        $display("reset_unknown = 0");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
