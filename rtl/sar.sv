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

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SETTLE = 2'd1,
        SEARCH = 2'd2,
        HOLD   = 2'd3
    } state_t;

    // code held before a calibration and after a clear: 100 uA at the typical sheet and 27 C
    localparam logic [6:0] FALLBACK_CODE = 7'd50;
    localparam int SETTLE_CLOCKS = 16;

    logic       clear_n;
    logic       run_n;
    logic [1:0] sync;
    logic       start;
    state_t     state;
    logic [3:0] count;
    logic [6:0] trial;

    // en is the pin gated with the power-on reset in iface, and it alone clears DONE and the
    // code. PGOOD holds the search off until DONE and is ignored after it, so a supply dip
    // with CLK stopped leaves the trimmed code in place.

    // a continuous assignment can settle before the flip-flops wait on it at time zero,
    // and then the first reset is missed in event-driven simulators
    always_comb clear_n = en;
    always_comb run_n = en & (pgood | done);
    assign start = sync[1];

    // reset release synchroniser
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // sequencer and successive approximation
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state   <= IDLE;
            count   <= '0;
            trial   <= '0;
            code    <= FALLBACK_CODE;
            repl_en <= 1'b0;
            comp_en <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state   <= SETTLE;
                        count   <= '0;
                        repl_en <= 1'b1;
                        comp_en <= 1'b1;
                    end
                end

                SETTLE: begin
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
                        state   <= HOLD;
                        repl_en <= 1'b0;
                        comp_en <= 1'b0;
                    end
                end

                default: ;
            endcase
        end
    end

    // done survives a pgood fall
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)                          done <= 1'b0;
        else if (state == SEARCH && trial[0]) done <= 1'b1;
    end

endmodule
