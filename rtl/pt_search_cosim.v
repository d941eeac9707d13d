// d_cosim wrapper of pt_search with one input vector and one output vector.

// vlnggen reorders separate ports, so the order is fixed here. The first node listed on a d_cosim
// port is the vector's highest bit:
//   asearch [clk rst_n start cmp valid]
//   +       [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cmp_clk cmp_en done fail] search   (N = 10)
// Build in a folder of its own for each N (the library is named after this file):
// ngspice -- vlnggen -GN=12 pt_search_cosim.v pt_search.sv. vlnggen moves a port of at most 31
// bits, so N + 4 <= 31. The library's shim keeps the last outputs it reported in static storage
// for the whole ngspice run, so a deck uses one instance of it.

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
