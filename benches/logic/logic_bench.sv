// Swap and trim logic around the stage model

`timescale 1ns / 1ps

// Reference trim of the bench, fed one back-end code at a time
class trim_reference;
  localparam int RUN = 16384;

  int acc[4];
  int correction[4];
  int taken;
  int runs;

  function new();
    acc = '{0, 0, 0, 0};
    correction = '{0, 0, 0, 0};
    taken = 0;
    runs = 0;
  endfunction

  // output word in quarter LSB before it is held within 0 to 2047
  function int raw_word(input int d1, input int k, input int b);
    return 4 * (64 * d1 + b) - correction[k];
  endfunction

  function int word(input int d1, input int k, input int b);
    int value;
    value = raw_word(d1, k, b);
    if (value < 0) return 0;
    if (value > 2047) return 2047;
    return value;
  endfunction

  // Add one code while trim_en and swap_en are high. A run takes the configurations in the
  // order 0, 1, 2, 3, and a code out of that order drops the run; configuration 0 starts a new one.
  function void add(input bit active, input int k, input int b);
    int total;
    if (!active) begin
      clear();
      return;
    end
    if (k != taken % 4) begin
      clear();
      if (k != 0) return;
    end
    acc[k] += b;
    taken++;
    if (taken < RUN) return;

    // c_k = round((4 acc_k - sum) / 4096), half up
    total = acc[0] + acc[1] + acc[2] + acc[3];
    for (int index = 0; index < 4; index++)
      correction[index] = int'($floor(real'(4 * acc[index] - total) / 4096.0 + 0.5));
    runs++;
    clear();
  endfunction

  function void clear();
    acc = '{0, 0, 0, 0};
    taken = 0;
  endfunction
endclass

module logic_bench;

  localparam int L = 5;
  localparam int RUN = 16384;
  localparam real VREF = 0.5;
  localparam real LSB = VREF / 64.0;
  localparam real TWO_PI = 6.283185307179586;

  // Offsets that the bench adds to the residue, in back-end LSB, one set for each part. They
  // carry quarter fractions so that every correction has fractional bits.
  real offset_sets[4][4] = '{
      '{2.25, -1.50, 0.75, -3.00},
      '{-2.75, 1.25, 3.50, -0.25},
      '{0.50, 2.75, -1.25, -2.00},
      '{-3.25, -0.75, 1.50, 2.50}
  };

  // calibration sine: odd cycles in one run, so each configuration sees a uniform phase grid
  localparam int CAL_CYCLES = 1001;
  localparam real CAL_AMPLITUDE = 0.4456;

  // full-scale sine at fs/12
  localparam real FULL_SCALE = 0.5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        swap_en = 1'b1;
  logic        trim_en = 1'b0;
  real         vin = 0.0;
  logic [5:0]  t;
  real         residue;
  real         residue_shifted;
  logic [6:0]  b;
  logic [3:0]  cfg;
  logic [2:0]  code;
  logic [10:0] out;

  stage_model stage (
      .clk(clk),
      .vin(vin),
      .cfg(cfg),
      .t(t),
      .residue(residue)
  );

  backend_model #(
      .L(L)
  ) backend (
      .clk(clk),
      .residue(residue_shifted),
      .b(b)
  );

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

  always #25 clk = ~clk;

  // bench offset of the configuration in amplify, taken when the stage samples
  int  offset_set = 0;
  int  amplify_k = 0;
  real offset_volts;

  always @(negedge clk) amplify_k <= config_index(cfg);

  always_comb offset_volts = offset_sets[offset_set][amplify_k] * LSB;
  always_comb residue_shifted = residue + offset_volts;

  function automatic int config_index(input logic [3:0] word);
    case (word)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  function automatic int quantize(input real value);
    real scaled;
    scaled = $floor((value / VREF + 1.0) * 64.0);
    if (scaled < 0.0) return 0;
    if (scaled > 127.0) return 127;
    return int'(scaled);
  endfunction

  // bookkeeping of every conversion, by conversion number
  localparam int MAX_CONVERSIONS = 100000;
  int  d1_of[MAX_CONVERSIONS];
  int  k_of[MAX_CONVERSIONS];
  real residue_of[MAX_CONVERSIONS];
  int  expected_of[MAX_CONVERSIONS];
  int  late_of[MAX_CONVERSIONS];

  trim_reference reference = new();
  trim_reference late_reference = new();

  int checks = 0;
  int failures = 0;
  int late_differs = 0;
  int late_differs_held = 0;
  int clamped_low = 0;
  int clamped_high = 0;
  bit held_part = 1'b0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // conversion n is captured on edge n + 1, and its code b is on the bus at edge n + L + 2
  int  edge_count = 0;
  logic [3:0] expected_cfg = 4'b0001;
  int  expected_code = 0;
  int  pending_word = -1;
  int  pending_late = -1;

  always @(posedge clk) begin
    if (rst_n) begin
      int n;
      int k_edge;
      int late_k;
      bit active;

      edge_count++;
      n = edge_count - 1;
      k_edge = config_index(cfg);

      // the sequencer and encoder from the edge before
      if (edge_count > 1) begin
        check(cfg == expected_cfg, $sformatf("cfg %b, expected %b", cfg, expected_cfg));
        check(int'(code) == expected_code, $sformatf("code %0d, expected %0d", code, expected_code));
      end

      // the output word from the edge before
      if (pending_word >= 0) begin
        check(int'(out) == pending_word,
              $sformatf("out %0d, expected %0d (conversion %0d)", out, pending_word, n - L - 2));
        if (pending_late != pending_word) begin
          late_differs++;
          if (held_part) late_differs_held++;
        end
      end

      // capture conversion n on this edge
      if (n < MAX_CONVERSIONS) begin
        d1_of[n] = $countones(t);
        k_of[n] = k_edge;
        residue_of[n] = residue_shifted;
      end
      expected_code = $countones(t);
      expected_cfg = swap_en ? {expected_cfg[2:0], expected_cfg[3]} : 4'b0001;

      // b of conversion n - L - 1 meets its own D1 and k
      pending_word = -1;
      pending_late = -1;
      if (n - L - 1 >= 0) begin
        int m;
        m = n - L - 1;
        check(int'(b) == quantize(residue_of[m]),
              $sformatf("b %0d, expected %0d of conversion %0d", b, quantize(residue_of[m]), m));
        active = trim_en && swap_en;
        if (reference.raw_word(d1_of[m], k_of[m], int'(b)) < 0) clamped_low++;
        if (reference.raw_word(d1_of[m], k_of[m], int'(b)) > 2047) clamped_high++;
        pending_word = reference.word(d1_of[m], k_of[m], int'(b));
        reference.add(active, k_of[m], int'(b));

        // a logic that took k a conversion late would pair D1(m) with k(m + 1)
        late_k = k_of[m + 1];
        pending_late = late_reference.word(d1_of[m], late_k, int'(b));
        late_reference.add(active, late_k, int'(b));
      end
    end
  end

  // corrections against the offsets that the bench added
  task automatic check_corrections(input int set, input string what);
    real mean;
    mean = 0.0;
    for (int k = 0; k < 4; k++) mean += offset_sets[set][k] / 4.0;
    $display("%s: corrections %0d %0d %0d %0d (quarter LSB), runs %0d", what,
             reference.correction[0], reference.correction[1], reference.correction[2],
             reference.correction[3], reference.runs);
    for (int k = 0; k < 4; k++) begin
      real ideal;
      ideal = 4.0 * (offset_sets[set][k] - mean);
      check(reference.correction[k] - ideal <= 1.0 && ideal - reference.correction[k] <= 1.0,
            $sformatf("%s: c_%0d = %0d, offsets give %.2f", what, k, reference.correction[k], ideal));
    end
  endtask

  task automatic check_unchanged(input int held[4], input string what);
    for (int k = 0; k < 4; k++)
      check(reference.correction[k] == held[k],
            $sformatf("%s: c_%0d = %0d, was %0d", what, k, reference.correction[k], held[k]));
  endtask

  // stimulus, one conversion per rising edge
  int conversion = 0;
  int sine_index = 0;

  task automatic convert(input int count, input int kind);
    repeat (count) begin
      @(posedge clk);
      case (kind)
        0: vin <= CAL_AMPLITUDE * $sin(TWO_PI * real'((CAL_CYCLES * (conversion % RUN)) % RUN) / RUN + 0.3);
        1: begin
          vin <= FULL_SCALE * $sin(TWO_PI * real'(sine_index % 12) / 12.0);
          sine_index++;
        end
        default: vin <= 0.0;
      endcase
      conversion++;
    end
  endtask

  // change the enables for the next edge, right after the edge that started a conversion
  task automatic set_enables(input bit swap, input bit trim);
    swap_en <= swap;
    trim_en <= trim;
  endtask

  int saved[4];
  int runs_before;

  initial begin
    $display("logic bench: L = %0d, run of %0d conversions", L, RUN);

    // reset between edges
    #60 rst_n = 1'b1;
    convert(24, 0);

    $display("full trim");
    set_enables(1'b1, 1'b1);
    convert(RUN + 16, 0);
    set_enables(1'b1, 1'b0);
    convert(L + 4, 0);
    check(reference.runs == 1, $sformatf("full trim: %0d runs completed", reference.runs));
    check_corrections(0, "full trim");

    $display("run cut short");
    saved = reference.correction;
    offset_set = 1;
    convert(24, 0);
    set_enables(1'b1, 1'b1);
    convert(6000, 0);
    set_enables(1'b1, 1'b0);
    convert(L + 4, 0);
    check(reference.runs == 1, $sformatf("run cut short: %0d runs completed", reference.runs));
    check_unchanged(saved, "run cut short");

    $display("trim_en raised again");
    set_enables(1'b1, 1'b1);
    convert(RUN + 16, 0);
    set_enables(1'b1, 1'b0);
    convert(L + 4, 0);
    check(reference.runs == 2, $sformatf("trim again: %0d runs completed", reference.runs));
    check_corrections(1, "trim again");

    $display("swap_en held low after a trim, trim_en high");
    saved = reference.correction;
    offset_set = 2;
    held_part = 1'b1;
    set_enables(1'b0, 1'b1);
    convert(RUN + 16, 0);
    set_enables(1'b1, 1'b0);
    convert(L + 4, 0);
    held_part = 1'b0;
    check_unchanged(saved, "swap_en low");

    $display("swap_en toggled in a run");
    runs_before = reference.runs;
    offset_set = 3;
    set_enables(1'b1, 1'b1);
    convert(9000, 0);
    set_enables(1'b0, 1'b1);
    offset_set = 2;
    convert(7, 0);
    set_enables(1'b1, 1'b1);
    convert(RUN + 16, 0);
    set_enables(1'b1, 1'b0);
    convert(L + 4, 0);
    check(reference.runs == runs_before + 1,
          $sformatf("swap toggled: %0d runs completed", reference.runs - runs_before));
    check_corrections(2, "swap toggled");

    // The sine is coherent with the swap, so pause it for one conversion between parts to bring
    // its peaks into every configuration. Offsets other than the trimmed ones push the words past
    // both ends.
    $display("full-scale sine at fs/12, trim_en low");
    saved = reference.correction;
    offset_set = 3;
    repeat (4) begin
      convert(300, 1);
      convert(1, 2);
    end
    check_unchanged(saved, "sine at fs/12");

    convert(L + 4, 2);

    // the bench must tell a logic that takes k a conversion late
    $display("words that a late k would change: %0d, %0d of them with swap_en low", late_differs,
             late_differs_held);
    check(late_differs_held > 0, "a k taken a conversion late would pass");
    $display("words held at 0: %0d, at 2047: %0d", clamped_low, clamped_high);
    check(clamped_low > 0 && clamped_high > 0, "the sine reached neither end of the word");

    $display("conversions = %0d", conversion);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
