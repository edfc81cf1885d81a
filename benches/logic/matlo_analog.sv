`timescale 1ns / 1ps

module matlo_analog (
    input  logic       en,
    input  logic       bias_en,
    input  logic       run,
    input  logic [7:0] sel,
    output logic       vin_ok,
    output logic       pg_cmp
);

    localparam real TARGET = 1.2;
    localparam real STEP_NS = 10.0;

    // vin-good detector
    localparam real VIN_RISE = 1.35;
    localparam real VIN_FALL = 1.32;
    localparam real VGOOD_START_NS = 3000.0;

    // power-good comparator on the fixed tap, hysteresis referred to VOUT
    localparam real PG_RISE = 0.97 * TARGET;
    localparam real PG_FALL = PG_RISE - 0.005;

    // discharge through 0.7 kOhm, divider alone, loop settling after the slew
    localparam real DISCHARGE_NS = 160.0;
    localparam real DIVIDER_NS = 20000.0;
    localparam real SETTLE_NS = 1000.0;

    real vin = 1.8;
    real vout = 0.0;
    real dip = 0.0;
    real error_pct = 0.0;
    real slew = 0.1;
    real vgood_ns = 0.0;
    logic frozen = 1'b0;
    logic tap_valid;
    real target_now;

    initial begin
        vin_ok = 1'b0;
        pg_cmp = 1'b0;
    end

    // output that the selected tap regulates to, for a sample with its own error
    function automatic real regulated(input logic [7:0] code);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (code == 8'b1 << bit_index)
                return TARGET * (1.0 + error_pct / 100.0) * (1.0 + (bit_index - 4) / 100.0);
        return -1.0;
    endfunction

    // discharged, held by the clamp, slewing, then settling
    function automatic real vout_next();
        if (bias_en !== 1'b1 || !vin_ok)
            return vout - vout * STEP_NS / DISCHARGE_NS;
        if (run !== 1'b1 || !tap_valid)
            return vout - vout * STEP_NS / DIVIDER_NS;
        if (target_now - vout > slew * SETTLE_NS / 1000.0)
            return vout + slew * STEP_NS / 1000.0;
        return vout + (target_now - vout) * STEP_NS / SETTLE_NS;
    endfunction

    function automatic real sensed();
        return vout - dip;
    endfunction

    // Steps are offset by 3 ns, so the model never changes an input on a clock edge.
    initial begin
        #3;
        forever begin
            #(STEP_NS);

            if (en === 1'b1 && (vin > VIN_RISE || (vin_ok && vin > VIN_FALL)))
                vgood_ns = vgood_ns + STEP_NS;
            else
                vgood_ns = 0.0;
            vin_ok = vgood_ns >= VGOOD_START_NS;

            target_now = regulated(sel);
            tap_valid = target_now > 0.0;
            if (!frozen)
                vout = vout_next();

            if (bias_en !== 1'b1 || !vin_ok)
                pg_cmp = 1'b0;
            else if (sensed() > PG_RISE)
                pg_cmp = 1'b1;
            else if (sensed() < PG_FALL)
                pg_cmp = 1'b0;
        end
    end

    // load step that pulls VOUT down by depth volts for a time
    task automatic droop(input real depth, input real duration_ns);
        dip = depth;
        #(duration_ns);
        dip = 0.0;
    endtask

endmodule
