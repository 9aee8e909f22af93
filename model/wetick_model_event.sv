// ============================================================================
// wetick_model_event.sv  pulse generators, OR tree and encoder
// ============================================================================

`timescale 1ns / 1fs

module wetick_model_event (
    input  logic [7:1] comp,
    input  real        evt_ns,
    input  real        evt_width_ns,
    output logic       hit,
    output logic       evt,
    output logic [2:0] level,
    output logic       dir
);

    logic [7:1] last;

    initial begin
        hit   = 1'b0;
        evt   = 1'b0;
        level = 3'd0;
        dir   = 1'b0;
        last  = 7'd0;
    end

    // Crossing to hit, level, dir and evt
    // The comparator delay ends at hit rising. hit stays high until evt
    // falls. A second crossing inside that time only moves level and dir.
    always @(comp) begin
        logic [7:1] changed;
        changed = comp ^ last;
        last    = comp;
        if ($realtime > 0.0 && changed != 7'd0) begin
            for (int index = 1; index <= 7; index++)
                if (changed[index]) begin
                    level = 3'(index);
                    dir   = comp[index];
                end
            hit = 1'b1;
            hit <= #(evt_ns + evt_width_ns) 1'b0;
            evt <= #(evt_ns) 1'b1;
            evt <= #(evt_ns + evt_width_ns) 1'b0;
        end
    end

endmodule
