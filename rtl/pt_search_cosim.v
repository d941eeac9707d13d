// pt_search_cosim: d_cosim wrapper of the offset search instrument pt_search, one input vector and
// one output vector (ngspice's vlnggen reorders separate ports, so the order is fixed here).
//
// Build (from a folder of its own for each N, since the library is named after this file):
//   ngspice vlnggen -GN=12 ../../../rtl/pt_search_cosim.v ../../../rtl/pt_search.sv
// mk/build.mk makes N = 10 (offset runs), 11 and 12 (tests) in build/cosim/pt_search_nN/.
//
// In a d_cosim instance the first node listed on a port is the vector's highest bit, so the nodes
// are listed in the order below, top bit first:
//   in  [4:0]:   in[4] clk, in[3] rst_n, in[2] start, in[1] cmp, in[0] valid
//   out [N+3:0]: out[N+3:4] code[N-1:0], out[3] cmp_clk, out[2] cmp_en, out[1] done, out[0] fail
// Instance for N = 10:
//   asearch [clk rst_n start cmp valid]
//   +       [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cmp_clk cmp_en done fail] search
//   .model search d_cosim simulation="build/cosim/pt_search_n10/pt_search_cosim.so"
// N + 4 <= 31: vlnggen's interface moves a port of at most 31 bits.
// Use one instance of a library per deck: the library keeps its output history in static storage.

module pt_search_cosim #(
    parameter N    = 10,
    parameter BIAS = 2
) (
    input  wire [4:0]   in,
    output wire [N+3:0] out
);

    pt_search #(.N(N), .BIAS(BIAS)) u_search (
        .clk     (in[4]),
        .rst_n   (in[3]),
        .start   (in[2]),
        .cmp     (in[1]),
        .valid   (in[0]),
        .code    (out[N+3:4]),
        .cmp_clk (out[3]),
        .cmp_en  (out[2]),
        .done    (out[1]),
        .fail    (out[0])
    );

    // Elaboration-time check.
    if (N > 27) begin : g_too_wide
        $error("pt_search_cosim: N + 4 must fit 31 bits (N <= 27)");
    end

endmodule
