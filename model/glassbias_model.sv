// Real-number model of the glassbias analog blocks: switch drivers, cell
// array into 50 ohm with 1 pF on each output, and the trim path with its
// comparator. Each cell's current leaves one output and enters the other at
// its driver's delay after the latching clock edge, each output follows
// through one pole, and every switching cell adds a glitch charge. The
// parameters come from a file that the model bench writes from the transistor
// runs of one corner and sample, and with none the nominal values stand.
`timescale 1ps / 1fs

module glassbias_model #(parameter string PARAMETER_FILE = "") (
    input  logic        clk, rst_n,
    input  logic [14:0] therm,   // centroid order, therm[c] turns on physical unary channel c
    input  logic [3:0]  lsb,
    input  logic        cal,
    input  logic [4:0]  trim,
    input  logic [1:0]  range,   // full scale 2^range mA, code 3 as code 2
    output logic        cmp);

  localparam int CELLS = 19;
  localparam int UNARY = 15;
  localparam real LOAD_OHM = 50.0;
  // update step of the waveform, while the charges are exact
  localparam real TICK_PS = 100.0;
  localparam real PS = 1.0e-3;  // ns a ps

  // untrimmed full-scale error in percent, which a bench may set hierarchically
  real fs_error_pct;
  // output currents, and their integrals from time zero (mA ns, so pC)
  real ioutp_ma, ioutn_ma;
  real charge_pc [2];

  // Cell currents at zero output voltage, trim code 16
  real cell_ma [CELLS];
  // full-scale output conductance, shared by the cells by current
  real conductance_ms;
  // latching edge to the channel's switching, onto IOUTP and back
  real delay_on_ns [CELLS];
  real delay_off_ns [CELLS];
  int  falling_phase [CELLS];
  // output pole, and the glitch of a full-scale step at the side switching on and off
  real pole_ns;
  real glitch_on_pc, glitch_off_pc, glitch_ns;
  real glitch_share [CELLS];
  // trim and comparator
  real trim_step_pct, offset_pct, cal_settle_ns;

  function automatic int units(input int channel);
    return channel < UNARY ? 16 : 1 << (channel - UNARY);
  endfunction

  // Nominal values, then the parameter file
  initial begin
    int file, index, count;
    real value;
    reg [8*32:1] name;
    for (int channel = 0; channel < CELLS; channel++) begin
      cell_ma[channel] = units(channel) / 255.0;
      delay_on_ns[channel] = 1.0;
      delay_off_ns[channel] = 1.0;
      falling_phase[channel] = 0;
      glitch_share[channel] = units(channel) / 255.0;
    end
    conductance_ms = 0.0;
    pole_ns = 0.075;  // 50 ohm with 1.5 pF
    glitch_on_pc = 0.0;
    glitch_off_pc = 0.0;
    glitch_ns = 0.1;
    trim_step_pct = 0.5;
    offset_pct = 0.0;
    cal_settle_ns = 200.0;  // bias settling after a trim step, of the architecture's budget
    fs_error_pct = 0.0;
    if (PARAMETER_FILE != "") begin
      file = $fopen(PARAMETER_FILE, "r");
      if (file == 0) $fatal(1, "glassbias_model: no parameter file %0s", PARAMETER_FILE);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %d %f\n", name, index, value);
        if (count != 3) $fatal(1, "glassbias_model: unreadable line in %0s", PARAMETER_FILE);
        if (index < 0 || index >= CELLS) $fatal(1, "glassbias_model: index %0d of %0s", index, name);
        case (name)
          "cell_ma":          cell_ma[index] = value;
          "conductance_ms":   conductance_ms = value;
          "delay_on_ns":      delay_on_ns[index] = value;
          "delay_off_ns":     delay_off_ns[index] = value;
          "falling_phase":    falling_phase[index] = int'(value);
          "pole_ns":          pole_ns = value;
          "glitch_on_pc":     glitch_on_pc = value;
          "glitch_off_pc":    glitch_off_pc = value;
          "glitch_ns":        glitch_ns = value;
          "glitch_share":     glitch_share[index] = value;
          "fs_error_pct":     fs_error_pct = value;
          "trim_step_pct":    trim_step_pct = value;
          "offset_pct":       offset_pct = value;
          default: $fatal(1, "glassbias_model: unknown parameter %0s", name);
        endcase
      end
      $fclose(file);
      if (!(pole_ns > 0.0) || !(glitch_ns > 0.0)) $fatal(1, "glassbias_model: time constants must be positive");
    end
  end

  // Full scale at IOUTP, code 255, of IREF times the range ratio, trim and untrimmed error
  function automatic real range_ma();
    return range[1] ? 4.0 : range[0] ? 2.0 : 1.0;
  endfunction

  function automatic real full_scale_ma();
    return range_ma() * (1.0 + fs_error_pct / 100.0) * (1.0 + trim_step_pct / 100.0 * (real'(trim) - 16.0));
  endfunction

  function automatic real cell_sum_ma();
    real sum = 0.0;
    for (int channel = 0; channel < CELLS; channel++) sum += cell_ma[channel];
    return sum;
  endfunction

  // Driver latches and switching, cleared by reset
  logic [CELLS-1:0] data;
  logic [CELLS-1:0] switched;  // 1 steers the channel to IOUTP
  assign data = {lsb[3], lsb[2], lsb[1], lsb[0], therm};

  for (genvar channel = 0; channel < CELLS; channel++) begin : g_latch
    always @(posedge clk or negedge clk or negedge rst_n) begin
      if (!rst_n) switched[channel] <= 1'b0;
      else if (clk ^ falling_phase[channel]) begin
        if (data[channel] && !switched[channel]) switched[channel] <= #(delay_on_ns[channel] * 1000.0) 1'b1;
        else if (!data[channel] && switched[channel]) switched[channel] <= #(delay_off_ns[channel] * 1000.0) 1'b0;
      end
    end
  end

  // Output state: settled current, its pole response and the glitch
  real target [2];     // 0 IOUTP, 1 IOUTN
  real pole_part [2];
  real glitch_part [2];
  real last_ns;
  logic [CELLS-1:0] applied;

  // Settled current of each side, every on channel loaded by the output's voltage
  task automatic settle_targets();
    real scale, conductance_share, on_p, on_n, g_p, g_n;
    scale = full_scale_ma() * (1.0 + LOAD_OHM * conductance_ms * 1e-3) / cell_sum_ma();
    on_p = 0.0; on_n = 0.0; g_p = 0.0; g_n = 0.0;
    for (int channel = 0; channel < CELLS; channel++) begin
      conductance_share = conductance_ms * 1e-3 * cell_ma[channel] / cell_sum_ma();
      if (cal) ;
      else if (applied[channel]) begin on_p += scale * cell_ma[channel]; g_p += conductance_share; end
      else begin on_n += scale * cell_ma[channel]; g_n += conductance_share; end
    end
    target[0] = on_p / (1.0 + LOAD_OHM * g_p);
    target[1] = on_n / (1.0 + LOAD_OHM * g_n);
  endtask

  // Exact first-order responses and their charges over a span of constant target
  task automatic advance(input real now_ns);
    real span, pole_decay, glitch_decay;
    span = now_ns - last_ns;
    if (span > 0.0) begin
      pole_decay = $exp(-span / pole_ns);
      glitch_decay = $exp(-span / glitch_ns);
      for (int side = 0; side < 2; side++) begin
        charge_pc[side] += target[side] * span + (pole_part[side] - target[side]) * pole_ns * (1.0 - pole_decay)
                           + glitch_part[side] * glitch_ns * (1.0 - glitch_decay);
        pole_part[side] = target[side] + (pole_part[side] - target[side]) * pole_decay;
        glitch_part[side] = glitch_part[side] * glitch_decay;
      end
      last_ns = now_ns;
    end
  endtask

  task automatic publish();
    ioutp_ma = pole_part[0] + glitch_part[0];
    ioutn_ma = pole_part[1] + glitch_part[1];
  endtask

  // A switch turning on first passes a reversed charge, one turning off an excess
  task automatic apply_switching();
    for (int channel = 0; channel < CELLS; channel++) begin
      if (switched[channel] !== applied[channel]) begin
        if (!cal) begin
          glitch_part[switched[channel] ? 0 : 1] -= glitch_share[channel] * glitch_on_pc / glitch_ns;
          glitch_part[switched[channel] ? 1 : 0] += glitch_share[channel] * glitch_off_pc / glitch_ns;
        end
        applied[channel] = switched[channel];
      end
    end
  endtask

  initial begin
    applied = '0;
    last_ns = 0.0;
    #0;
    settle_targets();
    for (int side = 0; side < 2; side++) begin
      pole_part[side] = target[side];
      glitch_part[side] = 0.0;
      charge_pc[side] = 0.0;
    end
    publish();
  end

  always @(switched or cal or trim or range or fs_error_pct) begin
    advance($realtime * PS);
    apply_switching();
    settle_targets();
    publish();
  end

  always begin
    #(TICK_PS);
    advance($realtime * PS);
    publish();
  end

  // CAL path: every channel into R_FS, the comparator decides after the bias settles
  real changed_ns;
  always @(cal or trim or range or fs_error_pct) changed_ns = $realtime * PS;

  initial cmp = 1'b0;
  always @(posedge clk or negedge cal) begin
    if (!cal) cmp <= 1'b0;
    else if ($realtime * PS - changed_ns >= cal_settle_ns)
      cmp <= full_scale_ma() > range_ma() * (1.0 + offset_pct / 100.0);
  end

endmodule
