// Closed-loop search of a comparator's threshold by N-bit successive approximation.

// The method is that of "Closed-loop Simulation Method for Evaluation of Static Offset in
// Discrete-Time Comparators", section III. The search starts at code 2^(N-1), the span's centre, and
// ends on the largest code c with v(c) <= threshold; the bench reports the final bin's centre. A
// final code at either end is a failed search (fail), not a figure. A compare period steps only on
// a rising edge with valid = 1 (tied high for the offset search, the trim logic's strobe for the
// tester's search of VTST); bias clocks count every clock.

module pt_search #(
    parameter int N    = 10,   // decisions: ceil(log2(span/accuracy))
    parameter int BIAS = 2     // clocks between cmp_en and the first strobe, 0 to 15
) (
    input  logic         clk,
    input  logic         rst_n,     // asynchronous, active low
    input  logic         start,
    input  logic         cmp,       // comparator decision: 1 when the input is above threshold
    input  logic         valid,     // compare periods step only on edges with valid = 1
    output logic [N-1:0] code,      // DAC code
    output logic         cmp_clk,   // comparator strobe, high in the second half of a compare period
    output logic         cmp_en,    // comparator enable
    output logic         done,      // N decisions taken, code held
    output logic         fail       // with done: final code at either end of the span
);

    typedef enum logic [1:0] {
        S_IDLE = 2'd0,
        S_BIAS = 2'd1,
        S_CMP  = 2'd2,
        S_DONE = 2'd3
    } state_t;

    localparam logic [N-1:0] ALL_ONES = {N{1'b1}};
    localparam logic [N-1:0] MSB      = {1'b1, {(N-1){1'b0}}};
    localparam logic [3:0]   BIAS_END = 4'(BIAS - 1);

    state_t       state;
    logic         start_prev;
    logic [3:0]   bias_cnt;
    logic [N-1:0] mask;                    // one-hot bit under test

    wire          start_rise = start & ~start_prev;
    wire          busy       = (state == S_BIAS) || (state == S_CMP);
    wire [N-1:0]  decided    = cmp ? (code & ~mask) : code;   // code after this decision

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_prev <= 1'b1;            // no edge until start has been seen low
            state      <= S_IDLE;
            bias_cnt   <= 4'd0;
            mask       <= '0;
            code       <= '0;
            cmp_en     <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            start_prev <= start;

            if (start_rise && !busy) begin
                state    <= (BIAS == 0) ? S_CMP : S_BIAS;
                bias_cnt <= 4'd0;
                mask     <= MSB;
                code     <= MSB;
                cmp_en   <= 1'b1;
                done     <= 1'b0;
                fail     <= 1'b0;
            end else begin
                case (state)
                    S_BIAS: begin
                        bias_cnt <= bias_cnt + 4'd1;
                        if (bias_cnt == BIAS_END) state <= S_CMP;
                    end
                    S_CMP: if (valid) begin
                        code <= decided | (mask >> 1);
                        mask <= mask >> 1;
                        if (mask[0]) begin
                            state  <= S_DONE;
                            done   <= 1'b1;
                            cmp_en <= 1'b0;
                            fail   <= (decided == '0) || (decided == ALL_ONES);
                        end
                    end
                    default: ;             // S_IDLE, S_DONE: hold
                endcase
            end
        end
    end

    // glitch-free: the state changes only just after a rising edge, while clk is high
    assign cmp_clk = (state == S_CMP) & ~clk;

    // Parameter range, checked at elaboration.
    if (N < 2 || N > 30) begin : g_bad_n
        $error("pt_search: N must be 2 to 30");
    end
    if (BIAS < 0 || BIAS > 15) begin : g_bad_bias
        $error("pt_search: BIAS must be 0 to 15");
    end

endmodule
