// Reset test of the stage logic

`timescale 1ns / 1ps

module logic_reset;

  localparam int L = 5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        swap_en = 1'b1;
  logic        trim_en = 1'b1;
  logic [5:0]  t = 6'b000111;
  logic [6:0]  b = 7'd64;
  logic [3:0]  cfg;
  logic [2:0]  code;
  logic [10:0] out;

  ingaro_logic #(
      .L(L)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .swap_en(swap_en),
      .trim_en(trim_en),
      .t(t),
      .b(b),
      .cfg(cfg),
      .code(code),
      .out(out)
  );

  int unknown = 0;
  int checkpoints = 0;

  // count the output bits that are x or z
  task automatic look(input string when);
    logic [17:0] outputs;
    int count;
    outputs = {cfg, code, out};
    count = 0;
    for (int index = 0; index < 18; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) count++;
    checkpoints++;
    unknown += count;
    $display("%-28s cfg %b code %b out %b, %0d unknown", when, cfg, code, out, count);
  endtask

  task automatic clock_edge();
    #25 clk = 1'b1;
    #25 clk = 1'b0;
  endtask

  initial begin
    // power up with every register unknown, then assert reset without a clock
    #10 rst_n = 1'b0;
    #1 look("reset, no clock edge");

    repeat (3) begin
      clock_edge();
      look("reset, after an edge");
    end

    // release between edges and run past the delay line
    #5 rst_n = 1'b1;
    repeat (L + 4) begin
      clock_edge();
      look("running, after an edge");
    end

    $display("checkpoints = %0d", checkpoints);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
