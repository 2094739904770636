// Reset test of dac_logic. Every input starts unknown, RST_N is asserted, and
// the outputs are sampled while it is held, first with CLK unknown and then
// with CLK running and every other input still unknown. Each output bit that
// is X or Z at any sample prints an UNKNOWN line, and benches/logic_sim.py
// counts them.

`timescale 1ns / 1ps

module logic_reset;

  localparam int OUTPUT_BITS = 26;
  localparam int RUNNING_CYCLES = 4;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic [7:0]  d = 'x;
  logic [1:0]  range = 'x;
  logic        cal = 1'bx;
  logic        cmp = 1'bx;
  logic [4:0]  trim_set = 'x;
  logic        trim_load = 1'bx;
  logic [14:0] therm;
  logic [3:0]  lsb;
  logic        cal_out;
  logic [4:0]  trim;
  logic        trim_done;

  dac_logic logic_core (.*);

  // Bits seen unknown at any sample, therm first as in the cosim vector
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int samples = 0;

  task automatic sample();
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {therm, lsb, cal_out, trim, trim_done};
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
    samples++;
  endtask

  function automatic string bit_name(input int index);
    if (index == 0) return "trim_done";
    if (index <= 5) return $sformatf("trim[%0d]", index - 1);
    if (index == 6) return "cal_out";
    if (index <= 10) return $sformatf("lsb[%0d]", index - 7);
    return $sformatf("therm[%0d]", index - 11);
  endfunction

  initial begin
    int count;
    #5;
    rst_n = 1'b0;
    #1;
    sample();
    #4;
    sample();
    for (int cycle = 0; cycle < RUNNING_CYCLES; cycle++) begin
      clk = 1'b0;
      #5;
      sample();
      clk = 1'b1;
      #1;
      sample();
      #4;
    end
    count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (unknown[index]) begin
        count++;
        $display("UNKNOWN %s", bit_name(index));
      end
    $display("logic_sim.reset_samples = %0d", samples);
    $display("logic_sim.unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
