// Real-number model of the glassbias analog blocks: switch drivers, channel
// array into 50 ohm with 1 pF on each output, and the trim path with its
// comparator. Each channel's current leaves one output and enters the other at
// its driver's delay after the latching clock edge, and each output follows
// through a main pole and a slower tail, with a glitch charge at every switch.
// The parameters come from a file that the model bench writes from the
// transistor runs of one corner and sample; with none, nominal values stand.
`timescale 1ps / 1fs

module glassbias_model #(parameter string PARAMETER_FILE = "") (
    input  logic        clk, rst_n,
    input  logic [14:0] therm,   // centroid order, therm[c] turns on physical unary channel c
    input  logic [3:0]  lsb,
    input  logic        cal,
    input  logic [4:0]  trim,
    input  logic        range,
    output logic        cmp);

  localparam int CELLS = 19;
  localparam int UNARY = 15;
  localparam real LOAD_OHM = 50.0;
  // output update step
  localparam real TICK_PS = 20.0;
  localparam real PS = 1.0e-3;  // ns a ps

  // untrimmed full-scale error in percent; a bench may set it hierarchically
  real fs_error_pct;
  // output currents
  real ioutp_ma, ioutn_ma;

  // Cell currents at zero output voltage, trim code 16, shares of full scale by default
  real cell_ma [CELLS];
  real measured_range_ma;
  // full-scale output conductance, shared by the cells by current
  real conductance_ms;
  // CLK edge to the channel's switching, turning onto IOUTP and back, and the latching edge
  real delay_on_ns [CELLS];
  real delay_off_ns [CELLS];
  int  falling_phase [CELLS];
  // output response: main pole, a slower tail with its share of the step, glitch
  real pole_ns, tail_share, tail_ns;
  real glitch_on_pc, glitch_off_pc, glitch_ns;  // of a full-scale step, at the side switching on and off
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
    measured_range_ma = 1.0;
    for (int channel = 0; channel < CELLS; channel++) begin
      cell_ma[channel] = units(channel) / 255.0;
      delay_on_ns[channel] = 1.0;
      delay_off_ns[channel] = 1.0;
      falling_phase[channel] = 0;
    end
    conductance_ms = 0.0;
    pole_ns = 0.075;  // 50 ohm with 1.5 pF
    tail_share = 0.0;
    tail_ns = 1.0;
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
          "range_ma":         measured_range_ma = value;
          "cell_ma":          cell_ma[index] = value;
          "conductance_ms":   conductance_ms = value;
          "delay_on_ns":      delay_on_ns[index] = value;
          "delay_off_ns":     delay_off_ns[index] = value;
          "falling_phase":    falling_phase[index] = int'(value);
          "pole_ns":          pole_ns = value;
          "tail_share":       tail_share = value;
          "tail_ns":          tail_ns = value;
          "glitch_on_pc":     glitch_on_pc = value;
          "glitch_off_pc":    glitch_off_pc = value;
          "glitch_ns":        glitch_ns = value;
          "fs_error_pct":     fs_error_pct = value;
          "trim_step_pct":    trim_step_pct = value;
          "offset_pct":       offset_pct = value;
          default: $fatal(1, "glassbias_model: unknown parameter %0s", name);
        endcase
      end
      $fclose(file);
    end
  end

  // Full scale at IOUTP, code 255, of IREF times the range ratio, trim and untrimmed error
  function automatic real full_scale_ma();
    return (range ? 4.0 : 1.0) * (1.0 + fs_error_pct / 100.0) * (1.0 + trim_step_pct / 100.0 * (real'(trim) - 16.0));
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

  // Output state: target current, its main-pole and tail responses, and the glitch
  real target [2];     // 0 IOUTP, 1 IOUTN
  real main_part [2];
  real tail_part [2];
  real glitch_part [2];
  real last_ns;
  logic [CELLS-1:0] applied;

  // Static current of each side, every on channel loaded by the output's voltage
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

  // Exact first-order responses over a span of constant target
  task automatic advance(input real now_ns);
    real span = now_ns - last_ns;
    if (span > 0.0) begin
      for (int side = 0; side < 2; side++) begin
        main_part[side] = target[side] + (main_part[side] - target[side]) * $exp(-span / pole_ns);
        tail_part[side] = target[side] + (tail_part[side] - target[side]) * $exp(-span / tail_ns);
        glitch_part[side] = glitch_part[side] * $exp(-span / glitch_ns);
      end
      last_ns = now_ns;
    end
  endtask

  task automatic publish();
    ioutp_ma = (1.0 - tail_share) * main_part[0] + tail_share * tail_part[0] + glitch_part[0];
    ioutn_ma = (1.0 - tail_share) * main_part[1] + tail_share * tail_part[1] + glitch_part[1];
  endtask

  // A switch turning on first passes a reversed charge, one turning off an excess
  task automatic apply_switching();
    real share;
    for (int channel = 0; channel < CELLS; channel++) begin
      if (switched[channel] !== applied[channel]) begin
        share = units(channel) / 255.0 * (range ? 4.0 : 1.0) / measured_range_ma;
        if (!cal) begin
          glitch_part[switched[channel] ? 0 : 1] -= share * glitch_on_pc / glitch_ns;
          glitch_part[switched[channel] ? 1 : 0] += share * glitch_off_pc / glitch_ns;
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
      main_part[side] = target[side];
      tail_part[side] = target[side];
      glitch_part[side] = 0.0;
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
      cmp <= full_scale_ma() > (range ? 4.0 : 1.0) * (1.0 + offset_pct / 100.0);
  end

endmodule
