// Self-checking bench of the trim logic around the model's VREF, in Icarus.

// benches/logic/run_logic.py writes the two input files, compiles the bench with the logic and
// the tester's search (rtl/pt_search.sv), runs it and reads what it prints:
//   +vref=FILE   the VREF tables, 64 values each (a set's VREF(k) at 27 C, then its VREF at T2
//                against the TC code): one IEEE-754 double a line in hex, so that the bench adds
//                exactly the numbers the emulation added
//   +cases=FILE  one case a line: kind id set mode votes otp otc phase1_ppm phase2_ppm aux aux2
//                pins_at pins_to table_trim table_tc answer n_vtst n_noise, then vcos, the n_vtst
//                VTST values and the noise at each of the n_noise strobes, as hex doubles
// It prints "FAIL <case id> <what>" for each failed check, and last
// "RESULT cases = N checks = N failures = N".
//
// Clock: 50 kHz, rising edges at (k + 1/2) T. A case's edges are counted from E0, the third rising
// edge after start rises. Outputs are sampled at E + T/4 and E + 3T/4 (never on a clock edge),
// the times of their edges are compared with the clock's, and their edges are counted over each
// case; each case starts where the last one ended, and the bench keeps what the logic holds.
//
// The behavioural comparator decides at each rising edge of cmp_clk, VREF + vcos + noise[i] >
// VTST, i the strobe's number in the case (the emulation's sum in its order). VREF is the trim
// code's entry of table_trim, or in mode 2 the TC code's entry of table_tc; VTST is the case's
// one value (modes 0 and 2), the value of the window (compare cases), or the tester's DAC
// VTST = vtst[0] + code vtst[1] from the tester's search (tester cases). The decision shows
// 200 ns later (the comparator's decision-time limit) and holds until the next strobe; cmp_out
// reads 0 while cmp_en is low.
//
// Case kinds (aux, phase1 and phase2 as fractions of T, in ppm):
//   1 search    start rises phase1 after an edge; falls phase2 after E(aux)
//   2 held      start held high for 50 clocks after done
//   3 during    a second rising edge of start lands on E(aux), inside the search: ignored
//   4 reset     rst_n low at E0 + (aux / 2 + 0.2) T for two clocks, start high through it and
//               after: everything cleared at once, and nothing starts
//   5 fused     reset, no start: otp_code and otp_tc through 64 codes and their complements,
//               trim and tc following each within 1 ns with no clock edge between
//   6 compare   mode 1 at the fused code; start falls phase2 after E(aux), so that it is seen low
//               at E(aux + 3); aux2 decisions are expected, their majorities in answer's bits
//   7 tester    mode 1 with the tester's search of VTST on the decisions read inverted; start
//               falls phase2 after E(aux); the search must end on answer
//   8 readback  reset, then four clocks: trim = otp_code and tc = answer
//   9 idle      mode 3: start rises and falls after E(aux); nothing changes
// pins_at >= 0: mode and votes move to pins_to (mode * 4 + votes) phase2 after E(pins_at).

`timescale 1ns / 1ps

module tb_pt_trim_ctrl;

    localparam real T        = 20000.0;   // trim clock period, ns (50 kHz)
    localparam real T_DECIDE = 200.0;     // comparator decision delay, ns
    localparam real TOL      = 0.001;     // edge times are exact in this zero-delay bench, ns
    localparam int  MAX_TABLES = 64;
    localparam int  MAX_VTST   = 64;
    localparam int  MAX_NOISE  = 1024;
    localparam int  HOLD       = 50;      // clocks that a held start stays high after done
    localparam int  K_SEARCH = 1, K_HELD = 2, K_DURING = 3, K_RESET = 4, K_FUSED = 5;
    localparam int  K_COMPARE = 6, K_TESTER = 7, K_READBACK = 8, K_IDLE = 9;

    // LOGIC UNDER TEST
    logic       clk, rst_n, start, cmp_out;
    logic [1:0] mode, votes;
    logic [5:0] otp_code, otp_tc;
    logic [5:0] trim, tc;
    logic       cmp_en, cmp_clk, done, trim_active, tc_active, decision, valid;

    pt_trim_ctrl dut (.*);

    initial clk = 1'b0;
    always #(T / 2) clk = ~clk;

    // TESTER'S SEARCH OF VTST
    // VTST drives INN, so the search reads the decision inverted
    logic       search_rst_n = 1'b0, search_start = 1'b0;
    logic [9:0] search_code;
    logic       search_clk, search_en, search_done, search_fail;

    pt_search #(.N(10), .BIAS(2)) tester (
        .clk(clk), .rst_n(search_rst_n), .start(search_start), .cmp(~decision), .valid(valid),
        .code(search_code), .cmp_clk(search_clk), .cmp_en(search_en), .done(search_done),
        .fail(search_fail)
    );

    // CHECKS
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

    // EDGES OF THE OUTPUTS
    typedef struct packed {
        int clk_rise, clk_fall, en_rise, en_fall, done_rise, done_fall;
        int act_rise, act_fall, tca_rise, tca_fall, valid_rise, valid_fall;
    } counts_t;

    counts_t n_edges = '0;
    realtime t_clk_rise = -1, t_clk_fall = -1, t_en_rise = -1, t_en_fall = -1;
    realtime t_done_rise = -1, t_done_fall = -1, t_act_rise = -1, t_tca_rise = -1;
    realtime t_valid_rise = -1, t_valid_fall = -1;
    int      n_trim_moves = 0, n_tc_moves = 0;

    always @(posedge cmp_clk)     begin n_edges.clk_rise++;   t_clk_rise   = $realtime; end
    always @(negedge cmp_clk)     begin n_edges.clk_fall++;   t_clk_fall   = $realtime; end
    always @(posedge cmp_en)      begin n_edges.en_rise++;    t_en_rise    = $realtime; end
    always @(negedge cmp_en)      begin n_edges.en_fall++;    t_en_fall    = $realtime; end
    always @(posedge done)        begin n_edges.done_rise++;  t_done_rise  = $realtime; end
    always @(negedge done)        begin n_edges.done_fall++;  t_done_fall  = $realtime; end
    always @(posedge trim_active) begin n_edges.act_rise++;   t_act_rise   = $realtime; end
    always @(negedge trim_active) n_edges.act_fall++;
    always @(posedge tc_active)   begin n_edges.tca_rise++;   t_tca_rise   = $realtime; end
    always @(negedge tc_active)   n_edges.tca_fall++;
    always @(posedge valid)       begin n_edges.valid_rise++; t_valid_rise = $realtime; end
    always @(negedge valid)       begin n_edges.valid_fall++; t_valid_fall = $realtime; end
    always @(trim)                n_trim_moves++;
    always @(tc)                  n_tc_moves++;

    always @(posedge cmp_clk) begin
        check(cmp_en === 1'b1, "cmp_clk rose with cmp_en low");
        check(clk === 1'b0, "cmp_clk rose in the first half of a period");
    end

    // THE CASE RUNNING
    int          case_kind, case_mode, case_votes, n_vote, t_trim, t_tc;
    int          n_vtst, n_noise;
    real         vcos;
    real         vtst_list [0:MAX_VTST - 1];
    real         noise [0:MAX_NOISE - 1];
    logic [63:0] vref_bits [0:64 * MAX_TABLES - 1];

    // BEHAVIOURAL COMPARATOR
    int   n_strobes;
    logic raw [0:MAX_NOISE - 1];     // each strobe's decision (1: VREF above VTST)
    logic cmp_decision = 1'b0;

    assign cmp_out = cmp_decision & cmp_en;

    function automatic real vtst_now();
        if (case_kind == K_TESTER)
            return vtst_list[0] + real'(search_code) * vtst_list[1];
        if (case_kind == K_COMPARE || (case_kind == K_RESET && case_mode == 1))
            return vtst_list[n_strobes / n_vote];
        return vtst_list[0];
    endfunction

    always @(posedge cmp_clk) begin : comparator
        real  v, vt;
        logic [5:0] index;
        if (n_strobes >= n_noise) begin
            check(1'b0, $sformatf("strobe %0d, beyond the case's %0d", n_strobes + 1, n_noise));
        end else begin
            index = (case_mode == 2) ? tc : trim;
            check(!$isunknown(index), "the code under test unknown at a strobe");
            v  = $bitstoreal(vref_bits[64 * (case_mode == 2 ? t_tc : t_trim) + int'(index)])
                 + vcos + noise[n_strobes];
            vt = vtst_now();
            raw[n_strobes] = (v > vt);
            cmp_decision <= #(T_DECIDE) (v > vt);
        end
        n_strobes++;
    end

    // majority of window w's strobes
    function automatic logic majority(input int w);
        int ones = 0;
        for (int j = 0; j < n_vote; j++) ones += raw[w * n_vote + j];
        return 2 * ones > n_vote;
    endfunction

    // code under test in window w (w = 0..5), or the result (w = 6): each majority of 1 cleared
    // the bit it was made on
    function automatic logic [5:0] trial(input int w);
        logic [5:0] code = 6'b000000;
        for (int i = 0; i < w && i < 6; i++)
            if (!majority(i)) code[5 - i] = 1'b1;
        if (w < 6) code[5 - w] = 1'b1;
        return code;
    endfunction

    // TIMING OF A CASE, from E0
    int p_stop;                      // compare: start seen low at E(p_stop)

    function automatic int window_len();
        return (case_mode == 0) ? n_vote : n_vote + 1;
    endfunction

    function automatic int end_edge();
        return (case_mode == 1) ? p_stop : 2 + 6 * window_len();
    endfunction

    // windows decided by the edge E(p)
    function automatic int decided(input int p);
        int n = (p < 2) ? 0 : (p - 2) / window_len();
        if (case_mode == 1) begin
            n = 0;
            while (2 + (n + 1) * window_len() <= p && 2 + (n + 1) * window_len() < p_stop) n++;
        end
        return (n > 6 && case_mode != 1) ? 6 : n;
    endfunction

    // period E(p)..E(p + 1): 0 before E0, 1 bias, 2 settling, 3 strobe, 4 done
    function automatic int phase(input int p);
        int q = p - 2;
        if (p < 0) return 0;
        if (p < 2) return 1;
        if (p >= end_edge()) return 4;
        if (case_mode == 0) return 3;
        return (q % window_len() == 0) ? 2 : 3;
    endfunction

    function automatic bit valid_edge(input int p);
        return case_mode != 0 && p >= 2 + window_len() && (p - 2) % window_len() == 0
               && p <= end_edge() && !(case_mode == 1 && p >= p_stop);
    endfunction

    // WHAT THE LOGIC HOLDS BETWEEN CASES
    logic       cur_act, cur_tca, cur_done, cur_decision;
    logic [5:0] cur_code, cur_tc;
    int         cur_mode;

    task automatic clear_state();
        cur_act = 1'b0;  cur_tca = 1'b0;  cur_done = 1'b0;  cur_decision = 1'b0;
        cur_code = 6'b0; cur_tc = 6'b0;   cur_mode = 0;
    endtask

    typedef struct packed {
        logic [5:0] trim, tc;
        logic       en, strobe, done, act, tca, decision, valid;
    } outputs_t;

    function automatic outputs_t held_outputs();
        outputs_t o;
        o.trim = (cur_act && cur_mode == 0) ? cur_code : otp_code;
        o.tc = cur_tca ? cur_tc : (otp_tc ^ 6'b100000);
        o.en = 1'b0;  o.strobe = 1'b0;  o.done = cur_done;  o.act = cur_act;  o.tca = cur_tca;
        o.decision = cur_decision;  o.valid = 1'b0;
        return o;
    endfunction

    function automatic outputs_t reset_outputs();
        outputs_t o = '0;
        o.trim = otp_code;
        o.tc = otp_tc ^ 6'b100000;
        return o;
    endfunction

    // outputs expected a quarter period into half h of E(p)..E(p + 1)
    function automatic outputs_t expected(input int p, input int h);
        outputs_t o;
        int ph = phase(p), n = decided(p);
        if (ph == 0) return held_outputs();
        o.en = (ph >= 1 && ph <= 3);
        o.strobe = (ph == 3 && h == 1);
        o.done = (ph == 4);
        o.act = (case_mode == 0) ? 1'b1 : cur_act;
        o.tca = (case_mode == 2) ? 1'b1 : cur_tca;
        o.trim = (case_mode == 0) ? trial(n) : otp_code;
        o.tc = (case_mode == 2) ? trial(n) : (o.tca ? cur_tc : (otp_tc ^ 6'b100000));
        o.valid = valid_edge(p);
        o.decision = (case_mode != 0 && n > 0) ? majority(n - 1) : cur_decision;
        return o;
    endfunction

    task automatic expect_outputs(input string where, input outputs_t o);
        check(trim === o.trim, $sformatf("%s: trim %b, expected %b", where, trim, o.trim));
        check(tc === o.tc, $sformatf("%s: tc %b, expected %b", where, tc, o.tc));
        check(cmp_en === o.en, $sformatf("%s: cmp_en %b, expected %b", where, cmp_en, o.en));
        check(cmp_clk === o.strobe, $sformatf("%s: cmp_clk %b, expected %b", where, cmp_clk,
                                              o.strobe));
        check(done === o.done, $sformatf("%s: done %b, expected %b", where, done, o.done));
        check(trim_active === o.act, $sformatf("%s: trim_active %b, expected %b", where,
                                               trim_active, o.act));
        check(tc_active === o.tca, $sformatf("%s: tc_active %b, expected %b", where, tc_active,
                                             o.tca));
        check(valid === o.valid, $sformatf("%s: valid %b, expected %b", where, valid, o.valid));
        check(decision === o.decision, $sformatf("%s: decision %b, expected %b", where, decision,
                                                 o.decision));
    endtask

    task automatic expect_edges(input string name, input int rose, input int fell,
                                input int want_rose, input int want_fell);
        check(rose == want_rose && fell == want_fell,
              $sformatf("%s rose %0d and fell %0d times, expected %0d and %0d", name, rose, fell,
                        want_rose, want_fell));
    endtask

    task automatic expect_counts(input counts_t c0, input counts_t want);
        counts_t c = n_edges;
        expect_edges("cmp_clk", c.clk_rise - c0.clk_rise, c.clk_fall - c0.clk_fall,
                     want.clk_rise, want.clk_fall);
        expect_edges("cmp_en", c.en_rise - c0.en_rise, c.en_fall - c0.en_fall,
                     want.en_rise, want.en_fall);
        expect_edges("done", c.done_rise - c0.done_rise, c.done_fall - c0.done_fall,
                     want.done_rise, want.done_fall);
        expect_edges("trim_active", c.act_rise - c0.act_rise, c.act_fall - c0.act_fall,
                     want.act_rise, want.act_fall);
        expect_edges("tc_active", c.tca_rise - c0.tca_rise, c.tca_fall - c0.tca_fall,
                     want.tca_rise, want.tca_fall);
        expect_edges("valid", c.valid_rise - c0.valid_rise, c.valid_fall - c0.valid_fall,
                     want.valid_rise, want.valid_fall);
    endtask

    // KINDS 1 TO 4, 6, 7 AND 9: ONE START
    task automatic run_case(input real ph1, input real ph2, input int aux, input int aux2,
                            input int pins_at, input int pins_to, input int answer);
        realtime e [0:400];         // E(p) at e[p + 3]
        realtime t3, t_rst = -1;
        int      p_fall, p_last, p_end, n_strobe_periods, n_valid, n_dec;
        counts_t c0 = n_edges, want = '0;
        logic    was_act = cur_act, was_tca = cur_tca, was_done = cur_done;
        bit      idle = (case_kind == K_IDLE);

        n_strobes = 0;
        if (case_kind == K_COMPARE || case_kind == K_TESTER) p_stop = aux + 3;
        else if (case_kind == K_RESET && case_mode == 1) p_stop = aux2 + 11;
        else p_stop = 1 << 20;
        p_end = idle ? 0 : end_edge();
        case (case_kind)
            K_HELD:   p_fall = p_end + HOLD;
            K_DURING: p_fall = p_end + 4;
            K_RESET:  p_fall = (case_mode == 1 ? aux2 : p_end) + 8;
            default:  p_fall = aux;
        endcase
        p_last = (p_fall + 3 > p_end + 1 ? p_fall + 3 : p_end + 1) + 3;
        if (case_kind == K_RESET) p_last = p_fall + 3;
        if (p_last + 3 > 400) $fatal(1, "tb_pt_trim_ctrl: case %0d is too long", case_id);

        if (case_kind == K_TESTER) begin
            search_rst_n = 1'b0;
            #1 search_rst_n = 1'b1;
        end
        @(posedge clk);
        t3 = $realtime;                                     // E(-3)
        fork
            begin
                #(ph1 * T) start = 1'b1;
                if (case_kind == K_TESTER) search_start = 1'b1;
            end
            begin
                #((p_fall + 3 + ph2) * T) start = 1'b0;
                search_start = 1'b0;
            end
        join_none
        if (case_kind == K_DURING)
            fork
                #((aux - 1 + ph2) * T) start = 1'b0;        // sampled low at E(aux - 3)
                #((aux + ph2) * T) start = 1'b1;            // and high at E(aux - 2)
            join_none
        if (pins_at >= 0)
            fork
                #((pins_at + 3 + ph2) * T) {mode, votes} = 4'(pins_to);
            join_none
        if (case_kind == K_RESET) begin
            t_rst = t3 + (3 + 0.5 * aux + 0.2) * T;
            fork
                begin
                    #(t_rst - t3) rst_n = 1'b0;
                    #1 expect_outputs("1 ns into the reset", reset_outputs());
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
                if (t_rst >= 0 && $realtime >= t_rst)
                    expect_outputs({where, ", reset"}, reset_outputs());
                else if (idle || p < 0)
                    expect_outputs({where, idle ? ", mode 3" : ", before E0"}, held_outputs());
                else
                    expect_outputs(where, expected(p, h));

                // the edges themselves, at the clock's edges
                if (!idle && (t_rst < 0 || $realtime < t_rst)) begin
                    if (p == 0 && h == 0) begin
                        check(near(t_en_rise, e[3]), "cmp_en did not rise at E0");
                        if (case_mode == 0 && !was_act)
                            check(near(t_act_rise, e[3]), "trim_active did not rise at E0");
                        if (case_mode == 2 && !was_tca)
                            check(near(t_tca_rise, e[3]), "tc_active did not rise at E0");
                        if (was_done)
                            check(near(t_done_fall, e[3]), "done did not fall at E0");
                    end
                    if (p >= 0 && phase(p) == 3 && h == 1)
                        check(near(t_clk_rise, e[p + 3] + T / 2),
                              $sformatf("cmp_clk did not rise at the falling edge after E%0d", p));
                    if (p >= 1 && phase(p - 1) == 3 && h == 0)
                        check(near(t_clk_fall, e[p + 3]),
                              $sformatf("cmp_clk did not fall at E%0d", p));
                    if (p >= 0 && valid_edge(p) && h == 0)
                        check(near(t_valid_rise, e[p + 3]),
                              $sformatf("valid did not rise at E%0d", p));
                    if (p >= 1 && valid_edge(p - 1) && h == 0)
                        check(near(t_valid_fall, e[p + 3]),
                              $sformatf("valid did not fall at E%0d", p));
                    if (p == p_end && h == 0) begin
                        check(near(t_done_rise, e[p + 3]),
                              $sformatf("done did not rise at E%0d", p));
                        check(near(t_en_fall, e[p + 3]),
                              $sformatf("cmp_en did not fall at E%0d", p));
                    end
                end
            end
        end

        // strobes and decisions over the case
        n_strobe_periods = 0;
        n_valid = 0;
        for (int p = 0; p < p_end; p++) begin
            if (phase(p) == 3 && (t_rst < 0 || e[3] + (p + 0.5) * T < t_rst)) n_strobe_periods++;
            if (valid_edge(p) && (t_rst < 0 || e[3] + p * T < t_rst)) n_valid++;
        end
        if (case_mode != 1 && !idle && valid_edge(p_end) && t_rst < 0) n_valid++;
        n_dec = decided(p_end);
        if (!idle) begin
            check(n_strobes == n_noise, $sformatf("%0d strobes, the case has %0d", n_strobes,
                                                  n_noise));
            check(n_strobes == n_strobe_periods, $sformatf("%0d strobes, expected %0d", n_strobes,
                                                           n_strobe_periods));
        end

        // what the case must have found
        if (t_rst < 0 && !idle) begin
            case (case_kind)
                K_COMPARE: begin
                    int bits = 0;
                    for (int w = 0; w < n_dec; w++) bits |= int'(majority(w)) << w;
                    check(n_dec == aux2, $sformatf("%0d decisions, expected %0d", n_dec, aux2));
                    check(bits == answer, $sformatf("decisions %b, the emulation gives %b", bits,
                                                    answer));
                end
                K_TESTER: begin
                    check(search_done === 1'b1, "the tester's search did not finish");
                    check(search_code === 10'(answer), $sformatf(
                          "the tester's search ended on %0d, the emulation on %0d", search_code,
                          answer));
                    check(search_fail === (answer == 0 || answer == 1023),
                          $sformatf("the tester's search's fail %b", search_fail));
                end
                default:
                    check(trial(6) == 6'(answer), $sformatf(
                          "code %0d from the decisions given, the emulation's code is %0d",
                          trial(6), answer));
            endcase
        end

        // edges over the case
        if (idle) begin
            want = '0;
        end else if (case_kind == K_RESET) begin
            want.clk_rise = n_strobe_periods;  want.clk_fall = n_strobe_periods;
            want.en_rise = 1;                  want.en_fall = 1;
            want.done_fall = int'(was_done);
            want.act_rise = int'(case_mode == 0 && !was_act);
            want.act_fall = int'(case_mode == 0 || was_act);
            want.tca_rise = int'(case_mode == 2 && !was_tca);
            want.tca_fall = int'(case_mode == 2 || was_tca);
            want.valid_rise = n_valid;         want.valid_fall = n_valid;
        end else begin
            want.clk_rise = n_strobe_periods;  want.clk_fall = n_strobe_periods;
            want.en_rise = 1;                  want.en_fall = 1;
            want.done_rise = 1;                want.done_fall = int'(was_done);
            want.act_rise = int'(case_mode == 0 && !was_act);
            want.tca_rise = int'(case_mode == 2 && !was_tca);
            want.valid_rise = n_valid;         want.valid_fall = n_valid;
        end
        expect_counts(c0, want);

        // what the logic holds now
        if (case_kind == K_RESET) begin
            clear_state();
        end else if (!idle) begin
            if (case_mode != 0 && n_dec > 0) cur_decision = majority(n_dec - 1);
            if (case_mode == 0) begin
                cur_act  = 1'b1;
                cur_code = trial(6);
            end
            if (case_mode == 2) begin
                cur_tca = 1'b1;
                cur_tc  = trial(6);
            end
            cur_mode = case_mode;
            cur_done = 1'b1;
        end
    endtask

    // KIND 5: RESET, THEN THE FUSED CODES STRAIGHT THROUGH THE MUXES
    task automatic run_fused(input real ph1);
        counts_t    c0;
        int         moves0, tc_moves0, moves = 0, tc_moves = 0;
        logic [5:0] code, last, last_tc;

        @(posedge clk);
        #(0.2 * T) rst_n = 1'b0;
        #1 expect_outputs("1 ns into the reset", reset_outputs());
        #(T - 1) rst_n = 1'b1;
        clear_state();
        c0 = n_edges;
        moves0 = n_trim_moves;
        tc_moves0 = n_tc_moves;
        last = otp_code;
        last_tc = otp_tc;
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
                expect_outputs($sformatf("otp_code %b otp_tc %b, before they change", otp_code,
                                         otp_tc), reset_outputs());
                otp_code = code;
                otp_tc = code ^ 6'b010101;
                if (code != last) moves++;
                if (otp_tc ^ last_tc) tc_moves++;
                last = code;
                last_tc = otp_tc;
                #1 expect_outputs($sformatf("1 ns after otp_code became %b and otp_tc %b", code,
                                            otp_tc), reset_outputs());
                check(tc === (otp_tc ^ 6'b100000), "tc is not otp_tc ^ 100000");
            end
        end
        expect_counts(c0, '0);
        check(n_trim_moves - moves0 == moves, $sformatf("trim moved %0d times for %0d otp changes",
                                                        n_trim_moves - moves0, moves));
        check(n_tc_moves - tc_moves0 == tc_moves, $sformatf(
              "tc moved %0d times for %0d otp_tc changes", n_tc_moves - tc_moves0, tc_moves));
    endtask

    // KIND 8: RESET, THEN THE FUSED CODES READ BACK
    task automatic run_readback(input real ph1, input int answer);
        counts_t c0;

        @(posedge clk);
        #(ph1 * T) rst_n = 1'b0;
        #1 expect_outputs("1 ns into the reset", reset_outputs());
        #(T - 1) rst_n = 1'b1;
        clear_state();
        c0 = n_edges;
        for (int k = 0; k < 8; k++) begin
            #(T / 2);
            expect_outputs("after the reset", held_outputs());
            check(tc === 6'(answer), $sformatf("tc %0d after the reset, the fused TC code is %0d",
                                               tc, answer));
        end
        expect_counts(c0, '0);
    endtask

    // THE CASES, FROM THE FILE
    initial begin : cases
        string       vref_file, cases_file;
        int          fd, n, kind, id, set, md, vt, otp, otc, ph1_ppm, ph2_ppm, aux, aux2;
        int          pins_at, pins_to, answer;
        logic [63:0] word;

        if (!$value$plusargs("vref=%s", vref_file) || !$value$plusargs("cases=%s", cases_file))
            $fatal(1, "tb_pt_trim_ctrl: +vref=FILE and +cases=FILE are needed");
        $readmemh(vref_file, vref_bits);
        fd = $fopen(cases_file, "r");
        if (fd == 0) $fatal(1, "tb_pt_trim_ctrl: cannot open %s", cases_file);

        // power-on reset, every input known
        start    = 1'b0;
        mode     = 2'd0;
        votes    = 2'd0;
        otp_code = 6'b000000;
        otp_tc   = 6'b000000;
        rst_n    = 1'b0;
        n_vote   = 1;
        n_noise  = 0;
        #(1.7 * T) rst_n = 1'b1;
        clear_state();

        forever begin
            n = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %h", kind, id,
                        set, md, vt, otp, otc, ph1_ppm, ph2_ppm, aux, aux2, pins_at, pins_to,
                        t_trim, t_tc, answer, n_vtst, n_noise, word);
            if (n == -1 || (n == 0 && $feof(fd))) break;
            if (n != 19 || md < 0 || md > 3 || vt < 0 || vt > 3 || otp < 0 || otp > 63
                || otc < 0 || otc > 63 || t_trim < 0 || t_trim >= MAX_TABLES || t_tc < 0
                || t_tc >= MAX_TABLES || n_vtst < 0 || n_vtst > MAX_VTST || n_noise < 0
                || n_noise > MAX_NOISE)
                $fatal(1, "tb_pt_trim_ctrl: unreadable case after case %0d (%0d fields)",
                       case_id, n);
            vcos = $bitstoreal(word);
            for (int i = 0; i < n_vtst; i++) begin
                if ($fscanf(fd, " %h", word) != 1)
                    $fatal(1, "tb_pt_trim_ctrl: case %0d is short of VTST values", id);
                vtst_list[i] = $bitstoreal(word);
            end
            for (int i = 0; i < n_noise; i++) begin
                if ($fscanf(fd, " %h", word) != 1)
                    $fatal(1, "tb_pt_trim_ctrl: case %0d is short of noise values", id);
                noise[i] = $bitstoreal(word);
            end
            case_id    = id;
            n_cases++;
            case_kind  = kind;
            case_mode  = md;
            case_votes = vt;
            n_vote     = (2 << vt) - 1;
            {mode, votes} = 4'(md * 4 + vt);
            otp_code   = 6'(otp);
            otp_tc     = 6'(otc);
            case (kind)
                K_SEARCH, K_HELD, K_DURING, K_RESET, K_COMPARE, K_TESTER, K_IDLE:
                    run_case(ph1_ppm / 1.0e6, ph2_ppm / 1.0e6, aux, aux2, pins_at, pins_to,
                             answer);
                K_FUSED:
                    run_fused(ph1_ppm / 1.0e6);
                K_READBACK:
                    run_readback(ph1_ppm / 1.0e6, answer);
                default:
                    $fatal(1, "tb_pt_trim_ctrl: case %0d has an unknown kind %0d", id, kind);
            endcase
        end
        $display("RESULT cases = %0d checks = %0d failures = %0d", n_cases, n_checks, n_failures);
        $finish;
    end

endmodule
