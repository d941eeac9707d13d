// tb_pt_trim_ctrl: self-checking bench of the trim logic (rtl/pt_trim_ctrl.sv) around the model's
// VREF(k), in Icarus (iverilog -g2012). benches/logic/run_logic.py writes its two input files from
// the model (model/peltrim_model.py), compiles and runs it, and reads what it prints:
//   +vref=FILE   VREF(k) of each parameter set, k = 0..63, set after set: one IEEE-754 double a
//                line in hex, so that the bench adds exactly the numbers the model added
//   +cases=FILE  one case a line: kind id set otp phase1_ppm phase2_ppm aux vtst vcos n0..n5 code
//                (vtst, vcos and the noise values n0..n5 as hex doubles, bit 5's decision first;
//                code: the model's own search, pm.sar, with the same VTST, offset and noise)
// It prints "FAIL <case id> <what>" for each failed check, and last
// "RESULT cases = N checks = N failures = N".
//
// Clock: 50 kHz, rising edges at (k + 1/2) T. A search's edges are counted from E0, the third
// rising edge after start rises (two synchronising flops, then the edge flop). Every output is
// sampled a quarter period after each clock edge, the times of its edges are compared with the
// clock's, and its edges are counted over each case; each case starts where the last one ended.
//
// The behavioural comparator decides at each rising edge of cmp_clk, VREF(trim) + vcos + noise[i]
// > VTST, i the decision's number in the search (the model's sum in the model's order), shows the
// decision 200 ns later (the comparator's decision-time limit) and holds it until the next strobe;
// cmp_out reads 0 while cmp_en is low (the comparator's latch is held at 0 then).
//
// Case kinds (aux, phase1 and phase2 as fractions of T, in ppm):
//   1 search   start rises phase1 after an edge; falls phase2 after E(aux), aux = -2..10
//   2 held     as 1, start held high for 50 clocks after done; the code must stay
//   3 during   start falls and rises again so that its synchronised edge lands on E(aux),
//              aux = 2..8, inside the search: ignored
//   4 reset    rst_n low at E0 + (aux / 2 + 0.2) T, aux = 0..15, for two clocks, start high through
//              it and at least six clocks after: trim = otp_code, cmp_en, cmp_clk, done and
//              trim_active low 1 ns into the reset and after, and nothing starts
//   5 fused    reset, no start: otp_code through all 64 codes and their complements, two changes
//              a clock, trim following each within 1 ns with no clock edge between

`timescale 1ns / 1ps

module tb_pt_trim_ctrl;

    localparam real T         = 20000.0;   // trim clock period, ns (50 kHz)
    localparam real T_DECIDE  = 200.0;     // comparator decision delay, ns
    localparam real TOL       = 0.001;     // edge times are exact in this zero-delay bench, ns
    localparam int  MAX_SETS  = 16;
    localparam int  HOLD      = 50;        // clocks that a held start stays high after done
    localparam int  K_SEARCH  = 1, K_HELD = 2, K_DURING = 3, K_RESET = 4, K_FUSED = 5;

    // ---- the logic
    logic       clk, rst_n, start, cmp_out;
    logic [5:0] otp_code;
    logic [5:0] trim;
    logic       cmp_en, cmp_clk, done, trim_active;

    pt_trim_ctrl dut (.*);

    initial clk = 1'b0;
    always #(T / 2) clk = ~clk;

    // ---- checks
    int n_checks = 0, n_failures = 0, n_cases = 0, case_id = -1;

    task automatic check(input bit ok, input string what);
        n_checks++;
        if (!ok) begin
            n_failures++;
            $display("FAIL %0d %s (t = %0.3f us)", case_id, what, $realtime / 1000.0);
        end
    endtask

    function automatic bit near(input realtime a, input realtime b);
        return (a - b < TOL) && (b - a < TOL);
    endfunction

    // ---- edges of the outputs: counted, and the last one's time kept
    int      n_clk_rise = 0, n_clk_fall = 0, n_en_rise = 0, n_en_fall = 0;
    int      n_done_rise = 0, n_done_fall = 0, n_act_rise = 0, n_act_fall = 0, n_trim_moves = 0;
    realtime t_clk_rise = -1, t_clk_fall = -1, t_en_rise = -1, t_en_fall = -1;
    realtime t_done_rise = -1, t_done_fall = -1, t_act_rise = -1;

    always @(posedge cmp_clk)     begin n_clk_rise++;  t_clk_rise  = $realtime; end
    always @(negedge cmp_clk)     begin n_clk_fall++;  t_clk_fall  = $realtime; end
    always @(posedge cmp_en)      begin n_en_rise++;   t_en_rise   = $realtime; end
    always @(negedge cmp_en)      begin n_en_fall++;   t_en_fall   = $realtime; end
    always @(posedge done)        begin n_done_rise++; t_done_rise = $realtime; end
    always @(negedge done)        begin n_done_fall++; t_done_fall = $realtime; end
    always @(posedge trim_active) begin n_act_rise++;  t_act_rise  = $realtime; end
    always @(negedge trim_active) n_act_fall++;
    always @(trim)                n_trim_moves++;

    // cmp_en is the AND of its flop and trim_active: it can never rise before trim_active
    always @(posedge cmp_en) check(trim_active === 1'b1, "cmp_en rose with trim_active low");
    always @(posedge cmp_clk) begin
        check(cmp_en === 1'b1, "cmp_clk rose with cmp_en low");
        check(clk === 1'b0, "cmp_clk rose in the first half of a period");
    end

    // ---- VREF(k) of every parameter set and the behavioural comparator
    logic [63:0] vref_bits [0:64 * MAX_SETS - 1];
    int          set_id;
    real         vtst, vcos;
    real         noise [0:5];
    int          n_decisions;       // decisions in the current search
    logic        dec [0:5];         // the decisions given (1: VREF above VTST)
    logic        decision = 1'b0;

    assign cmp_out = decision & cmp_en;

    always @(posedge cmp_en) n_decisions = 0;

    always @(posedge cmp_clk) begin : comparator
        real v;
        if (n_decisions >= 6) begin
            check(1'b0, "a seventh decision in one search");
        end else begin
            check(!$isunknown(trim), "trim unknown at a strobe");
            v = $bitstoreal(vref_bits[64 * set_id + int'(trim)]) + vcos + noise[n_decisions];
            dec[n_decisions] = (v > vtst);
            decision <= #(T_DECIDE) (v > vtst);
        end
        n_decisions++;
    end

    // the SAR's trial code in compare period p (p = 2..7), or its result (p = 8), from the
    // decisions given so far: each 1 cleared the bit it was made on
    function automatic logic [5:0] trial_code(input int p);
        logic [5:0] code = 6'b000000;
        for (int i = 0; i < 6 && i < p - 2; i++)
            if (!dec[i]) code[5 - i] = 1'b1;
        if (p <= 7) code[5 - (p - 2)] = 1'b1;
        return code;
    endfunction

    // ---- what the logic holds between cases
    logic       cur_active, cur_done;
    logic [5:0] cur_code;           // sar_code held (when cur_active)

    task automatic expect_idle(input string where, input logic active, input logic done_level,
                               input logic [5:0] code);
        check(trim_active === active, $sformatf("%s: trim_active %b, expected %b", where,
                                                trim_active, active));
        check(cmp_en === 1'b0, $sformatf("%s: cmp_en %b, expected 0", where, cmp_en));
        check(cmp_clk === 1'b0, $sformatf("%s: cmp_clk %b, expected 0", where, cmp_clk));
        check(done === done_level, $sformatf("%s: done %b, expected %b", where, done, done_level));
        check(trim === code, $sformatf("%s: trim %b, expected %b", where, trim, code));
    endtask

    // counts of output edges over one case against those expected
    typedef struct packed {
        int clk_rise, clk_fall, en_rise, en_fall, done_rise, done_fall, act_rise, act_fall;
    } counts_t;

    function automatic counts_t snapshot();
        counts_t c;
        c.clk_rise = n_clk_rise;   c.clk_fall = n_clk_fall;
        c.en_rise = n_en_rise;     c.en_fall = n_en_fall;
        c.done_rise = n_done_rise; c.done_fall = n_done_fall;
        c.act_rise = n_act_rise;   c.act_fall = n_act_fall;
        return c;
    endfunction

    task automatic expect_edges(input string name, input int rose, input int fell,
                                input int want_rose, input int want_fell);
        check(rose == want_rose && fell == want_fell,
              $sformatf("%s rose %0d and fell %0d times, expected %0d and %0d", name, rose, fell,
                        want_rose, want_fell));
    endtask

    task automatic expect_counts(input counts_t c0, input counts_t want);
        counts_t c = snapshot();
        expect_edges("cmp_clk", c.clk_rise - c0.clk_rise, c.clk_fall - c0.clk_fall,
                     want.clk_rise, want.clk_fall);
        expect_edges("cmp_en", c.en_rise - c0.en_rise, c.en_fall - c0.en_fall,
                     want.en_rise, want.en_fall);
        expect_edges("done", c.done_rise - c0.done_rise, c.done_fall - c0.done_fall,
                     want.done_rise, want.done_fall);
        expect_edges("trim_active", c.act_rise - c0.act_rise, c.act_fall - c0.act_fall,
                     want.act_rise, want.act_fall);
    endtask

    // ---- kinds 1 to 4: one search, disturbed or not
    task automatic run_search(input int kind, input real ph1, input real ph2, input int aux,
                              input logic [5:0] expect_code);
        realtime e [0:HOLD + 20];   // E(p) at e[p + 3], p = -3 ...
        realtime t3, t_rst = -1;
        int      p_fall, p_last, n_strobes;
        counts_t c0 = snapshot(), want;
        logic    was_active = cur_active, was_done = cur_done;
        logic [5:0] code_before = cur_active ? cur_code : otp_code;

        case (kind)
            K_HELD:   p_fall = 8 + HOLD;
            K_DURING: p_fall = 12;
            K_RESET:  p_fall = 16;
            default:  p_fall = aux;
        endcase
        p_last = (p_fall > 9 ? p_fall : 9) + 3;

        @(posedge clk);
        t3 = $realtime;                                     // E(-3)
        fork
            #(ph1 * T) start = 1'b1;
            #((p_fall + 3 + ph2) * T) start = 1'b0;
        join_none
        if (kind == K_DURING)
            fork
                #((aux - 1 + ph2) * T) start = 1'b0;        // sampled low at E(aux - 3)
                #((aux + ph2) * T) start = 1'b1;            // and high at E(aux - 2)
            join_none
        if (kind == K_RESET) begin
            t_rst = t3 + (3 + 0.5 * aux + 0.2) * T;
            fork
                begin
                    #(t_rst - t3) rst_n = 1'b0;
                    #1 expect_idle("1 ns into the reset", 1'b0, 1'b0, otp_code);
                    #(2 * T - 1) rst_n = 1'b1;
                end
            join_none
        end

        for (int p = -3; p <= p_last; p++) begin
            if (p > -3) @(posedge clk);
            e[p + 3] = $realtime;
            for (int h = 0; h < 2; h++) begin
                string where;
                #(h == 0 ? T / 4 : T / 2);              // E(p) + T/4, then E(p) + 3T/4
                where = $sformatf("E%0d + %0d/4 T", p, 1 + 2 * h);
                if (t_rst >= 0 && $realtime >= t_rst) begin
                    expect_idle({where, ", reset"}, 1'b0, 1'b0, otp_code);
                end else if (p < 0) begin
                    expect_idle({where, ", before E0"}, was_active, was_done, code_before);
                end else if (p <= 7) begin
                    check(trim_active === 1'b1, {where, ": trim_active not 1 in the search"});
                    check(cmp_en === 1'b1, {where, ": cmp_en not 1 in the search"});
                    check(done === 1'b0, {where, ": done not 0 in the search"});
                    check(cmp_clk === (h == 1 && p >= 2),
                          $sformatf("%s: cmp_clk %b in the search", where, cmp_clk));
                    if (p <= 2)
                        check(trim === 6'b100000, $sformatf("%s: trim %b, expected 100000",
                                                           where, trim));
                    else
                        check(trim === trial_code(p), $sformatf("%s: trim %b, the trial code is %b",
                                                               where, trim, trial_code(p)));
                end else begin
                    expect_idle({where, ", after done"}, 1'b1, 1'b1, expect_code);
                end
                // the edges themselves, at the clock's edges
                if (t_rst < 0 || $realtime < t_rst) begin
                    if (p == 0 && h == 0) begin
                        check(near(t_en_rise, e[3]), "cmp_en did not rise at E0");
                        if (!was_active)
                            check(near(t_act_rise, e[3]), "trim_active did not rise at E0");
                        if (was_done)
                            check(near(t_done_fall, e[3]), "done did not fall at E0");
                    end
                    if (p >= 2 && p <= 7 && h == 1)
                        check(near(t_clk_rise, e[p + 3] + T / 2),
                              $sformatf("cmp_clk did not rise at the falling edge after E%0d", p));
                    if (p >= 3 && p <= 8 && h == 0)
                        check(near(t_clk_fall, e[p + 3]),
                              $sformatf("cmp_clk did not fall at E%0d", p));
                    if (p == 8 && h == 0) begin
                        check(near(t_done_rise, e[11]), "done did not rise at E8");
                        check(near(t_en_fall, e[11]), "cmp_en did not fall at E8");
                        check(n_decisions == 6, $sformatf("%0d decisions in the search",
                                                          n_decisions));
                        check(trim === trial_code(8), $sformatf(
                              "trim %b at done, the decisions given make %b", trim, trial_code(8)));
                    end
                end
            end
        end

        if (kind == K_RESET) begin
            n_strobes = 0;
            for (int p = 2; p <= 7; p++)
                if (e[3] + (p + 0.5) * T < t_rst) n_strobes++;
            want = '{n_strobes, n_strobes, 1, 1, 0, int'(was_done), int'(!was_active), 1};
            cur_active = 1'b0;
            cur_done   = 1'b0;
        end else begin
            want = '{6, 6, 1, 1, 1, int'(was_done), int'(!was_active), 0};
            cur_active = 1'b1;
            cur_done   = 1'b1;
            cur_code   = expect_code;
        end
        expect_counts(c0, want);
    endtask

    // ---- kind 5: reset, then the fused code straight through the mux
    task automatic run_fused(input real ph1);
        counts_t    c0, want;
        int         moves0, moves = 0;
        logic [5:0] code, last;

        @(posedge clk);
        #(0.2 * T) rst_n = 1'b0;
        #1 expect_idle("1 ns into the reset", 1'b0, 1'b0, otp_code);
        #(T - 1) rst_n = 1'b1;
        cur_active = 1'b0;
        cur_done   = 1'b0;
        c0 = snapshot();
        moves0 = n_trim_moves;
        last = otp_code;
        for (int k = 0; k < 64; k++) begin
            realtime t_edge;
            @(posedge clk);
            t_edge = $realtime;
            for (int h = 0; h < 2; h++) begin
                // one change in each half period, 0.05 T to 0.40 T after its edge, at a phase
                // that moves from clock to clock: never on an edge, 1 ns checks before the next
                real frac = ((k * 37 + h * 11) % 64) / 64.0 + ph1;
                if (frac >= 1.0) frac -= 1.0;
                #(t_edge + (0.5 * h + 0.05 + 0.35 * frac) * T - $realtime);
                code = (h == 0) ? 6'(k) : ~6'(k);
                expect_idle($sformatf("otp_code %b, before it changes to %b", otp_code, code),
                            1'b0, 1'b0, otp_code);
                otp_code = code;
                if (code != last) moves++;
                last = code;
                #1 expect_idle($sformatf("1 ns after otp_code became %b", code), 1'b0, 1'b0, code);
            end
        end
        want = '{0, 0, 0, 0, 0, 0, 0, 0};
        expect_counts(c0, want);
        check(n_trim_moves - moves0 == moves, $sformatf("trim moved %0d times for %0d otp changes",
                                                        n_trim_moves - moves0, moves));
    endtask

    // ---- the cases, from the file
    initial begin : cases
        string      vref_file, cases_file;
        int         fd, n, kind, id, set, otp, ph1_ppm, ph2_ppm, aux, code;
        logic [63:0] vtst_b, vcos_b, nb0, nb1, nb2, nb3, nb4, nb5;

        if (!$value$plusargs("vref=%s", vref_file) || !$value$plusargs("cases=%s", cases_file))
            $fatal(1, "tb_pt_trim_ctrl: +vref=FILE and +cases=FILE are needed");
        $readmemh(vref_file, vref_bits);
        fd = $fopen(cases_file, "r");
        if (fd == 0) $fatal(1, "tb_pt_trim_ctrl: cannot open %s", cases_file);

        // power-on reset, every input known
        start    = 1'b0;
        otp_code = 6'b000000;
        set_id   = 0;
        vtst     = 0.0;
        vcos     = 0.0;
        for (int i = 0; i < 6; i++) noise[i] = 0.0;
        rst_n    = 1'b0;
        #(1.7 * T) rst_n = 1'b1;
        cur_active = 1'b0;
        cur_done   = 1'b0;
        cur_code   = 6'b000000;

        forever begin
            n = $fscanf(fd, "%d %d %d %d %d %d %d %h %h %h %h %h %h %h %h %d\n", kind, id, set, otp,
                        ph1_ppm, ph2_ppm, aux, vtst_b, vcos_b, nb0, nb1, nb2, nb3, nb4, nb5, code);
            if (n == -1) break;
            if (n != 16 || set < 0 || set >= MAX_SETS || otp < 0 || otp > 63)
                $fatal(1, "tb_pt_trim_ctrl: unreadable case after case %0d (%0d fields)",
                       case_id, n);
            case_id  = id;
            n_cases++;
            set_id   = set;
            otp_code = 6'(otp);
            vtst     = $bitstoreal(vtst_b);
            vcos     = $bitstoreal(vcos_b);
            noise[0] = $bitstoreal(nb0);
            noise[1] = $bitstoreal(nb1);
            noise[2] = $bitstoreal(nb2);
            noise[3] = $bitstoreal(nb3);
            noise[4] = $bitstoreal(nb4);
            noise[5] = $bitstoreal(nb5);
            case (kind)
                K_SEARCH, K_HELD, K_DURING, K_RESET:
                    run_search(kind, ph1_ppm / 1.0e6, ph2_ppm / 1.0e6, aux, 6'(code));
                K_FUSED:
                    run_fused(ph1_ppm / 1.0e6);
                default:
                    $fatal(1, "tb_pt_trim_ctrl: case %0d has an unknown kind %0d", id, kind);
            endcase
        end
        $display("RESULT cases = %0d checks = %0d failures = %0d", n_cases, n_checks, n_failures);
        $finish;
    end

endmodule
