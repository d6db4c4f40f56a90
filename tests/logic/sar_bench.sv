module sar_bench;

    localparam int PERIOD = 1000;
    localparam int HOLD_CLOCKS = 3;

    // rising edges counted from the first one after EN and PGOOD are both high
    localparam int REPLICA_ON_CLOCK = 3;
    localparam int COMPARATOR_ON_CLOCK = 17;
    localparam int FIRST_TRIAL_CLOCK = 19;
    localparam int LAST_DECISION_CLOCK = 26;
    localparam int DONE_CLOCK = 29;
    localparam int LAST_CLOCK = 32;

    // edges that the synchroniser passes before the sequencer sees a PGOOD fall
    localparam int SYNC_CLOCKS = 2;

    // supply dips: PGOOD falls a deglitch after the decisions go wrong, and the falls are
    // swept from the start of the search's last four clock periods to the end of the guard
    localparam int PGOOD_LAG = 500;
    localparam int DIP_LENGTH = 2000;
    localparam int DIP_STEP = 50;
    localparam int DIP_FIRST_CLOCK = LAST_DECISION_CLOCK - 4;
    localparam int DIP_POINTS = (DONE_CLOCK - DIP_FIRST_CLOCK) * PERIOD / DIP_STEP;
    localparam int DIP_RUN_CLOCKS = 40;

    logic       clk;
    logic       clock_running;
    logic       en;
    logic       pgood;
    logic       supply_low;
    logic       cmp;
    logic [6:0] code;
    logic       repl_en;
    logic       comp_en;
    logic       done;

    int target;
    int fallback;
    int clocks;
    int sync_left;
    int errors;
    int failed_checks;
    int calibrations;
    int codes_found;
    int dip_runs;
    int disturbed_done;
    int dip_done_low;

    // complementary codes, so every bit is decided both ways
    int dip_targets[2] = '{42, 85};

    sar dut (
        .clk     (clk),
        .en      (en),
        .pgood   (pgood),
        .cmp     (cmp),
        .code    (code),
        .repl_en (repl_en),
        .comp_en (comp_en),
        .done    (done)
    );

    // a stopped clock rests low
    initial begin
        clk = 1'b0;
        cmp = 1'b0;
        clock_running = 1'b1;
        forever #(PERIOD / 2) clk = clock_running ? ~clk : 1'b0;
    end

    // comparator model
    // The latch is clocked by CLK gated with COMP_EN and holds between evaluations. With the
    // half-LSB source, REXT reads below VREF for every trial code up to the target. Below the
    // PGOOD trip every decision is taken wrong.
    always @(negedge clk)
        if (comp_en) cmp <= (int'(code) <= target) ^ supply_low;

    // code after rising edge number clocks, the fallback code in reset
    function automatic logic [6:0] expected_code();
        int under_test;
        if (clocks < FIRST_TRIAL_CLOCK) return 7'(fallback);
        if (clocks >= LAST_DECISION_CLOCK) return 7'(target);
        under_test = 6 - (clocks - FIRST_TRIAL_CLOCK);
        return 7'(((target >> (under_test + 1)) << (under_test + 1)) | (1 << under_test));
    endfunction

    function automatic void compare(string phase, string name, int got, int want);
        if (got != want) begin
            $display("target %0d, %s, clock %0d: %s is %0d, expected %0d",
                     target, phase, clocks, name, got, want);
            errors++;
            failed_checks++;
        end
    endfunction

    function automatic void check(string phase);
        logic running;
        logic comparing;
        running = clocks >= REPLICA_ON_CLOCK && clocks < DONE_CLOCK;
        comparing = clocks >= COMPARATOR_ON_CLOCK && clocks < LAST_DECISION_CLOCK;
        compare(phase, "CODE", int'(code), int'(expected_code()));
        compare(phase, "REPL_EN", int'(repl_en), int'(running));
        compare(phase, "COMP_EN", int'(comp_en), int'(comparing));
        compare(phase, "DONE", int'(done), int'(clocks >= DONE_CLOCK));
    endfunction

    // one clock, checked after its rising edge
    // After a PGOOD fall the sequence runs on for the edges that the synchroniser takes, and
    // then returns to its start unless DONE is high.
    task automatic cycle(string phase);
        @(posedge clk);
        if (en && pgood) begin
            clocks++;
        end else if (en && clocks >= DONE_CLOCK) begin
            clocks++;
        end else if (en && sync_left > 0) begin
            sync_left--;
            if (clocks > 0) clocks++;
        end else begin
            clocks = 0;
        end
        @(negedge clk);
        check(phase);
    endtask

    // called at a falling edge, so inputs change in the low half of the clock
    task automatic wait_phase();
        #(50 + (target * 37) % 400);
    endtask

    task automatic hold_reset(string phase);
        #1;
        check(phase);
        repeat (HOLD_CLOCKS) cycle(phase);
    endtask

    task automatic raise(bit en_last);
        wait_phase();
        if (en_last) pgood = 1'b1;
        else         en = 1'b1;
        hold_reset(en_last ? "EN still low" : "PGOOD still low");
        wait_phase();
        if (en_last) en = 1'b1;
        else         pgood = 1'b1;
        clocks = 0;
    endtask

    task automatic run_to(string phase, int last);
        while (clocks < last) cycle(phase);
    endtask

    task automatic calibrate(string phase);
        run_to(phase, LAST_CLOCK);
        calibrations++;
    endtask

    // EN clears at once, PGOOD only through the synchroniser
    task automatic drop(bit drop_en, string phase);
        wait_phase();
        if (drop_en) begin
            en = 1'b0;
            clocks = 0;
        end else begin
            pgood = 1'b0;
            sync_left = SYNC_CLOCKS;
        end
        hold_reset(phase);
    endtask

    // after DONE with the clock stopped: PGOOD falls, the clock runs again while it is low,
    // then PGOOD returns, and the code and DONE hold throughout
    task automatic dip_after_done(string phase);
        wait_phase();
        clock_running = 1'b0;
        #(PERIOD);
        pgood = 1'b0;
        #1;
        check(phase);
        #(HOLD_CLOCKS * PERIOD);
        check(phase);
        clock_running = 1'b1;
        repeat (HOLD_CLOCKS) cycle(phase);
        wait_phase();
        pgood = 1'b1;
        #1;
        check(phase);
        repeat (HOLD_CLOCKS) cycle(phase);
    endtask

    // the power-on reset reaches the logic as a short EN low, here with the clock stopped and
    // PGOOD low as after a deep supply dip; nothing may move until the clock runs again
    task automatic power_on_reset(string phase);
        wait_phase();
        clock_running = 1'b0;
        pgood = 1'b0;
        #(PERIOD);
        en = 1'b0;
        clocks = 0;
        #1;
        check(phase);
        #(PERIOD);
        en = 1'b1;
        #1;
        check(phase);
        #(HOLD_CLOCKS * PERIOD);
        check(phase);
        clock_running = 1'b1;
        repeat (HOLD_CLOCKS) cycle(phase);
        wait_phase();
        pgood = 1'b1;
        clocks = 0;
    endtask

    // one calibration with a supply dip whose PGOOD fall lands at delay ns after the rising
    // edge DIP_FIRST_CLOCK; the run ends DIP_RUN_CLOCKS clocks after PGOOD returns
    task automatic dip_during_search(int delay);
        en = 1'b0;
        pgood = 1'b0;
        #(PERIOD / 4);
        en = 1'b1;
        pgood = 1'b1;
        repeat (DIP_FIRST_CLOCK - 2) @(posedge clk);
        fork
            begin
                #(2 * PERIOD + delay - PGOOD_LAG);
                supply_low = 1'b1;
                #(DIP_LENGTH);
                supply_low = 1'b0;
            end
            begin
                #(2 * PERIOD + delay);
                pgood = 1'b0;
                #(DIP_LENGTH);
                pgood = 1'b1;
            end
        join
        repeat (DIP_RUN_CLOCKS) @(posedge clk);
        #(PERIOD / 2);
        dip_runs++;
        if (done && int'(code) != target) begin
            disturbed_done++;
            $display("target %0d, PGOOD fall %0d ns after clock %0d: DONE on code %0d",
                     target, delay, DIP_FIRST_CLOCK, code);
        end
        if (!done) dip_done_low++;
    endtask

    // limit by simulated time, so that a hang fails
    initial begin
        #(64'd200_000_000);
        $fatal(1, "simulation limit reached at target %0d", target);
    end

    // every variable starts at zero in this simulator, so the first clear is made by an EN
    // fall here; the reset test checks power-up in Icarus
    initial begin
        en = 1'b1;
        pgood = 1'b1;
        supply_low = 1'b0;
        fallback = int'(dut.FALLBACK_CODE);
        #1;
        en = 1'b0;
        pgood = 1'b0;

        for (target = 0; target < 128; target++) begin
            int kind;
            bit en_last;
            int abort_clock;

            errors = 0;
            sync_left = 0;
            kind = target % 4;
            en_last = 1'((target / 4) % 2);
            abort_clock = FIRST_TRIAL_CLOCK + (target / 4) % 7;

            hold_reset("reset");
            raise(en_last);

            case (kind)
                0: begin
                    run_to("search cut by EN", abort_clock);
                    drop(1'b1, "EN low mid-search");
                    raise(1'b1);
                    calibrate("calibration after EN fell mid-search");
                end
                1: begin
                    run_to("search cut by PGOOD", abort_clock);
                    drop(1'b0, "PGOOD low mid-search");
                    raise(1'b0);
                    calibrate("calibration after PGOOD fell mid-search");
                end
                2: begin
                    calibrate("calibration");
                    drop(1'b1, "EN low after DONE");
                    raise(1'b1);
                    calibrate("calibration after EN fell after DONE");
                end
                default: begin
                    calibrate("calibration");
                    dip_after_done("PGOOD low after DONE");
                    power_on_reset("power-on reset after DONE");
                    calibrate("calibration after a power-on reset");
                end
            endcase

            if (errors == 0) codes_found++;
            else $display("target %0d failed: final code %0d, %0d failed checks",
                          target, code, errors);

            wait_phase();
            en = 1'b0;
            pgood = 1'b0;
            clocks = 0;
        end

        // the falls sit half a step off the clock edges, so no fall races an edge
        @(negedge clk);
        foreach (dip_targets[i]) begin
            target = dip_targets[i];
            for (int point = 0; point < DIP_POINTS; point++)
                dip_during_search(DIP_STEP / 2 + point * DIP_STEP);
        end

        $display("codes_found = %0d", codes_found);
        $display("failed_checks = %0d", failed_checks);
        $display("calibrations = %0d", calibrations);
        $display("dip_runs = %0d", dip_runs);
        $display("disturbed_done = %0d", disturbed_done);
        $display("dip_done_low = %0d", dip_done_low);
        $finish;
    end

endmodule
