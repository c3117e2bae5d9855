// the tester's reading from V1a, V1b (RF on) and V0a, V0b (RF off), each the mean of a phase's last 1 us
function automatic real state_reading(input real v1a, input real v1b, input real v0a, input real v0b);
    return (v1a - v1b) / 2.0 - (v0a - v0b) / 2.0;
endfunction

// a state within its band of the floor or of the ceiling
// Written as "not inside the range", so a NaN state is flagged as well.
function automatic bit near_clip(input real value, input real out_min, input real out_max, input real floor_band,
                                 input real ceiling_band);
    return !(value > out_min + floor_band && value < out_max - ceiling_band);
endfunction

function automatic bit over_range(input real v1a, input real v1b, input real v0a, input real v0b,
                                  input real out_min, input real out_max, input real floor_band,
                                  input real ceiling_band);
    return near_clip(v1a, out_min, out_max, floor_band, ceiling_band)
        || near_clip(v1b, out_min, out_max, floor_band, ceiling_band)
        || near_clip(v0a, out_min, out_max, floor_band, ceiling_band)
        || near_clip(v0b, out_min, out_max, floor_band, ceiling_band);
endfunction

// the RF pair's steps from the zero pair, equal and opposite in a linear part
function automatic real symmetry_sum(input real v1a, input real v1b, input real v0a, input real v0b);
    return (v1a - v0a) + (v1b - v0b);
endfunction

// the steps unequal by more than a fraction of the reading and an allowance for the reading's noise
// Written as "not within the limit", so a NaN state is flagged as well.
function automatic bit asymmetric(input real v1a, input real v1b, input real v0a, input real v0b,
                                  input real fraction, input real allowance);
    real sum, value;
    sum = symmetry_sum(v1a, v1b, v0a, v0b);
    value = state_reading(v1a, v1b, v0a, v0b);
    return !((sum < 0.0 ? -sum : sum) <= fraction * (value < 0.0 ? -value : value) + allowance);
endfunction
