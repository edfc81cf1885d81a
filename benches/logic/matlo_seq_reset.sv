`timescale 1ns / 1ps

module matlo_seq_reset;

    localparam real PERIOD = 1000.0;
    localparam real IN_RANGE_NS = 10000.0;
    localparam real CHECK_FROM_NS = IN_RANGE_NS + 1.0;
    localparam real END_NS = 120000.0;

    // DVDD ramps from 0 to 1.2 V in 20 us and reaches the cells' working range at 10 us. Below
    // that no input of the sequencer has a level. The VIN-good detector holds VIN_OK low until
    // DVDD is in range and VIN has been seen good.
    logic       clk = 1'bx;
    logic [2:0] trim = 3'bx;
    logic       vin_good = 1'bx;
    logic [1:0] en = 2'bxx;
    logic [1:0] vin_ok = 2'bxx;
    logic [1:0] pg_cmp = 2'bxx;
    logic [1:0] bias_en;
    logic [1:0] run;
    logic [7:0] sel [2];
    logic [1:0] pgood;
    logic [1:0] ph1;
    logic [1:0] ph2;
    logic [1:0] filt;

    int unknown_outputs = 0;
    logic [13:0] unknown [2] = '{14'b0, 14'b0};
    logic [1:0] pgood_seen = 2'b00;
    logic [1:0] ph1_seen = 2'b00;
    logic [13:0] outputs;
    string level;

    // scenario 0 with EN low through the ramp, scenario 1 with EN high
    for (genvar scenario = 0; scenario < 2; scenario++) begin : ramp
        matlo_seq dut (
            .clk, .en(en[scenario]), .vin_ok(vin_ok[scenario]), .pg_cmp(pg_cmp[scenario]), .trim,
            .bias_en(bias_en[scenario]), .run(run[scenario]), .sel(sel[scenario]), .pgood(pgood[scenario]),
            .ph1(ph1[scenario]), .ph2(ph2[scenario]), .filt(filt[scenario])
        );

        // detector enabled by EN, 3 us start-up
        always @(en[scenario] or vin_good)
            if (en[scenario] === 1'b1 && vin_good === 1'b1) begin
                #3000;
                vin_ok[scenario] = en[scenario] & vin_good;
            end else begin
                vin_ok[scenario] = en[scenario] & vin_good;
            end

        // comparator 15 us after RUN, low while the bias is off
        always @(run[scenario] or bias_en[scenario]) begin
            if (run[scenario] === 1'b1) begin
                #15000;
                pg_cmp[scenario] = run[scenario];
            end else if (bias_en[scenario] !== 1'b1 && $realtime >= IN_RANGE_NS) begin
                pg_cmp[scenario] = 1'b0;
            end
        end

        always @(posedge pgood[scenario])
            pgood_seen[scenario] = 1'b1;

        always @(posedge ph1[scenario])
            ph1_seen[scenario] = 1'b1;
    end

    initial begin
        #(IN_RANGE_NS);
        en = 2'b10;
        vin_good = 1'b0;
        pg_cmp = 2'b00;
        trim = 3'd4;
        clk = 1'b0;
        forever begin
            #(PERIOD / 2);
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
        end
    end

    // VIN seen good after the ramp, EN of scenario 0 raised later, both EN lowered at the end
    initial begin
        #(IN_RANGE_NS / 2);
        if ((^bias_en) !== 1'bx || (^run) !== 1'bx || (^sel[0]) !== 1'bx || (^sel[1]) !== 1'bx ||
            (^ph1) !== 1'bx || (^ph2) !== 1'bx || (^filt) !== 1'bx)
            $fatal(1, "outputs already known before reset, so the test would not start from unknown registers");
        #(25000.0 - IN_RANGE_NS / 2);
        vin_good = 1'b1;
        #5137;
        en[0] = 1'b1;
        #60000;
        en = 2'b00;
    end

    // Outputs are sampled every 50 ns from 1 ns after DVDD enters its range, when the reset
    // inputs first have a level. Each output bit that is ever unknown counts once.
    initial begin
        #(CHECK_FROM_NS);
        while ($realtime < END_NS) begin
            for (int scenario = 0; scenario < 2; scenario++) begin
                outputs = {bias_en[scenario], run[scenario], sel[scenario], pgood[scenario], ph1[scenario],
                           ph2[scenario], filt[scenario]};
                for (int index = 0; index < 14; index++)
                    if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                        unknown[scenario][index] = 1'b1;
            end
            #50;
        end

        if (pgood_seen !== 2'b11)
            $fatal(1, "PGOOD did not rise after reset in both scenarios, so the wake was not covered");
        if (ph1_seen !== 2'b11)
            $fatal(1, "PH1 did not rise after reset in both scenarios, so the phases were not covered");
        for (int scenario = 0; scenario < 2; scenario++) begin
            for (int index = 0; index < 14; index++)
                unknown_outputs += unknown[scenario][index];
            level = scenario ? "high" : "low";
            $display("EN %s through the DVDD ramp: %0d of 14 output bits unknown after reset",
                     level, $countones(unknown[scenario]));
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
