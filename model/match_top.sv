// Stage model at given inputs and configurations

`timescale 1ns / 1ps

module match_top;

  logic       clk = 1'b0;
  real        vin = 0.0;
  logic [3:0] cfg = 4'b0001;
  logic [5:0] t;
  real        residue;

  stage_model stage (.clk(clk), .vin(vin), .cfg(cfg), .t(t), .residue(residue));

  always #25 clk = ~clk;

  // one conversion a line of "vin k", residue read after the sampling edge
  initial begin
    string input_path;
    string output_path;
    int    source;
    int    sink;
    real   level;
    int    k;
    if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "match_top: no +inputs file");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "match_top: no +out file");
    source = $fopen(input_path, "r");
    if (source == 0) $fatal(1, "match_top: cannot open %s", input_path);
    sink = $fopen(output_path, "w");
    if (sink == 0) $fatal(1, "match_top: cannot write %s", output_path);
    while ($fscanf(source, "%f %d\n", level, k) == 2) begin
      @(posedge clk);
      #1;
      vin = level;
      cfg = 4'b0001 << k;
      @(negedge clk);
      #1;
      $fdisplay(sink, "%.9e %0d %0d %.9e", level, k, $countones(t), residue);
    end
    if (!$feof(source)) $fatal(1, "match_top: unreadable line in %s", input_path);
    $fclose(source);
    $fclose(sink);
    $finish;
  end

endmodule
