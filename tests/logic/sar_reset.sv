module sar_reset;

    localparam int PERIOD = 1000;
    localparam int TARGET = 85;
    localparam int HOLD_CLOCKS = 3;

    // EN and PGOOD take their values at declaration, as pins tied at power-up do. Driving
    // them from an initial block can let an edge-triggered reset pass at time zero by
    // scheduling order alone. en is the pin after the power-on reset gate in iface, so it is
    // low at power-up even where the pin is tied high.
    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       en = 1'b0;
    logic       pgood = 1'b0;
    logic       cmp;
    logic [6:0] code;
    logic       repl_en;
    logic       comp_en;
    logic       done;

    int clocks;
    int checks;
    int unknown_outputs;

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
    always #(PERIOD / 2) clk = clock_running ? ~clk : 1'b0;

    // comparator model, its output unknown until the first evaluation
    always @(negedge clk)
        if (comp_en === 1'b1) cmp <= (code <= TARGET);

    function automatic void check(string phase);
        logic [9:0] outputs;
        int unknown;
        outputs = {code, repl_en, comp_en, done};
        unknown = 0;
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        if (unknown != 0)
            $display("%s, %0t: %0d unknown output bits (code %b, repl_en %b, comp_en %b, done %b)",
                     phase, $time, unknown, code, repl_en, comp_en, done);
        checks++;
        unknown_outputs += unknown;
    endfunction

    task automatic cycle(string phase);
        @(posedge clk);
        if (en && pgood) clocks++;
        @(negedge clk);
        check(phase);
    endtask

    task automatic hold_reset(string phase);
        #1;
        check(phase);
        repeat (HOLD_CLOCKS) cycle(phase);
    endtask

    task automatic release_reset(bit raise_en);
        #200;
        if (raise_en) en = 1'b1;
        else          pgood = 1'b1;
        clocks = 0;
    endtask

    task automatic run_to(string phase, int last);
        while (clocks < last) cycle(phase);
    endtask

    task automatic drop(bit drop_en, string phase);
        #200;
        if (drop_en) en = 1'b0;
        else         pgood = 1'b0;
        clocks = 0;
        hold_reset(phase);
    endtask

    // power-on reset after a deep supply dip: clock stopped, PGOOD low, a short EN low
    task automatic power_on_reset(string phase);
        #200;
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
        clock_running = 1'b1;
        repeat (HOLD_CLOCKS) cycle(phase);
    endtask

    // limit by simulated time, so that a hang fails
    initial begin
        #1_000_000;
        $fatal(1, "simulation limit reached");
    end

    // decisions on clocks 20 to 26, guard on 27 to 29, DONE on clock 29
    initial begin
        $timeformat(-9, 0, " ns", 0);
        hold_reset("power-on reset");

        release_reset(1'b1);
        hold_reset("PGOOD low from power-up");

        release_reset(1'b0);
        run_to("first calibration", 21);
        drop(1'b0, "PGOOD low mid-search");

        release_reset(1'b0);
        run_to("calibration after PGOOD fell", 23);
        drop(1'b1, "EN low mid-search");

        release_reset(1'b1);
        run_to("calibration after EN fell", 32);
        drop(1'b0, "PGOOD low after DONE");

        release_reset(1'b0);
        run_to("code held after PGOOD fell after DONE", 32);
        drop(1'b1, "EN low after DONE");

        release_reset(1'b1);
        run_to("calibration after EN fell after DONE", 32);
        power_on_reset("power-on reset after DONE");

        release_reset(1'b0);
        run_to("last calibration", 32);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_checks = %0d", checks);
        $finish;
    end

endmodule
