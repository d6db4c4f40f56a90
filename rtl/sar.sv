module sar (
    input  logic       clk,
    input  logic       en,
    input  logic       pgood,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       repl_en,
    output logic       comp_en,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        SETTLE = 3'd1,
        SEARCH = 3'd2,
        GUARD  = 3'd3,
        HOLD   = 3'd4
    } state_t;

    // code held before a calibration and after a clear: 100 uA at the typical sheet and 27 C
    localparam logic [6:0] FALLBACK_CODE = 7'd50;
    localparam int SETTLE_CLOCKS = 16;
    localparam int GUARD_CLOCKS = 3;

    // the comparator is clocked from two settle clocks before the first trial, so its latch
    // has been flushed twice by then, and it stops after the last decision
    localparam int FLUSH_CLOCKS = 2;

    logic       clear_n;
    logic [1:0] sync;
    logic       good;
    state_t     state;
    logic [3:0] count;
    logic [6:0] trial;

    // en is the pin gated with the power-on reset in iface, and it is the only asynchronous
    // clear. pgood passes through the synchroniser and acts on the clock alone, so an edge
    // near the last decision can never leave done high on a cleared code.

    // a continuous assignment can settle before the flip-flops wait on it at time zero,
    // and then the first reset is missed in event-driven simulators
    always_comb clear_n = en;
    assign good = sync[1];

    // pgood synchroniser, released by en
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], pgood};
    end

    // sequencer and successive approximation
    // Clocks count rising edges from the first one after en and pgood are both high: good by
    // clock 2, replica on at 3, comparator on at 17, bit 6 set at 19, decisions taken on 20
    // to 26, comparator off at 26, guard on 27 to 29 and done on clock 29. Until done, good
    // low returns the sequencer to idle with the fallback code, and the search starts again
    // from settle once good is back.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state   <= IDLE;
            count   <= '0;
            trial   <= '0;
            code    <= FALLBACK_CODE;
            repl_en <= 1'b0;
            comp_en <= 1'b0;
        end else if (!good && !done) begin
            state   <= IDLE;
            count   <= '0;
            trial   <= '0;
            code    <= FALLBACK_CODE;
            repl_en <= 1'b0;
            comp_en <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (!done) begin
                        state   <= SETTLE;
                        count   <= '0;
                        repl_en <= 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == 4'(SETTLE_CLOCKS - 1 - FLUSH_CLOCKS)) comp_en <= 1'b1;
                    if (count == 4'(SETTLE_CLOCKS - 1)) begin
                        state <= SEARCH;
                        trial <= 7'b100_0000;
                        code  <= 7'b100_0000;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                SEARCH: begin
                    // cmp high means rext is below vref, so the bit under test stays
                    code <= (cmp ? code : (code & ~trial)) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        state   <= GUARD;
                        count   <= '0;
                        comp_en <= 1'b0;
                    end
                end

                GUARD: begin
                    if (count == 4'(GUARD_CLOCKS - 1)) begin
                        state   <= HOLD;
                        repl_en <= 1'b0;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // done rises only where the whole search and guard ran with good high, and then
    // survives a pgood fall
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)                                                     done <= 1'b0;
        else if (good && state == GUARD && count == 4'(GUARD_CLOCKS - 1)) done <= 1'b1;
    end

endmodule
