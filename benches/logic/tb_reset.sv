// Reset test of the trim logic from unknown inputs, in Icarus.

// Run by benches/logic/run_reset.py (bench `reset`, row logic_reset). T = 20 us:
//   0 .. 3 T        every input unknown: clk, rst_n, start, cmp_out, mode, votes, otp_code, otp_tc
//   3 T .. 7 T      clk runs; every other input still unknown
//   7.3 T           rst_n low; start, cmp_out, mode, votes and the fuses unknown for two clocks
//   9.3 T           start = 0, mode 0, votes 1, otp_code = 101101, otp_tc = 010011, cmp_out from
//                   the behavioural comparator
//   11.7 T          rst_n high; then three starts, each after twelve idle clocks: a magnitude
//                   search for code 37 (three strobes a decision) and a TC search for code 22 (one
//                   strobe), each with start held 20 clocks past done, and compare mode with start
//                   high for thirteen clocks
// From 7.3 T to the end every output is sampled every quarter period (an eighth of a period off
// the clock's edges) and at every change of any output. Before 9.3 T the muxes pass the still
// unknown fuses to trim and tc; those samples are printed apart ("codes_while_otp_unknown"), not
// counted. Prints "samples = N", "sampled_bits = N", "unknown_outputs = N" (output bits found X
// or Z over all samples) and the searches' results.

`timescale 1ns / 1ps

module tb_reset;

    localparam real T         = 20000.0;   // ns
    localparam int  TARGET    = 37;        // the magnitude search must end on this code
    localparam int  TC_TARGET = 22;        // and the TC search on this one

    logic       clk, rst_n, start, cmp_out;
    logic [1:0] mode, votes;
    logic [5:0] otp_code, otp_tc;
    logic [5:0] trim, tc;
    logic       cmp_en, cmp_clk, done, trim_active, tc_active, decision, valid;

    pt_trim_ctrl dut (.*);

    // CLOCK, UNKNOWN FOR THE FIRST THREE PERIODS
    initial begin
        clk = 1'bx;
        #(3 * T) clk = 1'b0;
        forever #(T / 2) clk = ~clk;                 // rising edges at (k + 1/2) T
    end

    // BEHAVIOURAL COMPARATOR
    // VREF above VTST when the code under test is above its target; cmp_out follows the
    // comparator only once the inputs are known
    logic cmp_known = 1'b0, cmp_decision = 1'b0, tc_phase = 1'b0;
    always @(posedge cmp_clk)
        cmp_decision <= #200 (tc_phase ? (tc > 6'(TC_TARGET)) : (trim > 6'(TARGET)));
    always @* cmp_out = cmp_known ? (cmp_decision & cmp_en) : 1'bx;

    // SAMPLING
    logic sample_ctrl = 1'b0, sample_codes = 1'b0;
    int   n_samples = 0, n_bits = 0, n_unknown = 0, n_codes_x_otp = 0;

    function automatic int unknown_bits(input logic [11:0] v);
        int n = 0;
        for (int i = 0; i < 12; i++) if ($isunknown(v[i])) n++;
        return n;
    endfunction

    task automatic sample(input string why);
        int n;
        if (!sample_ctrl) return;
        n_samples++;
        n = unknown_bits({5'b00000, cmp_en, cmp_clk, done, trim_active, tc_active, decision,
                          valid});
        n_bits += 7;
        if (sample_codes) begin
            n += unknown_bits({trim, tc});
            n_bits += 12;
        end else begin
            n_codes_x_otp += unknown_bits({trim, tc});
        end
        if (n > 0) begin
            n_unknown += n;
            $display({"UNKNOWN t = %0.3f us (%s): trim %b tc %b cmp_en %b cmp_clk %b done %b ",
                      "trim_active %b tc_active %b decision %b valid %b"},
                     $realtime / 1000.0, why, trim, tc, cmp_en, cmp_clk, done, trim_active,
                     tc_active, decision, valid);
        end
    endtask

    initial #(T / 8) forever #(T / 4) sample("quarter period");   // between the clock's edges
    always @(trim or tc or cmp_en or cmp_clk or done or trim_active or tc_active or decision
             or valid)
        sample("output change");

    // THE SEQUENCE
    int         n_done = 0, n_valid = 0;
    realtime    t_e0 = -1, t_done = -1;
    logic [5:0] found, found_tc;

    always @(posedge cmp_en) t_e0 = $realtime;
    always @(posedge valid) n_valid++;
    realtime    t_search [1:2];

    always @(posedge done) begin
        n_done++;
        t_done = $realtime;
        if (n_done == 1) found = trim;
        if (n_done == 2) found_tc = tc;
        if (n_done <= 2) t_search[n_done] = (t_done - t_e0) / T;
    end

    task automatic run_start(input int held_clocks);
        #(12 * T + 0.3 * T);
        start = 1'b1;
        #((3 + held_clocks + 20) * T);
        start = 1'b0;
    endtask

    initial begin
        rst_n    = 1'bx;
        start    = 1'bx;
        mode     = 2'bxx;
        votes    = 2'bxx;
        otp_code = 6'bxxxxxx;
        otp_tc   = 6'bxxxxxx;
        #(7.3 * T);
        rst_n = 1'b0;
        sample_ctrl = 1'b1;
        #(2 * T);
        start        = 1'b0;
        mode         = 2'd0;
        votes        = 2'd1;
        otp_code     = 6'b101101;
        otp_tc       = 6'b010011;
        cmp_known    = 1'b1;
        // the muxes settle in the same time step, in an order of their own
        #1 sample_codes = 1'b1;
        #(2.4 * T - 1);
        rst_n = 1'b1;

        run_start(2 + 6 * 3);                        // magnitude search, three strobes a decision
        mode     = 2'd2;
        votes    = 2'd0;
        tc_phase = 1'b1;
        run_start(2 + 6 * 2);                        // TC search
        mode = 2'd1;
        run_start(10 - 20);                          // compare mode, start high 13 clocks
        #(12 * T);

        $display("samples = %0d", n_samples);
        $display("sampled_bits = %0d", n_bits);
        $display("codes_while_otp_unknown = %0d", n_codes_x_otp);
        if (n_done == 3)
            $display({"search: magnitude code %0d (target %0d) in %0.1f clocks, TC code %0d ",
                      "(target %0d) in %0.1f clocks, compare mode %0d decisions"},
                     found, TARGET, t_search[1], found_tc, TC_TARGET, t_search[2], n_valid - 6);
        else
            $display("search: done rose %0d times (three starts expected)", n_done);
        $display("unknown_outputs = %0d", n_unknown);
        $finish;
    end

endmodule
