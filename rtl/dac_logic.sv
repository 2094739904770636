// Logic of the glassbias DAC on VDDD. It registers the code, decodes its four
// MSBs into the 15 unary cell lines in the centroid order of cell_array and
// passes the four LSBs on, so the driver latches take the code one CLK later.
// It holds one full-scale trim code for each range and drives TRIM from the
// one that RANGE selects.

module dac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic        range,
    input  logic        cal,
    input  logic        cmp,
    input  logic [4:0]  trim_set,
    input  logic        trim_load,
    output logic [14:0] therm,
    output logic [3:0]  lsb,
    output logic        cal_out,
    output logic [4:0]  trim,
    output logic        trim_done
);

  // Generated from design/centroid.txt, never edited by hand
  `include "centroid.svh"

  localparam int UNARY = 15;
  localparam logic [4:0] TRIM_RESET = 5'd16;

  // Input register
  logic [7:0] code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else code <= d;
  end

  // Thermometer decoder, centroid order
  // Step k of the thermometer count turns on the physical cell in nibble k of CENTROID_SEQUENCE.
  for (genvar step = 0; step < UNARY; step++) begin : g_unary
    assign therm[CENTROID_SEQUENCE[4*step +: 4]] = code[7:4] > 4'(step);
  end

  // Binary cells, lsb[0] is the 1-unit cell
  assign lsb = code[3:0];

  // CAL switch driver and comparator enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cal_out <= 1'b0;
    else cal_out <= cal;
  end

  // Trim registers, one a range
  logic [4:0] trim_1ma;
  logic [4:0] trim_4ma;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_1ma <= TRIM_RESET;
      trim_4ma <= TRIM_RESET;
    end else if (trim_load) begin
      if (range) trim_4ma <= trim_set;
      else trim_1ma <= trim_set;
    end
  end

  assign trim = range ? trim_4ma : trim_1ma;

  // Full-scale search, not built yet
  //
  // A CAL rising edge starts the search on the selected range, MSB first
  // from CMP, and clears TRIM_DONE. Trial codes live in a register of the
  // search's own and drive TRIM while it runs. A range's trim register is
  // written only when its search completes, so an aborted search leaves the
  // stored code intact. CAL falling aborts the search, so CAL must stay high
  // until TRIM_DONE rises. A RANGE edge restarts it on the new range.
  // TRIM_LOAD stops it and the loaded code stands. While CAL stays high after
  // TRIM_DONE the comparator stays on, so a tester can load codes and read CMP.
  assign trim_done = 1'b0;

  // CMP waits for the search. Lint skips nets named *unused*.
  logic compare_unused;
  assign compare_unused = cmp;

endmodule
