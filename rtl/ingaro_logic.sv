// Stage logic

module ingaro_logic #(
    parameter int L = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        swap_en,
    input  logic        trim_en,
    input  logic [5:0]  t,
    input  logic [6:0]  b,
    output logic [3:0]  cfg,
    output logic [2:0]  code,
    output logic [10:0] out
);

  swap_sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .swap_en(swap_en),
      .cfg(cfg)
  );

  thermometer_encoder encoder (
      .clk(clk),
      .rst_n(rst_n),
      .t(t),
      .code(code)
  );

  trim #(
      .L(L)
  ) offset_trim (
      .clk(clk),
      .rst_n(rst_n),
      .swap_en(swap_en),
      .trim_en(trim_en),
      .code(code),
      .cfg(cfg),
      .b(b),
      .out(out)
  );

endmodule
