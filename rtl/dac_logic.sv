// Logic of the glassbias DAC on VDDD. It registers the code, decodes its four
// MSBs into the 15 unary cell lines in the centroid order of cell_array and
// passes the four LSBs on, so the driver latches take the code one CLK later.
// It accepts RANGE[1:0] after two equal samples, holds one full-scale trim
// code for each of the 1, 2 and 4 mA ranges, drives TRIM from the accepted
// range's code, and finds that code by a successive-approximation search on
// the comparator. Under one CAL pulse a tester trims the three ranges in turn,
// since an accepted range change while CAL is high starts a search on it.

module dac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic [1:0]  range,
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

  // Full-scale search
  //
  // A CAL rising edge starts the search on the accepted range and clears that
  // range's TRIM_DONE. An accepted range change while CAL is high does the
  // same on the new range, whether a search runs or has completed, so the
  // datasheet's trim of the three ranges needs one CAL pulse. Each bit, MSB
  // first, drives its trial code for BIT_CYCLES cycles, and the bit is kept
  // where the synchronised CMP is low on the last of them, since CMP high
  // means the array's full scale is above IREF times the range ratio. The two
  // synchroniser flops take two of those cycles, so CMP is read from the
  // comparator as it was two cycles before the end. Trial codes live in the
  // search's own register and drive TRIM while it runs. A range's trim
  // register is written only when its search completes, so an aborted search
  // leaves the stored code intact. CAL falling aborts the search, so CAL must
  // stay high until TRIM_DONE rises. TRIM_LOAD stops it, the loaded code
  // stands and TRIM_DONE stays low. TRIM_DONE belongs to the range whose
  // search completed and follows the accepted range. It reads low from a
  // start's edge, before the search takes over at the next clock, so a done
  // flag of an earlier CAL pulse never shows on the new range. While CAL stays
  // high after TRIM_DONE the comparator stays on, so a tester can load codes
  // and read CMP.
  localparam int BIT_CYCLES = 64;
  localparam int CYCLE_WIDTH = $clog2(BIT_CYCLES);
  localparam logic [CYCLE_WIDTH-1:0] LAST_CYCLE = CYCLE_WIDTH'(BIT_CYCLES - 1);

  // CMP synchroniser
  logic cmp_meta;
  logic cmp_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // Accepted range
  // A new range is accepted only after two equal samples on consecutive edges,
  // so a code that the pins pass while their two bits change a cycle apart
  // never selects a register or starts a search. A search on the new range
  // starts on the next edge, the third after the pins moved. Code 3 maps onto
  // the 4 mA range before sampling, so a change between codes 2 and 3 is no
  // change.
  localparam int RANGES = 3;
  localparam logic [1:0] RANGE_4MA = 2'd2;

  logic [1:0] range_code;
  logic [1:0] range_sample;
  logic [1:0] range_selected;
  logic [1:0] range_last;
  logic       range_change;

  // Range index, 0 to 2 for 1, 2 and 4 mA
  assign range_code = range[1] ? RANGE_4MA : range;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_sample   <= '0;
      range_selected <= '0;
      range_last     <= '0;
    end else begin
      range_sample <= range_code;
      if (range_code == range_sample) range_selected <= range_code;
      range_last <= range_selected;
    end
  end

  assign range_change = range_selected != range_last;

  logic                            searching;
  logic [2:0]                      search_bit;
  logic [CYCLE_WIDTH-1:0]          bit_cycle;
  logic [4:0]                      search_code;
  logic                            search_start;
  logic                            bit_end;
  logic                            search_end;
  logic [4:0]                      decided_code;

  // CAL rising or an accepted range change under CAL, cal_out holding CAL of the last cycle
  assign search_start = cal && (!cal_out || range_change);
  assign bit_end      = searching && bit_cycle == LAST_CYCLE;
  assign search_end   = bit_end && search_bit == 3'd0;

  // Trial bit cleared where the full scale is above the reference
  always_comb begin
    decided_code = search_code;
    if (cmp_sync) decided_code[search_bit] = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      searching   <= 1'b0;
      search_bit  <= 3'd4;
      bit_cycle   <= '0;
      search_code <= TRIM_RESET;
    end else if (trim_load || !cal) begin
      searching <= 1'b0;
    end else if (search_start) begin
      searching   <= 1'b1;
      search_bit  <= 3'd4;
      bit_cycle   <= '0;
      search_code <= 5'b10000;
    end else if (searching) begin
      bit_cycle <= bit_cycle + 1'b1;
      if (bit_end) begin
        if (search_bit == 3'd0) begin
          searching   <= 1'b0;
          search_code <= decided_code;
        end else begin
          search_bit  <= search_bit - 1'b1;
          search_code <= decided_code | (5'b00001 << (search_bit - 1'b1));
        end
      end
    end
  end

  // Trim registers and done flags, one a range
  logic [RANGES-1:0][4:0] trim_stored;
  logic [RANGES-1:0]      done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_stored <= {RANGES{TRIM_RESET}};
      done        <= '0;
    end else if (trim_load) begin
      trim_stored[range_selected] <= trim_set;
    end else if (search_start) begin
      done[range_selected] <= 1'b0;
    end else if (cal && search_end) begin
      trim_stored[range_selected] <= decided_code;
      done[range_selected]        <= 1'b1;
    end
  end

  assign trim      = searching ? search_code : trim_stored[range_selected];
  // low from the start's edge, before searching rises at the next clock
  assign trim_done = !searching && !search_start && done[range_selected];

endmodule
