// pt_trim_ctrl: Peltrim's 6-bit trim search (successive approximation against the tester's VTST).
//
// Sequence (architecture, Trim sequence; review R1, R7), clk = 50 kHz from the chip, period T:
//   rising edge E0 after a synchronised rising edge of start:
//       trim_active = 1, cmp_en = 1, sar_code = 6'b100000 (bit 5 set)
//   E0..E2     two clocks for the comparator's bias (preamp tail, StrongARM, SR latch)
//   E2..E8     six compare periods, bit 5 down to bit 0. In each, VREF settles for the first half
//              period (10 us, ten time constants of the trim network) and cmp_clk is high for the
//              second half; the StrongARM evaluates when cmp_clk rises, the SR latch holds its
//              decision through the StrongARM's reset, and the next rising edge reads cmp_out.
//              cmp_out = 1 means VREF > VTST; code k raises VREF, so 1 clears the bit under test.
//              The same edge sets the next bit.
//   E8         done = 1, cmp_en = 0; sar_code is held and trim_active stays 1, so trim keeps the
//              found code for fusing. Eight clocks from E0 to E8, 160 us at 50 kHz.
// The search ends on the largest k with VREF(k) <= VTST.
//
// trim = trim_active ? sar_code : otp_code is a combinational mux, so a fused code reaches the
// switches with no load event (R7). Only a start sets trim_active; rst_n (power-on reset) clears
// it; cmp_en is never high without it.
//
// start is a level from the tester: two flops synchronise it and the search starts on its rising
// edge only. A rising edge during a search is ignored, and a start held high after done neither
// restarts the search nor disturbs the held code: start must go low before another search. The
// edge detector leaves reset as if start had been high, so a start already high when rst_n rises
// starts nothing until it has been low for two clocks and rises again.
//
// cmp_clk = cmp_phase & ~clk: cmp_phase changes only just after a rising edge, while clk is high
// and ~clk is low, so the AND cannot glitch (it is the gating-cell form for ~clk: a latch
// transparent while clk is high would pass cmp_phase unchanged).

module pt_trim_ctrl (
    input  logic       clk,          // 50 kHz trim clock
    input  logic       rst_n,        // chip power-on reset, asynchronous, active low
    input  logic       start,        // tester's start level, asynchronous to clk
    input  logic       cmp_out,      // pt_cmp decision: 1 when VREF > VTST
    input  logic [5:0] otp_code,     // fused code
    output logic [5:0] trim,         // TRIM5..TRIM0 to pt_trim
    output logic       cmp_en,       // pt_cmp enable
    output logic       cmp_clk,      // pt_cmp strobe, high in the second half of a compare period
    output logic       done,         // search finished, code held for fusing
    output logic       trim_active   // trim follows sar_code (1) or otp_code (0)
);

    typedef enum logic [1:0] {
        S_IDLE = 2'd0,   // after reset, or nothing started yet
        S_BIAS = 2'd1,   // comparator biasing, two clocks
        S_CMP  = 2'd2,   // compare periods, bit under test in mask
        S_DONE = 2'd3    // code found and held
    } state_t;

    state_t     state;
    logic [1:0] start_sync;   // [1] is the synchronised start
    logic       start_prev;   // start_sync[1] one clock earlier
    logic       bias_cnt;     // counts the two bias clocks
    logic [5:0] mask;         // one-hot bit under test
    logic [5:0] sar_code;
    logic       cmp_en_q;

    wire start_rise = start_sync[1] & ~start_prev;
    wire busy       = (state == S_BIAS) || (state == S_CMP);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync  <= 2'b11;     // reset as if start were high: no edge until it
            start_prev  <= 1'b1;      // has been seen low
            state       <= S_IDLE;
            bias_cnt    <= 1'b0;
            mask        <= 6'b000000;
            sar_code    <= 6'b000000;
            cmp_en_q    <= 1'b0;
            done        <= 1'b0;
            trim_active <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_prev <= start_sync[1];

            if (start_rise && !busy) begin
                state       <= S_BIAS;
                bias_cnt    <= 1'b0;
                mask        <= 6'b100000;
                sar_code    <= 6'b100000;
                cmp_en_q    <= 1'b1;
                done        <= 1'b0;
                trim_active <= 1'b1;
            end else begin
                case (state)
                    S_BIAS: begin
                        bias_cnt <= 1'b1;
                        if (bias_cnt) state <= S_CMP;
                    end
                    S_CMP: begin
                        // read the decision on the bit under test, set the next bit
                        sar_code <= (cmp_out ? (sar_code & ~mask) : sar_code) | (mask >> 1);
                        mask     <= mask >> 1;
                        if (mask[0]) begin
                            state    <= S_DONE;
                            done     <= 1'b1;
                            cmp_en_q <= 1'b0;
                        end
                    end
                    default: ;   // S_IDLE, S_DONE: hold
                endcase
            end
        end
    end

    wire cmp_phase = (state == S_CMP);

    assign cmp_clk = cmp_phase & ~clk;
    assign cmp_en  = cmp_en_q & trim_active;
    assign trim    = trim_active ? sar_code : otp_code;

endmodule
