// Pipeline model testbench

`timescale 1ns / 1ps

module model_top;

  localparam int L = 5;
  localparam int TRIM_RUN = 16384;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        swap_en = 1'b1;
  logic        trim_en = 1'b0;
  real         vin = 0.0;
  logic [5:0]  t;
  real         residue;
  logic [6:0]  b;
  logic [3:0]  cfg;
  logic [2:0]  code;
  logic [10:0] out;

  stage_model stage (.clk(clk), .vin(vin), .cfg(cfg), .t(t), .residue(residue));
  backend_model #(.L(L)) backend (.clk(clk), .residue(residue), .b(b));
  ingaro_logic #(.L(L)) logic_block (
      .clk(clk), .rst_n(rst_n), .swap_en(swap_en), .trim_en(trim_en),
      .t(t), .b(b), .cfg(cfg), .code(code), .out(out));

  always #25 clk = ~clk;

  // run settings, from plusargs
  string output_path = "model_run.txt";
  string mode = "trimmed";
  bit    trim_allowed = 1'b1;
  int    warm_up = 16;
  int    cal_cycles = 1001;
  real   cal_amplitude = 0.4456;
  real   cal_phase = 0.3;
  // Hold trim_en a few edges past one run, because a run may wait for configuration 0 to begin.
  // The run that follows is cut short and changes nothing.
  int    trim_extra = 8;
  int    gap = 16;
  int    ramp_samples = 34816;
  real   ramp_low = -0.5078125;
  real   ramp_high = 0.5078125;
  int    sine_samples = 4096;
  int    sine_cycles = 1983;
  real   sine_amplitude = 0.4456;
  real   sine_phase = 0.7;

  // conversion log, indexed by conversion number
  int    total;
  int    phase_of[];
  real   vin_of[];
  int    d1_of[];
  int    k_of[];
  int    b_of[];
  int    out_of[];
  int    conversion = -1;

  // phase of each conversion: 0 warm-up, 1 trim, 2 gap, 3 ramp, 4 sine, 5 flush
  function automatic int phase_at(input int n);
    int trim_start;
    trim_start = warm_up;
    if (n < trim_start) return 0;
    if (n < trim_start + TRIM_RUN + trim_extra) return 1;
    if (n < trim_start + TRIM_RUN + trim_extra + gap) return 2;
    if (n < trim_start + TRIM_RUN + trim_extra + gap + ramp_samples) return 3;
    if (n < trim_start + TRIM_RUN + trim_extra + gap + ramp_samples + sine_samples) return 4;
    return 5;
  endfunction

  function automatic real input_at(input int n);
    int p;
    int ramp_start;
    int sine_start;
    longint sine_step;
    p = phase_at(n);
    ramp_start = warm_up + TRIM_RUN + trim_extra + gap;
    sine_start = ramp_start + ramp_samples;
    if (p <= 2)
      return cal_amplitude * $sin(6.283185307179586 * ((cal_cycles * (n % TRIM_RUN)) % TRIM_RUN) / TRIM_RUN + cal_phase);
    if (p == 3)
      return ramp_low + (ramp_high - ramp_low) * (n - ramp_start + 0.5) / ramp_samples;
    if (p == 4) begin
      sine_step = sine_cycles;
      sine_step = (sine_step * (n - sine_start)) % sine_samples;
      return sine_amplitude * $sin(6.283185307179586 * sine_step / sine_samples + sine_phase);
    end
    return 0.0;
  endfunction

  initial begin
    void'($value$plusargs("out=%s", output_path));
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("warm_up=%d", warm_up));
    void'($value$plusargs("cal_cycles=%d", cal_cycles));
    void'($value$plusargs("cal_amplitude=%f", cal_amplitude));
    void'($value$plusargs("cal_phase=%f", cal_phase));
    void'($value$plusargs("trim_extra=%d", trim_extra));
    void'($value$plusargs("ramp_samples=%d", ramp_samples));
    void'($value$plusargs("ramp_low=%f", ramp_low));
    void'($value$plusargs("ramp_high=%f", ramp_high));
    void'($value$plusargs("sine_samples=%d", sine_samples));
    void'($value$plusargs("sine_cycles=%d", sine_cycles));
    void'($value$plusargs("sine_amplitude=%f", sine_amplitude));
    void'($value$plusargs("sine_phase=%f", sine_phase));

    // Hold the swap or the trim for the comparison runs. The timeline stays that of a trimmed run,
    // so every mode sees the same inputs and the same noise draws.
    case (mode)
      "trimmed": ;
      "untrimmed": trim_allowed = 1'b0;
      "held": begin
        trim_allowed = 1'b0;
        swap_en = 1'b0;
      end
      default: $fatal(1, "model_top: unknown mode %s", mode);
    endcase
    total = warm_up + TRIM_RUN + trim_extra + gap + ramp_samples + sine_samples + L + 4;
    phase_of = new[total];
    vin_of = new[total];
    d1_of = new[total];
    k_of = new[total];
    b_of = new[total];
    out_of = new[total];
  end

  // release reset between edges, ahead of conversion 0
  initial begin
    #60 rst_n = 1'b1;
  end

  // set the input and trim_en of each conversion just after its rising edge
  always @(posedge clk) begin
    if (rst_n) begin
      conversion++;
      // b and out still hold their values from the edge before
      if (conversion >= L + 3) begin
        b_of[conversion - 2 - L] = int'(b);
        out_of[conversion - 3 - L] = int'(out);
      end
      if (conversion == total) begin
        write_log();
        $finish;
      end else begin
        vin <= input_at(conversion);
        phase_of[conversion] = phase_at(conversion);
        trim_en <= trim_allowed && (phase_at(conversion) == 1);
      end
    end
  end

  // read the decision and configuration after the sampling edge
  always @(negedge clk) begin
    if (rst_n && conversion >= 0 && conversion < total) begin
      vin_of[conversion] = vin;
      k_of[conversion] = (cfg == 4'b0010) ? 1 : (cfg == 4'b0100) ? 2 : (cfg == 4'b1000) ? 3 : 0;
      #1 d1_of[conversion] = $countones(t);
    end
  end

  task automatic write_log();
    int file;
    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "model_top: cannot write %s", output_path);
    $fdisplay(file, "# bad_cfg %0d", stage.bad_cfg);
    for (int n = 0; n < total - L - 3; n++)
      $fdisplay(file, "%0d %0d %.9e %0d %0d %0d %0d", n, phase_of[n], vin_of[n], d1_of[n], k_of[n],
                b_of[n], out_of[n]);
    $fclose(file);
  endtask

endmodule
