`timescale 1ns / 1ps

module matlo_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       vin_ok,
    input  logic       pg_cmp,
    input  logic [2:0] trim,
    output logic       bias_en,
    output logic       run,
    output logic [7:0] sel,
    output logic       pgood,
    output logic       ph1,
    output logic       ph2,
    output logic       filt
);

    localparam int BIAS_CYCLES = 4;
    localparam int SETTLE_CYCLES = 28;
    localparam int PHASE_CYCLES = 800;

    logic       arst_n;
    logic [1:0] rst_sync;
    logic       rst_n;
    logic [1:0] pg_sync;
    logic       pg_last;
    logic       pg_ok;
    logic       droop;
    logic [1:0] droop_sync;
    logic       droop_set_n;
    logic       good;
    logic       good_set;
    logic       good_clr_n;
    logic       armed;
    logic [5:0] count;
    logic       count_done;
    logic       restart;
    logic [$clog2(PHASE_CYCLES)-1:0] phase_count;

    // reset synchroniser
    assign arst_n = en & vin_ok;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};

    assign rst_n = rst_sync[1];

    // pg_cmp synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pg_sync <= 2'b00;
            pg_last <= 1'b0;
        end else begin
            pg_sync <= {pg_sync[0], pg_cmp};
            pg_last <= pg_sync[1];
        end

    assign pg_ok = pg_sync[1] & pg_last;

    // droop capture
    // Every low of pg_cmp sets droop, which clears only once it has passed the synchroniser,
    // so droop still holds the D input of good low when the clear of good is released.
    // The clear of droop and the restart of the count come from droop_sync at the same edge,
    // so a droop that ends in the recovery window of that edge is covered by that restart.
    assign droop_set_n = rst_n & pg_cmp;

    always_ff @(posedge clk or negedge droop_set_n)
        if (!droop_set_n)
            droop <= 1'b1;
        else
            droop <= droop & ~droop_sync[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            droop_sync <= 2'b00;
        else
            droop_sync <= {droop_sync[0], droop};

    // bias, run and settling count
    assign count_done = count == 6'(SETTLE_CYCLES);
    assign restart = armed & droop_sync[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bias_en <= 1'b0;
            run <= 1'b0;
            count <= '0;
        end else if (!bias_en) begin
            bias_en <= 1'b1;
        end else if (!run) begin
            if (count == 6'(BIAS_CYCLES - 1)) begin
                run <= 1'b1;
                count <= '0;
            end else begin
                count <= count + 1'b1;
            end
        end else if (restart) begin
            count <= '0;
        end else if (!count_done) begin
            count <= count + 1'b1;
        end

    // good flag
    // Lows of pg_cmp before the first good are part of the start-up ramp, so only
    // droops after it restart the count. armed sets on the same edge as good, because a
    // droop within the next clock clears good before armed could sample it.
    assign good_clr_n = rst_n & pg_cmp;
    assign good_set = ~droop & run & count_done & pg_ok;

    always_ff @(posedge clk or negedge good_clr_n)
        if (!good_clr_n)
            good <= 1'b0;
        else
            good <= good_set | (good & ~droop);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            armed <= 1'b0;
        else
            armed <= armed | good_set;

    assign pgood = good & pg_cmp;

    // trim decode
    // The code is taken once, on the edge that enters BIAS, and held until reset, so a
    // change of TRIM while running cannot move the target.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sel <= '0;
        else if (!bias_en)
            sel <= 8'b1 << trim;

    // filter phases
    // The phases share the clear of the good flag, which opens S1 and S2 on a droop even with
    // the clock stopped. The count rests at zero while the flag is low, and the first PH1 comes
    // one clock after FILT rises.
    assign filt = good;

    always_ff @(posedge clk or negedge good_clr_n)
        if (!good_clr_n) begin
            phase_count <= '0;
            ph1 <= 1'b0;
            ph2 <= 1'b0;
        end else begin
            ph1 <= good && phase_count == 0;
            ph2 <= good && phase_count == 2;
            if (!good || phase_count == PHASE_CYCLES - 1)
                phase_count <= '0;
            else
                phase_count <= phase_count + 1'b1;
        end

endmodule
