`timescale 1ns / 1ps

module matlo_seq_tb;

    localparam real PERIOD = 1000.0;
    localparam real COUNT_NS = 28 * PERIOD;
    localparam real PHASE_NS = 800 * PERIOD;
    localparam real LIMIT_NS = 20.0e6;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       en = 1'b0;
    logic [2:0] trim = 3'd4;
    logic       vin_ok;
    logic       pg_cmp;
    logic       bias_en;
    logic       run;
    logic [7:0] sel;
    logic       pgood;
    logic       ph1;
    logic       ph2;
    logic       filt;

    matlo_seq dut (.clk, .en, .vin_ok, .pg_cmp, .trim, .bias_en, .run, .sel, .pgood, .ph1, .ph2, .filt);
    matlo_analog analog (.en, .bias_en, .run, .sel, .vin_ok, .pg_cmp);

    int checks = 0;
    int failures = 0;
    string case_name = "start";
    logic monitor_on = 1'b0;
    int seed = 7;

    // 1 MHz clock, posedges at 500 ns + k us, which stops low
    initial forever begin
        #(PERIOD / 2);
        clk = clock_on;
        #(PERIOD / 2);
        clk = 1'b0;
    end

    initial begin
        #(LIMIT_NS);
        $fatal(1, "logic bench still running after %0.0f us in case %s", LIMIT_NS / 1000.0, case_name);
    end

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1000.0, what);
        end
    endtask

    function automatic real edge_after(input real time_ns, input int count);
        return PERIOD / 2 + PERIOD * ($floor((time_ns - PERIOD / 2) / PERIOD) + count);
    endfunction

    function automatic logic outputs_low();
        return bias_en === 1'b0 && run === 1'b0 && sel === 8'h00 && pgood === 1'b0 &&
               ph1 === 1'b0 && ph2 === 1'b0 && filt === 1'b0;
    endfunction

    // edge times
    wire  enabled = en & vin_ok;
    real  t_enable_pin = -1.0;
    real  t_enabled = -1.0;
    real  t_bias = -1.0;
    real  t_run = -1.0;
    real  t_pgood_rise = -1.0;
    real  t_pgood_fall = -1.0;
    real  t_cmp_rise = -1.0;
    real  t_cmp_fall = -1.0;
    real  t_sel = -1.0;
    real  t_unsettled = -1.0;
    real  t_filt_rise = -1.0;
    real  t_filt_fall = -1.0;
    real  t_ph1_rise = -1.0;
    real  t_ph2_rise = -1.0;
    int   ph1_pulses = 0;
    int   ph2_pulses = 0;
    logic pgood_seen = 1'b0;

    always @(posedge enabled) begin
        t_enabled = $realtime;
        pgood_seen = 1'b0;
    end
    always @(posedge en) t_enable_pin = $realtime;
    always @(posedge bias_en) t_bias = $realtime;
    always @(posedge run) t_run = $realtime;
    always @(negedge pgood) t_pgood_fall = $realtime;
    always @(posedge pg_cmp) t_cmp_rise = $realtime;
    always @(negedge pg_cmp) t_cmp_fall = $realtime;
    always @(sel) t_sel = $realtime;
    always @(posedge filt) t_filt_rise = $realtime;
    always @(negedge filt) t_filt_fall = $realtime;

    // every rise of PGOOD needs the count, the comparator and a settled VOUT
    always @(posedge pgood) if (monitor_on) begin
        t_pgood_rise = $realtime;
        check(pg_cmp === 1'b1, "PGOOD rose with PG_CMP low");
        check($realtime - t_run >= COUNT_NS,
              $sformatf("PGOOD rose %0.3f us after RUN, before the count", ($realtime - t_run) / 1000.0));
        check($realtime - t_cmp_rise >= 3.0 * PERIOD,
              $sformatf("PGOOD rose %0.3f us after PG_CMP, before its synchroniser", ($realtime - t_cmp_rise) / 1000.0));
        if (pgood_seen)
            check($realtime - t_cmp_rise >= COUNT_NS,
                  $sformatf("PGOOD returned %0.3f us after PG_CMP, without a new count", ($realtime - t_cmp_rise) / 1000.0));
        check(analog.tap_valid && analog.vout > 0.99 * analog.target_now && analog.vout < 1.01 * analog.target_now,
              $sformatf("PGOOD rose with VOUT at %0.4f V", analog.vout));
        pgood_seen = 1'b1;
    end

    // Every PH1 comes one clock after FILT rises or 800 clocks after the last PH1, and every
    // PH2 two clocks after its PH1. A phase ends one clock after it rose, or with FILT.
    always @(posedge ph1) begin
        ph1_pulses++;
        if (monitor_on) begin
            if (t_ph1_rise < t_filt_rise)
                check($realtime - t_filt_rise == PERIOD,
                      $sformatf("first PH1 %0.3f us after FILT, not one clock", ($realtime - t_filt_rise) / 1000.0));
            else
                check($realtime - t_ph1_rise == PHASE_NS && t_ph2_rise > t_ph1_rise,
                      $sformatf("PH1 %0.3f us after the last PH1, not 800 clocks with one PH2 between",
                                ($realtime - t_ph1_rise) / 1000.0));
        end
        t_ph1_rise = $realtime;
    end

    always @(posedge ph2) begin
        ph2_pulses++;
        if (monitor_on)
            check($realtime - t_ph1_rise == 2.0 * PERIOD && t_ph2_rise < t_ph1_rise,
                  $sformatf("PH2 %0.3f us after PH1, not two clocks or not its only PH2",
                            ($realtime - t_ph1_rise) / 1000.0));
        t_ph2_rise = $realtime;
    end

    task automatic check_phase_end(input real rise, input string name);
        real fall;
        fall = $realtime;
        #1;
        if (filt === 1'b1)
            check(fall - rise == PERIOD, $sformatf("%s %0.3f us wide, not one clock", name, (fall - rise) / 1000.0));
        else
            check(t_filt_fall == fall, $sformatf("%s fell at %0.3f us, short of a clock, without FILT", name, fall / 1000.0));
    endtask

    always @(negedge ph1) if (monitor_on) check_phase_end(t_ph1_rise, "PH1");
    always @(negedge ph2) if (monitor_on) check_phase_end(t_ph2_rise, "PH2");

    // Invariants are sampled 4 ns after each model step, and each episode of a violation is one
    // failure. A reset input must have been low for two samples, so a change by the stimulus in the
    // same time step cannot race the sample.
    logic reset_before = 1'b0;
    localparam int INVARIANTS = 8;
    logic violation [INVARIANTS];
    logic violating [INVARIANTS] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
    string invariant_names [INVARIANTS] = '{"PGOOD high with PG_CMP low", "an output high in reset",
                                            "RUN high with BIAS_EN low", "an output unknown",
                                            "SEL changed while running", "PH1 and PH2 high together",
                                            "a phase high with FILT low", "FILT not equal to PGOOD"};
    logic [7:0] sel_before;
    logic running_before = 1'b0;

    initial begin
        #7;
        forever begin
            #10;
            violation[0] = pgood === 1'b1 && pg_cmp !== 1'b1;
            violation[1] = reset_before && !enabled && !outputs_low();
            violation[2] = run === 1'b1 && bias_en !== 1'b1;
            violation[3] = (^{bias_en, run, sel, pgood, ph1, ph2, filt}) === 1'bx;
            violation[4] = running_before && run === 1'b1 && sel !== sel_before;
            violation[5] = ph1 === 1'b1 && ph2 === 1'b1;
            violation[6] = (ph1 === 1'b1 || ph2 === 1'b1) && filt !== 1'b1;
            violation[7] = filt !== pgood;
            for (int index = 0; index < INVARIANTS; index++) begin
                if (monitor_on && violation[index] && !violating[index]) begin
                    failures++;
                    $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1000.0, invariant_names[index]);
                end
                violating[index] = monitor_on && violation[index];
            end
            if (run === 1'b1 && (analog.vout < 0.99 * analog.target_now || analog.vout > 1.01 * analog.target_now))
                t_unsettled = $realtime;
            reset_before = !enabled;
            sel_before = sel;
            running_before = run === 1'b1 && enabled === 1'b1;
        end
    end

    // waits bounded by a count of model steps
    task automatic wait_pgood(input real limit_ns);
        for (int steps = 0; pgood !== 1'b1 && steps < limit_ns / 10.0; steps++)
            #10;
    endtask

    task automatic wait_bias(input real limit_ns);
        for (int steps = 0; bias_en !== 1'b1 && steps < limit_ns / 10.0; steps++)
            #10;
    endtask

    task automatic wait_run(input real limit_ns);
        for (int steps = 0; run !== 1'b1 && steps < limit_ns / 10.0; steps++)
            #10;
    endtask

    // stimulus lands 137 ns after a clock edge
    task automatic after_edge();
        @(posedge clk);
        #137;
    endtask

    task automatic shut_down();
        after_edge();
        en = 1'b0;
        #1;
        check(outputs_low(), "outputs not cleared at once by EN low");
        for (int waited = 0; analog.vout > 0.01 && waited < 1000; waited++)
            #10;
        #5000;
        check(analog.vout < 0.01, $sformatf("VOUT at %0.4f V after EN low", analog.vout));
        check(outputs_low(), "outputs not low with EN low");
    endtask

    // sample error that the trim code corrects, so that the code regulates at 1.2 V
    function automatic real error_for(input int code);
        return (1.0 / (1.0 + (code - 4) / 100.0) - 1.0) * 100.0;
    endfunction

    // wake from reset and check the order and timing up to RUN
    task automatic wake_to_run(input int code, input real slew);
        trim = code[2:0];
        analog.error_pct = error_for(code);
        analog.slew = slew;
        after_edge();
        check(outputs_low(), "outputs not low before EN");
        en = 1'b1;
        wait_run(20.0e3);
        check(run === 1'b1, "RUN never rose");
        check(t_enabled > 0.0 && t_bias == edge_after(t_enabled, 3),
              $sformatf("BIAS_EN at %0.3f us after EN and VIN_OK, not on the third edge", (t_bias - t_enabled) / 1000.0));
        check(t_run - t_bias == 4.0 * PERIOD,
              $sformatf("RUN %0.3f us after BIAS_EN, not 4 cycles", (t_run - t_bias) / 1000.0));
        check(sel === 8'b1 << code, $sformatf("SEL is %b for code %0d", sel, code));
        check(t_sel == t_bias, $sformatf("SEL set at %0.3f us, not with BIAS_EN at %0.3f us", t_sel / 1000.0, t_bias / 1000.0));
        check(pgood === 1'b0 && filt === 1'b0, "PGOOD or FILT high at RUN");
    endtask

    // whole wake with the comparator before or after the count
    task automatic wake(input int code, input real slew);
        real expected;
        wake_to_run(code, slew);
        wait_pgood(80.0e3);
        check(pgood === 1'b1, "PGOOD never rose");
        expected = t_run + COUNT_NS + PERIOD;
        if (edge_after(t_cmp_rise, 4) > expected)
            expected = edge_after(t_cmp_rise, 4);
        check(t_pgood_rise == expected,
              $sformatf("PGOOD %0.3f us after RUN, expected %0.3f us", (t_pgood_rise - t_run) / 1000.0,
                        (expected - t_run) / 1000.0));
        check(filt === 1'b1 && t_filt_rise == t_pgood_rise && t_filt_rise > t_run,
              $sformatf("FILT rose at %0.3f us, PGOOD at %0.3f us", t_filt_rise / 1000.0, t_pgood_rise / 1000.0));
        check(analog.vout > 0.99 * 1.2 && analog.vout < 1.01 * 1.2,
              $sformatf("VOUT at %0.4f V when PGOOD rose at code %0d", analog.vout, code));
    endtask

    // droop that must drop PGOOD with the comparator and restart the count
    task automatic droop_and_recover(input real duration_ns, input string label);
        real onset;
        onset = $realtime;
        analog.droop(0.1, duration_ns);
        #20;
        check(t_cmp_fall >= onset && t_pgood_fall == t_cmp_fall,
              $sformatf("PGOOD fell at %0.3f us, PG_CMP at %0.3f us", t_pgood_fall / 1000.0, t_cmp_fall / 1000.0));
        check(pgood === 1'b0, "PGOOD high right after the droop");
        check(t_filt_fall == t_cmp_fall && filt === 1'b0 && ph1 === 1'b0 && ph2 === 1'b0,
              $sformatf("FILT fell at %0.3f us, PG_CMP at %0.3f us", t_filt_fall / 1000.0, t_cmp_fall / 1000.0));
        wait_pgood(50.0e3);
        check(pgood === 1'b1, "PGOOD never returned after the droop");
        check(t_filt_rise == t_pgood_rise && t_filt_rise - t_filt_fall >= COUNT_NS,
              $sformatf("FILT back %0.3f us after it fell, PGOOD at %0.3f us", (t_filt_rise - t_filt_fall) / 1000.0,
                        (t_pgood_rise - t_filt_fall) / 1000.0));
        check(t_pgood_rise - t_cmp_rise >= COUNT_NS && t_pgood_rise - t_cmp_fall <= COUNT_NS + 7.0 * PERIOD,
              $sformatf("PGOOD back %0.3f us after PG_CMP, not after a new count", (t_pgood_rise - t_cmp_rise) / 1000.0));
        $display("%s, %0.0f ns long: PGOOD back %0.3f us after the comparator", label, duration_ns,
                 (t_pgood_rise - t_cmp_rise) / 1000.0);
    endtask

    // Random values are written straight into every register with the clock stopped, which
    // Icarus allows, to reach states that no input sequence reaches.
    task automatic force_state();
        dut.rst_sync = $dist_uniform(seed, 0, 3);
        dut.pg_sync = $dist_uniform(seed, 0, 3);
        dut.pg_last = $dist_uniform(seed, 0, 1);
        dut.droop = $dist_uniform(seed, 0, 1);
        dut.droop_sync = $dist_uniform(seed, 0, 3);
        dut.good = $dist_uniform(seed, 0, 1);
        dut.armed = $dist_uniform(seed, 0, 1);
        dut.count = $dist_uniform(seed, 0, 63);
        dut.bias_en = $dist_uniform(seed, 0, 1);
        dut.run = $dist_uniform(seed, 0, 1);
        dut.sel = $dist_uniform(seed, 0, 255);
        dut.phase_count = $dist_uniform(seed, 0, 1023);
        dut.ph1 = $dist_uniform(seed, 0, 1);
        dut.ph2 = $dist_uniform(seed, 0, 1);
    endtask

    real level;
    real delays [5] = '{100.0, 300.0, 500.0, 700.0, 900.0};
    real slews [3] = '{0.1, 0.065, 0.12};
    string reset_name;
    string state_names [8] = '{"the synchroniser", "BIAS", "SETTLE", "the wait for the comparator", "GOOD",
                               "the count after a droop", "PH1", "PH2"};

    initial begin
        #2000;
        monitor_on = 1'b1;

        case_name = "wake order";
        for (int index = 0; index < 3; index++) begin
            wake(4, slews[index]);
            check(t_unsettled - t_run > 11.0e3 && t_unsettled - t_run < 19.5e3,
                  $sformatf("model VOUT within 1%% %0.3f us after RUN", (t_unsettled - t_run) / 1000.0));
            $display("wake at %0.3f V/us: VOUT within 1%% %0.3f us and PGOOD %0.3f us after RUN, %0.3f us after EN",
                     slews[index], (t_unsettled - t_run) / 1000.0, (t_pgood_rise - t_run) / 1000.0,
                     (t_pgood_rise - t_enable_pin) / 1000.0);
            shut_down();
        end

        case_name = "comparator after the count";
        wake(4, 0.025);
        check(t_pgood_rise > t_run + COUNT_NS + PERIOD, "slow VOUT did not hold PGOOD past the count");
        shut_down();

        case_name = "comparator never";
        trim = 3'd4;
        analog.error_pct = -5.0;
        after_edge();
        en = 1'b1;
        wait_pgood(80.0e3);
        check(pgood === 1'b0 && pg_cmp === 1'b0, "PGOOD or PG_CMP high with VOUT 5% low");
        check(t_run > t_enabled, "RUN never rose");
        shut_down();

        case_name = "trim codes";
        for (int code = 0; code < 8; code++) begin
            wake(code, 0.1);
            shut_down();
        end

        case_name = "short droop";
        wake(4, 0.1);
        for (int index = 0; index < 4; index++) begin
            #(1000.0 * $dist_uniform(seed, 5, 9) + 10.0 * $dist_uniform(seed, 0, 99));
            droop_and_recover(100.0 + 100.0 * $dist_uniform(seed, 0, 8), "droop in GOOD");
        end
        shut_down();

        case_name = "c8 droop after first PGOOD";
        for (int index = 0; index < 5; index++) begin
            wake(4, 0.1);
            #(t_pgood_rise + delays[index] - $realtime);
            droop_and_recover(150.0, $sformatf("droop %0.0f ns after the first PGOOD", delays[index]));
            shut_down();
        end

        case_name = "stopped clock";
        wake(4, 0.1);
        #5000;
        clock_on = 1'b0;
        #5000;
        check(clk === 1'b0, "clock did not stop");
        analog.droop(0.1, 300.0);
        #20;
        check(t_cmp_fall > t_pgood_rise && t_pgood_fall == t_cmp_fall,
              $sformatf("PGOOD fell at %0.3f us, PG_CMP at %0.3f us", t_pgood_fall / 1000.0, t_cmp_fall / 1000.0));
        check(t_filt_fall == t_cmp_fall && filt === 1'b0,
              $sformatf("FILT fell at %0.3f us with the clock stopped, PG_CMP at %0.3f us", t_filt_fall / 1000.0,
                        t_cmp_fall / 1000.0));
        #20000;
        check(pg_cmp === 1'b1 && pgood === 1'b0 && t_pgood_rise < t_pgood_fall && filt === 1'b0,
              "PGOOD or FILT returned with the clock stopped");
        level = $realtime;
        clock_on = 1'b1;
        wait_pgood(50.0e3);
        check(pgood === 1'b1 && t_pgood_rise - level >= COUNT_NS && t_pgood_rise - level <= COUNT_NS + 7.0 * PERIOD,
              $sformatf("PGOOD back %0.3f us after the clock restarted", (t_pgood_rise - level) / 1000.0));
        shut_down();

        case_name = "en glitch";
        wake(4, 0.1);
        #7000;
        en = 1'b0;
        #50;
        check(outputs_low(), "outputs not cleared by a 50 ns EN glitch in GOOD");
        en = 1'b1;
        wait_pgood(80.0e3);
        check(pgood === 1'b1 && t_bias == edge_after(t_enabled, 3) && t_pgood_rise == t_run + COUNT_NS + PERIOD,
              "wake after the glitch in GOOD out of order");
        shut_down();
        wake_to_run(4, 0.1);
        #10000;
        en = 1'b0;
        #5;
        check(outputs_low(), "outputs not cleared by a 5 ns EN glitch in SETTLE");
        en = 1'b1;
        wait_pgood(80.0e3);
        check(pgood === 1'b1 && t_bias == edge_after(t_enabled, 3) && t_pgood_rise == t_run + COUNT_NS + PERIOD,
              "wake after the glitch in SETTLE out of order");
        shut_down();

        for (int reset_input = 0; reset_input < 2; reset_input++)
            for (int state = 0; state < 8; state++) begin
                reset_name = reset_input ? "VIN_OK" : "EN";
                case_name = $sformatf("%s low in %s", reset_name, state_names[state]);
                trim = 3'd4;
                analog.error_pct = 0.0;
                analog.slew = state == 3 ? 0.025 : 0.1;
                after_edge();
                en = 1'b1;
                case (state)
                    0: begin
                        for (int waited = 0; !enabled && waited < 1000; waited++)
                            #10;
                        #1200;
                        check(enabled && !bias_en, "not in the synchroniser");
                    end
                    1: begin
                        wait_bias(20.0e3);
                        #1500;
                        check(bias_en && !run, "not in BIAS");
                    end
                    2: begin
                        wait_run(20.0e3);
                        #10000;
                        check(run && !pg_cmp, "not in SETTLE");
                    end
                    3: begin
                        wait_run(20.0e3);
                        #(COUNT_NS + 3.0 * PERIOD);
                        check(run && !pg_cmp && !pgood, "not waiting for the comparator");
                    end
                    4: begin
                        wait_pgood(80.0e3);
                        #5000;
                        check(pgood === 1'b1, "not in GOOD");
                    end
                    5: begin
                        wait_pgood(80.0e3);
                        #5000;
                        analog.droop(0.1, 200.0);
                        #10000;
                        check(pgood === 1'b0 && pg_cmp === 1'b1, "not in the count after a droop");
                    end
                    6: begin
                        wait_pgood(80.0e3);
                        #1500;
                        check(ph1 === 1'b1, "not in PH1");
                    end
                    default: begin
                        wait_pgood(80.0e3);
                        #3500;
                        check(ph2 === 1'b1, "not in PH2");
                    end
                endcase
                if (reset_input) begin
                    analog.vin = 1.25;
                    for (int waited = 0; vin_ok && waited < 100; waited++)
                        #1;
                    #1;
                    check(!vin_ok && outputs_low(), "outputs not cleared at once by VIN_OK low");
                    #3000;
                    analog.vin = 1.8;
                end else begin
                    en = 1'b0;
                    #1;
                    check(outputs_low(), "outputs not cleared at once by EN low");
                    #3000;
                    en = 1'b1;
                end
                analog.slew = 0.1;
                wait_pgood(80.0e3);
                check(pgood === 1'b1 && t_bias == edge_after(t_enabled, 3) && t_pgood_rise == t_run + COUNT_NS + PERIOD,
                      "wake after the reset out of order");
                shut_down();
            end

        case_name = "stopped clock in PH1";
        wake(4, 0.1);
        for (int steps = 0; ph1 !== 1'b1 && steps < 1000; steps++)
            #10;
        clock_on = 1'b0;
        #5000;
        check(ph1 === 1'b1 && ph2 === 1'b0 && filt === 1'b1, "PH1 not held by the stopped clock");
        analog.droop(0.1, 300.0);
        #20;
        check(t_filt_fall == t_cmp_fall && filt === 1'b0 && ph1 === 1'b0 && ph2 === 1'b0,
              $sformatf("PH1 or FILT still high %0.3f us after PG_CMP fell with the clock stopped",
                        ($realtime - t_cmp_fall) / 1000.0));
        #5000;
        clock_on = 1'b1;
        wait_pgood(50.0e3);
        check(pgood === 1'b1 && filt === 1'b1, "PGOOD or FILT never returned after the clock restarted");
        #5000;
        shut_down();

        case_name = "phase train";
        wake(4, 0.1);
        ph1_pulses = 0;
        ph2_pulses = 0;
        #(3.0 * PHASE_NS + 50.0 * PERIOD);
        check(ph1_pulses == 4 && ph2_pulses == 4,
              $sformatf("%0d PH1 and %0d PH2 pulses in 3 filter periods after FILT, not 4 and 4", ph1_pulses, ph2_pulses));
        $display("phase train: %0d PH1 and %0d PH2 pulses in %0.1f us after FILT", ph1_pulses, ph2_pulses,
                 ($realtime - t_filt_rise) / 1000.0);
        for (int steps = 0; ph1 !== 1'b1 && steps < 100000; steps++)
            #10;
        #500;
        check(ph1 === 1'b1, "not in PH1");
        droop_and_recover(200.0, "droop in PH1");
        for (int steps = 0; ph1 !== 1'b1 && steps < 100000; steps++)
            #10;
        #1500;
        check(ph1 === 1'b0 && ph2 === 1'b0, "not between PH1 and PH2");
        droop_and_recover(200.0, "droop between PH1 and PH2");
        ph2_pulses = 0;
        #(10.0 * PERIOD);
        check(ph2_pulses == 1, $sformatf("%0d PH2 pulses after the droop, not one", ph2_pulses));
        ph1_pulses = 0;
        #(PHASE_NS);
        check(ph1_pulses == 1, $sformatf("%0d PH1 pulses in the filter period after the droop, not one", ph1_pulses));
        shut_down();

        case_name = "trim change while running";
        wake(4, 0.1);
        #5000;
        level = analog.vout;
        @(posedge clk);
        #(PERIOD - 2.0);
        trim[2] = 1'b0;
        #4;
        trim[1] = 1'b1;
        #2;
        trim[0] = 1'b1;
        #20000;
        check(sel === 8'b1 << 4, $sformatf("SEL is %b after TRIM moved to 3 while running", sel));
        check(pgood === 1'b1 && t_pgood_fall < t_pgood_rise, "PGOOD dropped after the TRIM change");
        check(analog.vout > level - 0.001 && analog.vout < level + 0.001,
              $sformatf("VOUT moved from %0.4f to %0.4f V", level, analog.vout));
        shut_down();
        trim = 3'd3;
        analog.slew = 0.1;
        after_edge();
        en = 1'b1;
        wait_pgood(80.0e3);
        check(pgood === 1'b1 && sel === 8'b1 << 3, $sformatf("next wake took SEL %b, not code 3", sel));
        shut_down();

        case_name = "forced register states";
        wake(4, 0.1);
        monitor_on = 1'b0;
        analog.frozen = 1'b1;
        clock_on = 1'b0;
        #2000;
        for (int index = 0; index < 64; index++) begin
            if (index % 2)
                fork
                    analog.droop(0.1, 500.0);
                join_none
            #20;
            force_state();
            #10;
            check(pgood !== 1'b1 || pg_cmp === 1'b1, "PGOOD high with PG_CMP low from a forced state");
            #500;
        end
        analog.frozen = 1'b0;
        en = 1'b0;
        clock_on = 1'b1;
        #2000;
        check(outputs_low(), "outputs not cleared by EN low from a forced state");
        #5000;
        monitor_on = 1'b1;
        wake(4, 0.1);
        shut_down();

        // each invariant counts as one check
        checks += INVARIANTS;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
