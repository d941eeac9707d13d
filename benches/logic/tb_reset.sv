// tb_reset: the trim logic (rtl/pt_trim_ctrl.sv) brought out of unknown inputs by its reset, in
// Icarus (iverilog -g2012). Run by benches/logic/run_reset.py (bench `reset`, row logic_reset).
//
// Sequence (T = 20 us, the 50 kHz trim clock):
//   0 .. 3 T        every input unknown: clk, rst_n, start, cmp_out, otp_code all X
//   3 T .. 7 T      clk runs; rst_n, start, cmp_out, otp_code still X
//   7.3 T           rst_n low (reset); start, cmp_out and otp_code still X for two clocks
//   9.3 T           start = 0, otp_code = 101101, cmp_out from the behavioural comparator
//   11.7 T          rst_n high; twelve clocks idle, then start rises: a search against VTST set
//                   for code 37; start stays high 20 clocks after it, falls, then twelve clocks
// From 7.3 T to the end, cmp_en, cmp_clk, done and trim_active are sampled, and from 9.3 T trim as
// well: every quarter period (an eighth of a period off the clock's edges) and at every change of
// any output. Before 9.3 T, trim = trim_active ? sar_code : otp_code passes the still unknown
// fused code on; those trim samples are printed apart ("trim_while_otp_unknown"), not counted.
// Prints "samples = N", "sampled_bits = N", "unknown_outputs = N" (output bits found X or Z over
// all samples) and the search's result.

`timescale 1ns / 1ps

module tb_reset;

    localparam real T      = 20000.0;   // ns
    localparam int  TARGET = 37;        // the search must end on this code

    logic       clk, rst_n, start, cmp_out;
    logic [5:0] otp_code;
    logic [5:0] trim;
    logic       cmp_en, cmp_clk, done, trim_active;

    pt_trim_ctrl dut (.*);

    // ---- the clock, unknown for the first three periods
    initial begin
        clk = 1'bx;
        #(3 * T) clk = 1'b0;
        forever #(T / 2) clk = ~clk;                 // rising edges at (k + 1/2) T
    end

    // ---- behavioural comparator: VREF above VTST when the trial code is above TARGET; cmp_out
    // follows the comparator only once the inputs are known
    logic cmp_known = 1'b0, decision = 1'b0;
    always @(posedge cmp_clk) decision <= #200 (trim > 6'(TARGET));
    always @* cmp_out = cmp_known ? (decision & cmp_en) : 1'bx;

    // ---- sampling
    logic sample_ctrl = 1'b0, sample_trim = 1'b0;
    int   n_samples = 0, n_bits = 0, n_unknown = 0, n_trim_x_otp = 0;

    function automatic int unknown_bits(input logic [9:0] v);
        int n = 0;
        for (int i = 0; i < 10; i++) if ($isunknown(v[i])) n++;
        return n;
    endfunction

    task automatic sample(input string why);
        int n;
        if (!sample_ctrl) return;
        n_samples++;
        n = unknown_bits({6'b000000, cmp_en, cmp_clk, done, trim_active});
        n_bits += 4;
        if (sample_trim) begin
            n += unknown_bits({4'b0000, trim});
            n_bits += 6;
        end else begin
            n_trim_x_otp += unknown_bits({4'b0000, trim});
        end
        if (n > 0) begin
            n_unknown += n;
            $display("UNKNOWN t = %0.3f us (%s): trim %b cmp_en %b cmp_clk %b done %b %s %b",
                     $realtime / 1000.0, why, trim, cmp_en, cmp_clk, done, "trim_active",
                     trim_active);
        end
    endtask

    initial #(T / 8) forever #(T / 4) sample("quarter period");   // between the clock's edges
    always @(trim or cmp_en or cmp_clk or done or trim_active) sample("output change");

    // ---- the sequence
    int      n_done = 0;
    realtime t_e0 = -1, t_done = -1;
    logic [5:0] found;

    always @(posedge trim_active) t_e0 = $realtime;
    always @(posedge done) begin
        n_done++;
        t_done = $realtime;
        found  = trim;
    end

    initial begin
        rst_n    = 1'bx;
        start    = 1'bx;
        otp_code = 6'bxxxxxx;
        #(7.3 * T);
        rst_n = 1'b0;
        sample_ctrl = 1'b1;
        #(2 * T);
        start     = 1'b0;
        otp_code  = 6'b101101;
        cmp_known = 1'b1;
        sample_trim = 1'b1;
        #(2.4 * T);
        rst_n = 1'b1;
        #(12 * T + 0.3 * T);
        start = 1'b1;
        #(3 * T + 8 * T + 20 * T);
        start = 1'b0;
        #(12 * T);
        $display("samples = %0d", n_samples);
        $display("sampled_bits = %0d", n_bits);
        $display("trim_while_otp_unknown = %0d", n_trim_x_otp);
        if (n_done == 1)
            $display("search: done %0.1f clocks after trim_active rose, code %0d (target %0d)",
                     (t_done - t_e0) / T, found, TARGET);
        else
            $display("search: done rose %0d times (one search expected)", n_done);
        $display("unknown_outputs = %0d", n_unknown);
        $finish;
    end

endmodule
