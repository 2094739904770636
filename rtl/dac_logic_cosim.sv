// ngspice d_cosim shell of dac_logic for Icarus (ivlng)
//
// ivlng maps the first node of a d_cosim bracket to the MSB of the vector,
// so the concatenations below list the pins in the order of
// spice/dac_logic.spice. One vector a direction keeps that order fixed.
// ivlng steps Icarus in ticks of the time unit, so keep it at 1 ps.

`timescale 1ps / 1ps

module dac_logic_cosim (
    input  wire [19:0] pins_in,
    output wire [25:0] pins_out
);

  wire        clk;
  wire        rst_n;
  wire [7:0]  d;
  wire [1:0]  range;
  wire        cal;
  wire        cmp;
  wire [4:0]  trim_set;
  wire        trim_load;
  wire [14:0] therm;
  wire [3:0]  lsb;
  wire        cal_out;
  wire [4:0]  trim;
  wire        trim_done;

  assign {clk, rst_n, d, range, cal, cmp, trim_set, trim_load} = pins_in;
  // TRIM[4] leaves inverted and spice/dac_logic.spice inverts it back. d_cosim
  // outputs start at 0 in the operating point, and so the pins hold the reset
  // trim code 16 there, not 0.
  assign pins_out = {therm, lsb, cal_out, ~trim[4], trim[3:0], trim_done};

  dac_logic logic_core (
      .clk,
      .rst_n,
      .d,
      .range,
      .cal,
      .cmp,
      .trim_set,
      .trim_load,
      .therm,
      .lsb,
      .cal_out,
      .trim,
      .trim_done
  );

endmodule
