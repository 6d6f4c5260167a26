// Per-configuration offset trim

module trim #(
    parameter int L = 5
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              swap_en,
    input  logic              trim_en,
    input  logic [2:0]        code,
    input  logic [3:0]        cfg,
    input  logic [6:0]        b,
    output logic [10:0]       out
);

  localparam int RUN = 16384;

  logic [1:0]        k_now;
  logic [2:0]        code_delay[L];
  logic [1:0]        k_delay[L+1];
  logic [2:0]        code_b;
  logic [1:0]        k_b;
  logic [18:0]       acc[4];
  logic [18:0]       acc_next[4];
  logic [13:0]       count;
  logic [13:0]       count_base;
  logic              active;
  logic              restart;
  logic              take;
  logic              finish;
  logic signed [9:0] correction[4];
  logic signed [9:0] correction_next[4];
  logic [9:0]        level;
  logic signed [13:0] word;

  // configuration index of the conversion being captured
  always_comb begin
    case (cfg)
      4'b0010: k_now = 2'd1;
      4'b0100: k_now = 2'd2;
      4'b1000: k_now = 2'd3;
      default: k_now = 2'd0;
    endcase
  end

  // Capture k on the edge that captures D1 (code), before the sequencer advances cfg, and delay
  // both by L edges so that they meet the b of their own conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int stage = 0; stage < L; stage++) code_delay[stage] <= 3'd0;
      for (int stage = 0; stage <= L; stage++) k_delay[stage] <= 2'd0;
    end else begin
      code_delay[0] <= code;
      for (int stage = 1; stage < L; stage++) code_delay[stage] <= code_delay[stage-1];
      k_delay[0] <= k_now;
      for (int stage = 1; stage <= L; stage++) k_delay[stage] <= k_delay[stage-1];
    end
  end

  assign code_b = code_delay[L-1];
  assign k_b = k_delay[L];

  // A run starts in configuration 0 and is dropped when the rotation breaks, so that every
  // configuration gets exactly RUN / 4 codes even right after swap_en rises.
  assign active = trim_en && swap_en;
  assign restart = k_b != count[1:0];
  assign count_base = restart ? 14'd0 : count;
  assign take = active && (k_b == count_base[1:0]);
  assign finish = take && (count_base == 14'(RUN - 1));

  // accumulate b into its own configuration
  always_comb begin
    for (int index = 0; index < 4; index++) begin
      acc_next[index] = (active && !restart) ? acc[index] : 19'd0;
      if (take && k_b == 2'(index))
        acc_next[index] = acc_next[index] + {12'd0, b};
    end
  end

  // c_k = round((4 acc_k - sum) / 4096), in quarter LSB
  always_comb begin
    logic signed [22:0] sum;
    logic signed [22:0] difference;
    sum = 23'sd0;
    for (int index = 0; index < 4; index++)
      sum = sum + $signed({4'd0, acc_next[index]});
    for (int index = 0; index < 4; index++) begin
      difference = $signed({2'd0, acc_next[index], 2'd0}) - sum + 23'sd2048;
      correction_next[index] = 10'(difference >>> 12);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 14'd0;
      for (int index = 0; index < 4; index++) begin
        acc[index] <= 19'd0;
        correction[index] <= 10'sd0;
      end
    end else begin
      count <= take ? count_base + 14'd1 : 14'd0;
      for (int index = 0; index < 4; index++)
        acc[index] <= finish ? 19'd0 : acc_next[index];
      if (finish)
        for (int index = 0; index < 4; index++) correction[index] <= correction_next[index];
    end
  end

  // out = 4 (64 D1 + b) - c_k, held within 0 to 2047
  assign level = {1'b0, code_b, 6'd0} + {3'd0, b};
  assign word = $signed({2'b00, level, 2'b00}) - {{4{correction[k_b][9]}}, correction[k_b]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      out <= 11'd0;
    else if (word < 0)
      out <= 11'd0;
    else if (word > 14'sd2047)
      out <= 11'd2047;
    else
      out <= word[10:0];
  end

endmodule
