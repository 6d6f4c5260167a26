// Stage logic for d_cosim

module ingaro_cosim (
    input  logic [16:0] in,
    output logic [17:0] out
);

  // one vector each way, because vlnggen reorders separate ports
  ingaro_logic logic_core (
      .clk(in[16]),
      .rst_n(in[15]),
      .swap_en(in[14]),
      .trim_en(in[13]),
      .t(in[12:7]),
      .b(in[6:0]),
      .cfg(out[17:14]),
      .code(out[13:11]),
      .out(out[10:0])
  );

endmodule
