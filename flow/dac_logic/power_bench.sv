// Routed dac_logic on the power bench's full-scale sine, for its switching activity
`timescale 1ps / 1ps

module power_bench;

  localparam int PERIOD = 10000;
  localparam int MAX_CYCLES = 4096;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  d = '0;
  logic [14:0] therm;
  logic [3:0]  lsb;
  logic        cal_out;
  logic [4:0]  trim;
  logic        trim_done;

  logic [7:0] codes [MAX_CYCLES];
  int cycles;
  int dump_from;
  int outputs;

  dac_logic dut (
      .clk,
      .rst_n,
      .d,
      .range(2'd0),
      .cal(1'b0),
      .cmp(1'b0),
      .trim_set(5'd0),
      .trim_load(1'b0),
      .therm,
      .lsb,
      .cal_out,
      .trim,
      .trim_done
  );

  // Rising edges at 5 ns and every 10 ns after, as in the clocked benches
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Reset released between the first two edges
  initial #12000 rst_n = 1'b1;

  // Codes change at the start of each cycle. The outputs are written just
  // before each edge, and the dump covers whole cycles of the sine.
  initial begin
    string codes_file;
    string outputs_file;
    string vcd_file;
    if (!$value$plusargs("codes=%s", codes_file) || !$value$plusargs("outputs=%s", outputs_file)
        || !$value$plusargs("vcd=%s", vcd_file) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("dump_from=%d", dump_from)) begin
      $fatal(1, "power_bench: +codes, +outputs, +vcd, +cycles and +dump_from are needed");
    end
    if (cycles < 1 || cycles > MAX_CYCLES || dump_from < 0 || dump_from >= cycles) begin
      $fatal(1, "power_bench: %0d cycles from %0d do not fit", cycles, dump_from);
    end
    $readmemh(codes_file, codes, 0, cycles - 1);
    outputs = $fopen(outputs_file, "w");
    $dumpfile(vcd_file);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (cycle == dump_from) $dumpvars(0, dut);
      d = codes[cycle];
      #(PERIOD / 2 - 100);
      $fwrite(outputs, "%0d %b %b %b %b %b\n", cycle, therm, lsb, cal_out, trim, trim_done);
      #(PERIOD / 2 + 100);
    end
    $fclose(outputs);
    $finish;
  end

endmodule
