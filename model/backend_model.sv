// Ideal back end of the pipeline

module backend_model #(
    parameter int  L = 5,
    parameter real VREF = 0.5
) (
    input  logic       clk,
    input  real        residue,
    output logic [6:0] b
);

  logic [6:0] pipeline[L];

  // quantize the held residue to 7 bits
  function automatic logic [6:0] quantize(input real value);
    real scaled;
    scaled = $floor((value / VREF + 1.0) * 64.0);
    if (scaled < 0.0) return 7'd0;
    if (scaled > 127.0) return 7'd127;
    return 7'(int'(scaled));
  endfunction

  initial begin
    foreach (pipeline[i]) pipeline[i] = 7'd64;
    b = 7'd64;
  end

  // b of conversion m - 1 - L on the bus after edge m
  always @(posedge clk) begin
    b <= pipeline[L-1];
    for (int i = L - 1; i > 0; i--) pipeline[i] <= pipeline[i-1];
    pipeline[0] <= quantize(residue);
  end

endmodule
