// pt_trim_ctrl_cosim: d_cosim wrapper of pt_trim_ctrl, one input vector and one output vector
// (ngspice's vlnggen reorders separate ports, so the order is fixed here).
//
// Build (from build/cosim): ngspice vlnggen ../../rtl/pt_trim_ctrl_cosim.v ../../rtl/pt_trim_ctrl.sv
// The .v file comes first: vlnggen names the library after the first *.v file.
//
// In a d_cosim instance the first node listed on a port is the vector's highest bit, so the nodes
// are listed in the order below, top bit first:
//   in  [9:0]: in[9] clk, in[8] rst_n, in[7] start, in[6] cmp_out, in[5:0] otp_code[5:0]
//   out [9:0]: out[9:4] trim[5:0], out[3] cmp_en, out[2] cmp_clk, out[1] done, out[0] trim_active
// Instance:
//   adut [clk rst_n start cmp_out otp5 otp4 otp3 otp2 otp1 otp0]
//   +    [trim5 trim4 trim3 trim2 trim1 trim0 cmp_en cmp_clk done trim_active] trim_ctrl
//   .model trim_ctrl d_cosim simulation="build/cosim/pt_trim_ctrl_cosim.so"
// Use one instance of a library per deck: the library keeps its output history in static storage.

module pt_trim_ctrl_cosim (
    input  wire [9:0] in,
    output wire [9:0] out
);

    pt_trim_ctrl u_ctrl (
        .clk         (in[9]),
        .rst_n       (in[8]),
        .start       (in[7]),
        .cmp_out     (in[6]),
        .otp_code    (in[5:0]),
        .trim        (out[9:4]),
        .cmp_en      (out[3]),
        .cmp_clk     (out[2]),
        .done        (out[1]),
        .trim_active (out[0])
    );

endmodule
