// Ingaro first stage, real-number model

module stage_model (
    input  logic       clk,
    input  real        vin,
    input  logic [3:0] cfg,
    output logic [5:0] t,
    output real        residue
);

  // stage parameters, nominal until a parameter file is read
  real cap_p[4];
  real cap_n[4];
  real gain = 1.0e4;
  real cin = 50.0e-15;
  real settle = 1.0;
  real vref = 0.5;
  real vos[4];
  real threshold[6];
  real noise_rms = 0.0;
  int  noise_on = 0;
  longint unsigned noise_state = 64'h2545f4914f6cdd1d;
  int  bad_cfg = 0;
  int  role[4];

  initial begin
    string path;
    foreach (cap_p[i]) begin
      cap_p[i] = 100.0e-15;
      cap_n[i] = 100.0e-15;
      vos[i] = 0.0;
    end
    threshold = '{-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125};
    t = 6'b000111;
    residue = 0.0;
    if ($value$plusargs("stage_params=%s", path))
      read_parameters(path);
  end

  // read "name value" lines; an unknown name or an unreadable file stops the run
  task automatic read_parameters(input string path);
    int    file;
    string name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "stage_model: cannot open %s", path);
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      case (name)
        "cap_p0": cap_p[0] = value;
        "cap_p1": cap_p[1] = value;
        "cap_p2": cap_p[2] = value;
        "cap_p3": cap_p[3] = value;
        "cap_n0": cap_n[0] = value;
        "cap_n1": cap_n[1] = value;
        "cap_n2": cap_n[2] = value;
        "cap_n3": cap_n[3] = value;
        "gain": gain = value;
        "cin": cin = value;
        "settle": settle = value;
        "vref": vref = value;
        "vos0": vos[0] = value;
        "vos1": vos[1] = value;
        "vos2": vos[2] = value;
        "vos3": vos[3] = value;
        "threshold0": threshold[0] = value;
        "threshold1": threshold[1] = value;
        "threshold2": threshold[2] = value;
        "threshold3": threshold[3] = value;
        "threshold4": threshold[4] = value;
        "threshold5": threshold[5] = value;
        "noise_rms": noise_rms = value;
        "noise_on": noise_on = int'(value);
        "noise_seed": noise_state = longint'(value) + 64'h9e3779b97f4a7c15;
        default: $fatal(1, "stage_model: unknown parameter %s in %s", name, path);
      endcase
    end
    if (!$feof(file)) $fatal(1, "stage_model: unreadable line in %s", path);
    $fclose(file);
  endtask

  // uniform draw in (0, 1) from xorshift64*
  function automatic real uniform();
    longint unsigned product;
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    product = noise_state * 64'h2545f4914f6cdd1d;
    return (real'(product >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Gaussian draw by Box-Muller
  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // charge on one side at the end of amplify, with unit k in feedback:
  // (sum_i C_i Vin - sum_{i != k} C_i d_i Vref) / (C_k + (sum_i C_i + Cin) / A)
  function automatic real side_output(input bit negative, input int k, input real vin_side,
                                      input real vref_side);
    real charge;
    real total;
    real unit;
    charge = 0.0;
    total = 0.0;
    for (int i = 0; i < 4; i++) begin
      unit = negative ? cap_n[i] : cap_p[i];
      charge += unit * vin_side;
      total += unit;
      if (i != k) charge -= unit * role[i] * vref_side;
    end
    unit = negative ? cap_n[k] : cap_p[k];
    return charge / (unit + (total + cin) / gain);
  endfunction

  // sample, decide and amplify at ph1 falling
  always @(negedge clk) begin
    int  k;
    int  role_a;
    int  role_b;
    int  role_c;
    real amplified;
    logic [5:0] decision;

    for (int j = 0; j < 6; j++) decision[j] = (vin > threshold[j]);
    t <= decision;

    case (cfg)
      4'b0001: k = 0;
      4'b0010: k = 1;
      4'b0100: k = 2;
      4'b1000: k = 3;
      default: begin
        k = 0;
        bad_cfg++;
      end
    endcase

    // roles a, b, c on units k+1, k+2, k+3
    role_a = int'(decision[3]) - int'(!decision[2]);
    role_b = int'(decision[4]) - int'(!decision[1]);
    role_c = int'(decision[5]) - int'(!decision[0]);
    role[k] = 0;
    role[(k + 1) % 4] = role_a;
    role[(k + 2) % 4] = role_b;
    role[(k + 3) % 4] = role_c;

    amplified = side_output(1'b0, k, vin / 2.0, vref / 2.0) - side_output(1'b1, k, -vin / 2.0, -vref / 2.0);
    amplified = (amplified + vos[k]) * settle;
    if (noise_on != 0) amplified += noise_rms * gaussian();
    residue <= amplified;
  end

endmodule
