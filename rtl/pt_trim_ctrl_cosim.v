// d_cosim wrapper of pt_trim_ctrl with one input vector and one output vector.

// vlnggen reorders separate ports, so the order is fixed here. The first node listed on a d_cosim
// port is the vector's highest bit:
//   adut [clk rst_n start cmp_out mode1 mode0 votes1 votes0 otp5 .. otp0 otc5 .. otc0]
//   +    [trim5 .. trim0 tc5 .. tc0 cmp_en cmp_clk done trim_active tc_active decision valid] ctrl
// Build from build/cosim: ngspice -- vlnggen pt_trim_ctrl_cosim.v pt_trim_ctrl.sv (the .v first,
// since the library is named after it). The library's shim keeps the last outputs it reported in
// static storage for the whole ngspice run, resets included, so a deck uses one instance of it and
// starts every transient with each output at 0 (benches/include/logic_io.spice).

module pt_trim_ctrl_cosim (
    input  wire [19:0] in,
    output wire [18:0] out
);

    pt_trim_ctrl u_ctrl (
        .clk         (in[19]),
        .rst_n       (in[18]),
        .start       (in[17]),
        .cmp_out     (in[16]),
        .mode        (in[15:14]),
        .votes       (in[13:12]),
        .otp_code    (in[11:6]),
        .otp_tc      (in[5:0]),
        .trim        (out[18:13]),
        .tc          (out[12:7]),
        .cmp_en      (out[6]),
        .cmp_clk     (out[5]),
        .done        (out[4]),
        .trim_active (out[3]),
        .tc_active   (out[2]),
        .decision    (out[1]),
        .valid       (out[0])
    );

endmodule
