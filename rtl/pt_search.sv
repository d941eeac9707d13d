// pt_search: closed-loop offset search instrument (simulation product, synthesisable style).
//
// The comparator under test sits in an N-bit successive-approximation loop: the bench's ideal DAC
// (outside the IP) turns code c into v(c) = l_ideal - span/2 + c span/2^N at the comparator's
// input, and the search drives v(c) onto the comparator's effective threshold in N clocks instead
// of the span/accuracy clocks of a ramp (architecture, Search instrument; review R5). The method is
// the one of "Closed-loop Simulation Method for Evaluation of Static Offset in Discrete-Time
// Comparators", section III; its section IV.A gives the behavioural cases the tests repeat.
//
// Sequence, clock period T, from the rising edge E0 after a rising edge of start:
//   E0          cmp_en = 1, code = 2^(N-1), so v(c) = l_ideal, the centre of the span
//   E0..EB      BIAS clocks for the comparator's bias (parameter, default 2 like pt_trim_ctrl)
//   then N compare periods, bit N-1 down to bit 0: the bit is set at a rising edge, the input
//   settles for the first half period, cmp_clk is high for the second half (the comparator decides
//   when it rises and holds its decision), and the next rising edge reads cmp:
//   cmp = 1 (input above threshold) clears the bit; the same edge sets the next bit.
//   A compare period steps (reads cmp, clears or sets bits, counts the decision) only on a rising
//   edge with valid = 1; bias clocks count every clock. Tied high, every compare period decides
//   as above. In the tester's search of VTST, valid is the trim logic's one-clock strobe that
//   comes with each majority decision of compare mode.
//   After the last decision: done = 1, cmp_en = 0, code held.
//   fail = 1 with done when the final code is 0 or 2^N - 1: a code at either end means the
//   threshold lies outside the span (or the comparator never answered), a failed search, not a
//   figure.
// The final code is the largest c with v(c) <= threshold for a comparator that reads 1 at and
// above its threshold. The measured threshold is the final bin's centre v(c) + span/2^(N+1),
// within span/2^(N+1) of the true one; the bench computes it from code.
//
// start: the search starts on its rising edge (one flop of edge detection; the bench drives start
// synchronously or slowly); an edge during a search is ignored, and start must go low before
// another search. cmp_clk = cmp_phase & ~clk, glitch-free as cmp_phase changes only while clk is
// high.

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

    assign cmp_clk = (state == S_CMP) & ~clk;

    // Parameter range, checked at elaboration.
    if (N < 2 || N > 30) begin : g_bad_n
        $error("pt_search: N must be 2 to 30");
    end
    if (BIAS < 0 || BIAS > 15) begin : g_bad_bias
        $error("pt_search: BIAS must be 0 to 15");
    end

endmodule
