// ============================================================================
// wetick_model_comp.sv  comparator with slope-dependent delay and hysteresis
// ============================================================================

`timescale 1ns / 1fs

module wetick_model_comp (
    input  real  vin,
    input  real  threshold_v,
    input  real  hysteresis_mv,
    input  real  rise_d0_ns,
    input  real  rise_k,
    input  real  fall_d0_ns,
    input  real  fall_k,
    input  logic sample,
    output logic out
);

    logic decided;
    logic armed;
    real  last_v;
    real  last_ns;

    initial begin
        out     = 1'b0;
        decided = 1'b0;
        armed   = 1'b1;
        last_v  = 0.0;
        last_ns = 0.0;
    end

    // Delay from the tap crossing at slope S in mV/us
    // A vin step (two values at one time) has an infinite slope.
    function automatic real delay_ns(input logic rising, input real slope_mv_us);
        real k;
        k = rising ? rise_k : fall_k;
        if (slope_mv_us <= 0.0)
            return rising ? rise_d0_ns : fall_d0_ns;
        return (rising ? rise_d0_ns : fall_d0_ns) + k / slope_mv_us;
    endfunction

    // Crossing found between two samples of vin
    // vin crosses once it lies beyond the threshold, so an input that starts
    // on the threshold still crosses when it leaves it. The crossing time
    // is interpolated between the samples, and the output changes at that
    // time plus the delay. A toggle of sample marks a sample whose value
    // did not change, such as the end of a hold, so that the next
    // interpolation starts there. The delay already holds the
    // comparator's offset, so only the threshold_v input moves the trip
    // point.
    always @(vin or threshold_v or sample) begin
        real now;
        real cross_ns;
        real slope;
        real when;
        now = $realtime;

        // Settling at time 0 makes no event
        if (now == 0.0) begin
            decided = (vin > threshold_v);
            out     = decided;
            armed   = 1'b1;
        end else begin
            if (armed && ((!decided && last_v <= threshold_v && vin > threshold_v)
                          || (decided && last_v >= threshold_v && vin < threshold_v))) begin
                if (now > last_ns) begin
                    cross_ns = last_ns + (threshold_v - last_v) / (vin - last_v) * (now - last_ns);
                    slope    = ((vin > last_v) ? vin - last_v : last_v - vin) / (now - last_ns) * 1.0e6;
                end else begin
                    cross_ns = now;
                    slope    = 0.0;
                end
                decided = !decided;
                armed   = 1'b0;
                when    = cross_ns + delay_ns(decided, slope);
                if (when < now)
                    $fatal(1, "comparator at %0.4f V: delay ends %0.3f ns before the crossing was seen",
                           threshold_v, now - when);
                out <= #(when - now) decided;
            end

            // Re-arming past half the hysteresis on the far side
            if (decided && vin > threshold_v + 0.5e-3 * hysteresis_mv) armed = 1'b1;
            if (!decided && vin < threshold_v - 0.5e-3 * hysteresis_mv) armed = 1'b1;
        end
        last_v  = vin;
        last_ns = now;
    end

endmodule
