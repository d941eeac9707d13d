// Peltrim's trim logic: the magnitude and TC searches, compare mode and the fused-code muxes.

module pt_trim_ctrl (
    input  logic       clk,          // 50 kHz trim clock
    input  logic       rst_n,        // power-on reset, asynchronous
    input  logic       start,        // tester's level, asynchronous to clk
    input  logic       cmp_out,      // 1 when VREF > VTST
    input  logic [1:0] mode,         // 0 magnitude, 1 compare, 2 TC search, 3 idle
    input  logic [1:0] votes,        // majority of 1, 3, 7 or 15 strobes
    input  logic [5:0] otp_code,
    input  logic [5:0] otp_tc,
    output logic [5:0] trim,
    output logic [5:0] tc,
    output logic       cmp_en,
    output logic       cmp_clk,
    output logic       done,
    output logic       trim_active,
    output logic       tc_active,
    output logic       decision,     // majority of the last window, modes 1 and 2
    output logic       valid         // one clock with each new decision
);

    localparam logic [1:0] M_MAGNITUDE = 2'd0;
    localparam logic [1:0] M_COMPARE   = 2'd1;
    localparam logic [1:0] M_TC        = 2'd2;
    localparam logic [1:0] M_IDLE      = 2'd3;

    typedef enum logic [2:0] {
        S_IDLE   = 3'd0,
        S_BIAS   = 3'd1,   // two clocks for the comparator's bias
        S_SETTLE = 3'd2,   // window's first period, no strobe
        S_STROBE = 3'd3,   // cmp_clk in the second half
        S_DONE   = 3'd4
    } state_t;

    state_t     state;
    logic [1:0] start_sync;
    logic       start_prev;
    logic [1:0] mode_q;
    logic [1:0] votes_q;
    logic       bias_cnt;
    logic [3:0] strobe_cnt;   // strobes read in this window
    logic [3:0] ones;         // of them, decisions of 1
    logic [5:0] mask;         // bit under test
    logic [5:0] sar_code;
    logic [5:0] sar_tc;

    // START, STOP AND THE WINDOW
    wire busy       = (state == S_BIAS) || (state == S_SETTLE) || (state == S_STROBE);
    wire start_rise = start_sync[1] & ~start_prev;
    wire launch     = start_rise && !busy && (mode != M_IDLE);
    wire stop       = busy && (mode_q == M_COMPARE) && !start_sync[1];

    wire [3:0] last_strobe = {votes_q == 2'd3, votes_q >= 2'd2, votes_q != 2'd0, 1'b0};
    wire [3:0] ones_next   = ones + {3'b000, cmp_out};
    wire       majority    = ones_next >= (4'd1 << votes_q);
    wire       window_end  = (state == S_STROBE) && (strobe_cnt == last_strobe);

    // BIT UPDATE
    wire [5:0] code_under_test = (mode_q == M_TC) ? sar_tc : sar_code;
    wire [5:0] code_decided    = (majority ? (code_under_test & ~mask) : code_under_test)
                                 | (mask >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // synchroniser resets high, so a start already high needs a new edge
            start_sync  <= 2'b11;
            start_prev  <= 1'b1;
            state       <= S_IDLE;
            mode_q      <= M_MAGNITUDE;
            votes_q     <= 2'd0;
            bias_cnt    <= 1'b0;
            strobe_cnt  <= 4'd0;
            ones        <= 4'd0;
            mask        <= 6'b000000;
            sar_code    <= 6'b000000;
            sar_tc      <= 6'b000000;
            cmp_en      <= 1'b0;
            done        <= 1'b0;
            trim_active <= 1'b0;
            tc_active   <= 1'b0;
            decision    <= 1'b0;
            valid       <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_prev <= start_sync[1];
            valid      <= 1'b0;

            if (launch) begin
                state      <= S_BIAS;
                mode_q     <= mode;
                votes_q    <= votes;
                bias_cnt   <= 1'b0;
                strobe_cnt <= 4'd0;
                ones       <= 4'd0;
                mask       <= 6'b100000;
                cmp_en     <= 1'b1;
                done       <= 1'b0;
                if (mode == M_MAGNITUDE) begin
                    sar_code    <= 6'b100000;
                    trim_active <= 1'b1;
                end
                if (mode == M_TC) begin
                    sar_tc    <= 6'b100000;
                    tc_active <= 1'b1;
                end
            end else if (stop) begin
                state      <= S_DONE;
                strobe_cnt <= 4'd0;
                ones       <= 4'd0;
                cmp_en     <= 1'b0;
                done       <= 1'b1;
            end else begin
                case (state)
                    S_BIAS: begin
                        bias_cnt <= 1'b1;
                        if (bias_cnt && mode_q == M_MAGNITUDE) state <= S_STROBE;
                        else if (bias_cnt)                     state <= S_SETTLE;
                    end

                    S_SETTLE: state <= S_STROBE;

                    S_STROBE: begin
                        if (!window_end) begin
                            strobe_cnt <= strobe_cnt + 4'd1;
                            ones       <= ones_next;
                        end else begin
                            strobe_cnt <= 4'd0;
                            ones       <= 4'd0;
                            if (mode_q != M_MAGNITUDE) begin
                                decision <= majority;
                                valid    <= 1'b1;
                                state    <= S_SETTLE;
                            end
                            if (mode_q != M_COMPARE) begin
                                mask <= mask >> 1;
                                if (mode_q == M_TC) sar_tc <= code_decided;
                                else                sar_code <= code_decided;
                                if (mask[0]) begin
                                    state  <= S_DONE;
                                    cmp_en <= 1'b0;
                                    done   <= 1'b1;
                                end
                            end
                        end
                    end

                    default: ;   // S_IDLE, S_DONE: hold
                endcase
            end
        end
    end

    // OUTPUTS
    // state changes only just after a rising edge, while ~clk is low, so the AND cannot glitch
    assign cmp_clk = (state == S_STROBE) & ~clk;
    assign trim    = (trim_active && mode_q == M_MAGNITUDE) ? sar_code : otp_code;
    assign tc      = tc_active ? sar_tc : (otp_tc ^ 6'b100000);

endmodule
