// ---------------------------------------------------------------------------
// lpf_tb.sv  model bench: parameter file, step and tones
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module lpf_tb;

  localparam int MAX_TONES = 64;
  localparam int N_KEYS = 18;
  localparam real V_LIMIT = 10.0;

  // ---- parameters
  real dt, gmb, go, c3, tau;
  real bq1_c1, bq1_c2, bq1_ga, bq1_gb;
  real bq2_c1, bq2_c2, bq2_ga, bq2_gb;
  real step_v, step_s;
  real record_every_r, tone_count_r;
  real tone_hz [MAX_TONES];
  real tone_vpk [MAX_TONES];
  real tone_settle [MAX_TONES];
  real tone_periods [MAX_TONES];
  int  n_tones;

  // ---- model
  logic clk = 1'b0;
  logic rst = 1'b1;
  real  vin = 0.0;
  real  vout;

  lpf dut (.clk, .rst, .dt, .gmb, .go, .c3, .tau,
           .bq1_c1, .bq1_c2, .bq1_ga, .bq1_gb,
           .bq2_c1, .bq2_c2, .bq2_ga, .bq2_gb,
           .vin, .vout);

  int  fo;
  real half_ns;

  function automatic bit finite(real x);
    return (x == x) && (x < 1.0e300) && (x > -1.0e300);
  endfunction

  task automatic need_finite(string key, real x);
    if (!finite(x)) $fatal(1, "parameter %s is not a finite number", key);
  endtask

  // ---- parameter file
  // Every key but tone must appear once with a finite value. A tone line holds f_hz,
  // amp_vpk, settle_s and periods.
  task automatic read_params(string path);
    int fd, n, k, idx;
    int seen [N_KEYS];
    string line, key;
    real v0, v1, v2, v3;
    string keys [N_KEYS];
    keys = '{"dt_s", "gmb_s", "go_s", "c3_per_v2",
             "tau_s", "bq1_c1_f", "bq1_c2_f", "bq1_ga_s",
             "bq1_gb_s", "bq2_c1_f", "bq2_c2_f", "bq2_ga_s",
             "bq2_gb_s", "step_v", "step_s", "record_every",
             "tone_count", "end"};
    foreach (seen[k]) seen[k] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    n_tones = 0;
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      v0 = 0.0; v1 = 0.0; v2 = 0.0; v3 = 0.0;
      n = $sscanf(line, "%s %f %f %f %f", key, v0, v1, v2, v3);
      if (key == "tone") begin
        if (n != 5) $fatal(1, "tone line needs four numbers: %s", line);
        if (n_tones >= MAX_TONES) $fatal(1, "more than %0d tones", MAX_TONES);
        need_finite("tone", v0); need_finite("tone", v1);
        need_finite("tone", v2); need_finite("tone", v3);
        tone_hz[n_tones] = v0;
        tone_vpk[n_tones] = v1;
        tone_settle[n_tones] = v2;
        tone_periods[n_tones] = v3;
        n_tones++;
        continue;
      end
      if (key != "end" && n != 2) $fatal(1, "unparsed parameter line: %s", line);
      idx = -1;
      for (k = 0; k < N_KEYS; k++) if (keys[k] == key) idx = k;
      if (idx < 0) $fatal(1, "unknown parameter %s", key);
      if (seen[idx] != 0) $fatal(1, "parameter %s given twice", key);
      seen[idx] = 1;
      need_finite(key, v0);
      case (idx)
        0 : dt = v0;
        1 : gmb = v0;
        2 : go = v0;
        3 : c3 = v0;
        4 : tau = v0;
        5 : bq1_c1 = v0;
        6 : bq1_c2 = v0;
        7 : bq1_ga = v0;
        8 : bq1_gb = v0;
        9 : bq2_c1 = v0;
        10: bq2_c2 = v0;
        11: bq2_ga = v0;
        12: bq2_gb = v0;
        13: step_v = v0;
        14: step_s = v0;
        15: record_every_r = v0;
        16: tone_count_r = v0;
        default: ;
      endcase
    end
    $fclose(fd);
    for (k = 0; k < N_KEYS; k++)
      if (seen[k] == 0) $fatal(1, "parameter %s is missing", keys[k]);
    // a file cut short loses its last tones; "end" and the count catch it
    if (n_tones != int'(tone_count_r))
      $fatal(1, "%0d tone lines, tone_count says %0d", n_tones, int'(tone_count_r));
    if (!(dt > 0.0 && dt <= 1.0e-9)) $fatal(1, "dt_s %g outside (0, 1 ns]", dt);
    if (!(bq1_c1 > 0.0 && bq1_c2 > 0.0 && bq2_c1 > 0.0 && bq2_c2 > 0.0))
      $fatal(1, "a node capacitance is not positive");
    if (tau < 0.0) $fatal(1, "tau_s %g is negative", tau);
    if (record_every_r < 1.0) $fatal(1, "record_every must be 1 or more");
  endtask

  // ---- one step of dt
  task automatic tick;
    #(half_ns) clk = 1'b1;
    #(half_ns) clk = 1'b0;
    if (!finite(vout) || vout > V_LIMIT || vout < -V_LIMIT)
      $fatal(1, "output %g V at %g s: the model diverged", vout, $realtime * 1.0e-9);
  endtask

  task automatic restart;
    vin = 0.0;
    rst = 1'b1;
    tick();
    rst = 1'b0;
  endtask

  initial begin
    string params_file, out_file;
    int n, n_total, k, every;
    real t, omega;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=FILE");
    read_params(params_file);
    half_ns = 0.5 * dt * 1.0e9;
    every = int'(record_every_r);
    fo = $fopen(out_file, "w");
    if (fo == 0) $fatal(1, "cannot write %s", out_file);

    // step response, every step
    restart();
    vin = step_v;
    n_total = int'(step_s / dt);
    for (n = 1; n <= n_total; n++) begin
      tick();
      $fdisplay(fo, "step %.15e %.12e", n * dt, vout);
    end

    // tones from rest, recorded over whole periods after settling
    for (k = 0; k < n_tones; k++) begin
      restart();
      omega = 2.0 * 3.14159265358979323846 * tone_hz[k];
      n_total = int'((tone_settle[k] + tone_periods[k] / tone_hz[k]) / dt) + 2 * every + 1;
      for (n = 1; n <= n_total; n++) begin
        t = (n - 1) * dt;
        vin = tone_vpk[k] * $sin(omega * t);
        tick();
        if (t + dt >= tone_settle[k] && n % every == 0)
          $fdisplay(fo, "tone %0d %.15e %.12e", k, n * dt, vout);
      end
    end

    $fdisplay(fo, "done");
    $fclose(fo);
    $finish;
  end

endmodule
