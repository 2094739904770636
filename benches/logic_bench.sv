// Self-checking bench of dac_logic around the real-number model of glassbias.
// It runs the full-scale search on the three ranges against known full-scale
// errors, interrupts it by RANGE, TRIM_LOAD and CAL, trims the three ranges
// under one CAL pulse in several orders as the datasheet's production trim
// does, changes RANGE with its two bits a cycle apart, loads codes two cycles
// after a RANGE change and as a tester would after TRIM_DONE, checks that
// RANGE code 3 acts as code 2, and checks the code path to the thermometer
// lines.
// Every failed check prints a FAIL line, and benches/logic_sim.py reads them.

`timescale 1ns / 1ps

module logic_bench;

  // Generated from design/centroid.txt, the include of the RTL
  `include "centroid.svh"

  localparam real PERIOD_NS = 10.0;
  localparam int BITS = 5;
  localparam int BIT_CYCLES = 64;
  localparam int SEARCH_CYCLES = BITS * BIT_CYCLES;
  // start edge and two cycles of range acceptance
  localparam int SEARCH_SLACK = 3;
  // RANGE change to the edge that accepts it
  localparam int ACCEPT_EDGES = 2;
  localparam int WATCHDOG_CYCLES = 40000;
  localparam real STEP = 0.005;
  localparam int RANGES = 3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  d = '0;
  logic [1:0]  range = 2'd0;
  logic        cal = 1'b0;
  logic [4:0]  trim_set = '0;
  logic        trim_load = 1'b0;
  logic [14:0] therm;
  logic [3:0]  lsb;
  logic        cal_out;
  logic [4:0]  trim;
  logic        trim_done;
  logic        cmp;

  dac_logic logic_core (.*);

  glassbias_model dac (
      .clk,
      .rst_n,
      .therm,
      .lsb,
      .cal(cal_out),
      .trim,
      .range,
      .cmp
  );

  // Counts
  int checks = 0;
  int failures = 0;
  int case_checks = 0;
  int case_failures = 0;
  string case_name = "";

  int cycle = 0;

  always #(PERIOD_NS / 2) clk = !clk;

  // Full-scale error of each range, applied to the model while range_errors is set
  bit  range_errors = 1'b0;
  real error_1ma = 0.0;
  real error_2ma = 0.0;
  real error_4ma = 0.0;

  always @(range or range_errors or error_1ma or error_2ma or error_4ma)
    if (range_errors) dac.fs_error_pct = range[1] ? error_4ma : range[0] ? error_2ma : error_1ma;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (cycle >= WATCHDOG_CYCLES) begin
      $display("FAIL watchdog: the bench passed %0d cycles", WATCHDOG_CYCLES);
      $display("logic_sim.failures = %0d", failures + 1);
      $finish(0);
    end
  end

  task automatic check(input bit condition, input string detail);
    checks++;
    case_checks++;
    if (!condition) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", case_name, detail);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
  endtask

  task automatic end_case();
    $display("case %s checks %0d failures %0d", case_name, case_checks, case_failures);
  endtask

  // Stimulus changes at the falling edge, away from the sampling edge
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Cycles of the next count with TRIM at a code and TRIM_DONE at done, any level where done is -1
  task automatic count_held(input int code, input int done, input int count, inout int held_cycles);
    for (int cycle = 0; cycle < count; cycle++) begin
      cycles(1);
      if (trim === 5'(code) && (done < 0 || trim_done === 1'(done))) held_cycles++;
    end
  endtask

  // Range that a RANGE code selects, 0 to 2 for 1, 2 and 4 mA, code 3 as code 2
  function automatic int range_index(input logic [1:0] code);
    return code[1] ? 2 : int'(code[0]);
  endfunction

  function automatic string range_name(input logic [1:0] code);
    if (code == 2'd3) return "code 3";
    return $sformatf("%0d mA", 1 << code);
  endfunction

  // Model's full scale at a trim code, relative to IREF times the range ratio
  function automatic real full_scale(input real error_pct, input int code);
    return (1.0 + error_pct / 100.0) * (1.0 + STEP * (code - 16));
  endfunction

  // Code of the least full-scale error
  function automatic int ideal_code(input real error_pct);
    int best = 0;
    for (int code = 1; code < 32; code++)
      if ((full_scale(error_pct, code) - 1.0) ** 2 < (full_scale(error_pct, best) - 1.0) ** 2) best = code;
    return best;
  endfunction

  // Code of the search rule, a bit kept where the full scale is not above the reference
  function automatic int rule_code(input real error_pct);
    int code = 0;
    for (int bit_index = BITS - 1; bit_index >= 0; bit_index--)
      if (full_scale(error_pct, code + 2 ** bit_index) <= 1.0) code += 2 ** bit_index;
    return code;
  endfunction

  function automatic int distance(input int first, input int second);
    return first > second ? first - second : second - first;
  endfunction

  task automatic reset();
    cal = 1'b0;
    trim_load = 1'b0;
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
  endtask

  // RANGE held two cycles, as the datasheet asks before TRIM_LOAD or CAL
  task automatic select(input logic [1:0] code);
    range = code;
    cycles(2);
  endtask

  task automatic load(input logic [1:0] load_range, input int code);
    select(load_range);
    trim_set = 5'(code);
    trim_load = 1'b1;
    cycles(1);
    trim_load = 1'b0;
    cycles(1);
  endtask

  // Stored code of a range, read with RANGE
  task automatic stored(input logic [1:0] read_range, output int code);
    select(read_range);
    code = trim;
  endtask

  // Cycles from the start of a search until TRIM_DONE rises; -1 where it does not
  // The start, a CAL or RANGE edge, came the given number of cycles before the call.
  task automatic wait_done(input int limit, input int passed, output int waited);
    waited = -1;
    for (int count = 1; count <= limit; count++) begin
      cycles(1);
      if (trim_done === 1'b1) begin
        waited = count + passed;
        break;
      end
    end
  endtask

  task automatic search(input logic [1:0] search_range, input real error_pct);
    int earlier[RANGES];
    int waited, code, other_code;
    string where;
    where = $sformatf("%s, error %.1f%%", range_name(search_range), error_pct);
    cal = 1'b0;
    dac.fs_error_pct = error_pct;
    for (int other = 0; other < RANGES; other++)
      if (other != range_index(search_range)) begin
        stored(2'(other), other_code);
        earlier[other] = other_code;
      end
    select(search_range);
    cal = 1'b1;
    cycles(2);
    check(trim_done === 1'b0, $sformatf("%s: TRIM_DONE %b after CAL rose", where, trim_done));
    check(trim === 5'd16, $sformatf("%s: first trial code %0d, not 16", where, trim));
    wait_done(SEARCH_CYCLES + 20, 2, waited);
    check(waited >= SEARCH_CYCLES && waited <= SEARCH_CYCLES + SEARCH_SLACK,
          $sformatf("%s: TRIM_DONE after %0d cycles, not %0d", where, waited, SEARCH_CYCLES));
    code = trim;
    check(distance(code, ideal_code(error_pct)) <= 1,
          $sformatf("%s: code %0d, ideal %0d", where, code, ideal_code(error_pct)));
    check(code == rule_code(error_pct), $sformatf("%s: code %0d, the rule gives %0d", where, code, rule_code(error_pct)));
    cycles(BIT_CYCLES);
    check(trim === 5'(code) && trim_done === 1'b1,
          $sformatf("%s: TRIM %0d and TRIM_DONE %b with CAL still high", where, trim, trim_done));
    cal = 1'b0;
    cycles(2);
    check(trim === 5'(code) && trim_done === 1'b1,
          $sformatf("%s: TRIM %0d and TRIM_DONE %b after CAL fell", where, trim, trim_done));
    for (int other = 0; other < RANGES; other++)
      if (other != range_index(search_range)) begin
        stored(2'(other), other_code);
        check(other_code == earlier[other], $sformatf("%s: the %s range's code went from %0d to %0d", where,
                                                      range_name(2'(other)), earlier[other], other_code));
      end
    select(search_range);
  endtask

  // One range of the production trim, started by CAL rising or, with CAL
  // already high, by a RANGE change. After a RANGE change the earlier range's
  // code and high TRIM_DONE hold until the edge that accepts the new range.
  // The range's loaded code and its low TRIM_DONE are read on that edge,
  // before the search takes over at the next clock, and the found code is held
  // for the given cycles.
  task automatic trim_next(input logic [1:0] code, input int loaded, input real error_pct, input string where,
                           input int hold, output int found);
    int passed, waited, earlier, held_cycles;
    string which;
    which = $sformatf("%s, %s range", where, range_name(code));
    if (cal) begin
      earlier = trim;
      range = code;
      held_cycles = 0;
      count_held(earlier, 1, ACCEPT_EDGES - 1, held_cycles);
      check(held_cycles == ACCEPT_EDGES - 1,
            $sformatf("%s: TRIM %0d with TRIM_DONE high in %0d of %0d cycles after the RANGE change", which, earlier,
                      held_cycles, ACCEPT_EDGES - 1));
      cycles(1);
      check(trim === 5'(loaded) && trim_done === 1'b0,
            $sformatf("%s: TRIM %0d and TRIM_DONE %b %0d edges after the RANGE change, loaded %0d", which, trim,
                      trim_done, ACCEPT_EDGES, loaded));
      cycles(1);
      passed = ACCEPT_EDGES + 1;
    end else begin
      select(code);
      check(trim === 5'(loaded) && trim_done === 1'b0,
            $sformatf("%s: TRIM %0d and TRIM_DONE %b before CAL, loaded %0d", which, trim, trim_done, loaded));
      cal = 1'b1;
      cycles(2);
      passed = 2;
    end
    check(trim_done === 1'b0 && trim === 5'd16,
          $sformatf("%s: TRIM_DONE %b and trial code %0d after the start", which, trim_done, trim));
    wait_done(SEARCH_CYCLES + 20, passed, waited);
    check(waited >= SEARCH_CYCLES && waited <= SEARCH_CYCLES + SEARCH_SLACK,
          $sformatf("%s: TRIM_DONE %0d cycles after the start, not %0d", which, waited, SEARCH_CYCLES));
    found = trim;
    check(found == rule_code(error_pct), $sformatf("%s: code %0d, the rule gives %0d", which, found, rule_code(error_pct)));
    cycles(hold);
    check(trim === 5'(found) && trim_done === 1'b1 && cal_out === 1'b1,
          $sformatf("%s: TRIM %0d, TRIM_DONE %b and CAL out %b with CAL still high", which, trim, trim_done, cal_out));
  endtask

  // Production trim, the three ranges in the given order under one CAL pulse
  // A search of the last range in an earlier CAL pulse leaves its done flag
  // high, and codes loaded afterwards mark the three trim registers.
  task automatic trim_ranges(input logic [1:0] first, input logic [1:0] second, input logic [1:0] third,
                             input real first_error, input real second_error, input real third_error);
    logic [1:0] order[RANGES];
    real order_errors[RANGES];
    int loaded[RANGES], found[RANGES];
    int code;
    string where;
    order = '{first, second, third};
    order_errors = '{first_error, second_error, third_error};
    loaded = '{6, 25, 3};
    where = $sformatf("%s, %s and %s in turn", range_name(first), range_name(second), range_name(third));
    reset();
    search(third, -6.0);
    foreach (order[index]) load(order[index], loaded[index]);
    check(trim === 5'(loaded[2]) && trim_done === 1'b1,
          $sformatf("%s: TRIM %0d and TRIM_DONE %b on the last range before CAL", where, trim, trim_done));
    foreach (order[index])
      case (range_index(order[index]))
        0: error_1ma = order_errors[index];
        1: error_2ma = order_errors[index];
        default: error_4ma = order_errors[index];
      endcase
    range_errors = 1'b1;
    foreach (order[index]) begin
      trim_next(order[index], loaded[index], order_errors[index], where, index < 2 ? 3 : BIT_CYCLES, code);
      found[index] = code;
    end

    // The three registers after CAL fell
    cal = 1'b0;
    cycles(2);
    check(trim === 5'(found[2]) && trim_done === 1'b1,
          $sformatf("%s: TRIM %0d and TRIM_DONE %b after CAL fell", where, trim, trim_done));
    foreach (order[index]) begin
      stored(order[index], code);
      check(code == found[index] && trim_done === 1'b1,
            $sformatf("%s: the %s range holds %0d with TRIM_DONE %b, found %0d", where, range_name(order[index]), code,
                      trim_done, found[index]));
    end
    range_errors = 1'b0;
  endtask

  // Stored code of each range, as the skew and load cases expect it
  int held[RANGES];

  // RANGE from one code to another with a passing code held for one cycle,
  // CAL high and the present range's search completed. Only the final range
  // may start a search, on the third edge after the final code or the second
  // where the passing code selects the same range, and until then TRIM shows
  // a stored code, never a trial code.
  task automatic skew(input logic [1:0] passing, input logic [1:0] final_code, input real error_pct);
    logic [1:0] old_code;
    int start, waited, found;
    bit trial;
    string where;
    old_code = range;
    where = $sformatf("%s to %s passing %s", range_name(old_code), range_name(final_code), range_name(passing));
    // start edge after the final code, one sooner where the passing code selects the final range
    start = range_index(passing) == range_index(final_code) ? 2 : 3;
    range = passing;
    cycles(1);
    range = final_code;
    trial = 1'b0;
    for (int count = 1; count < start; count++) begin
      cycles(1);
      if (trim === 5'd16 || (trim !== 5'(held[range_index(old_code)]) && trim !== 5'(held[range_index(final_code)])))
        trial = 1'b1;
    end
    check(!trial, $sformatf("%s: TRIM showed a code of no accepted range before the search", where));
    cycles(1);
    check(trim === 5'd16 && trim_done === 1'b0,
          $sformatf("%s: trial code %0d and TRIM_DONE %b %0d cycles after the final code", where, trim, trim_done, start));
    wait_done(SEARCH_CYCLES + 20, start, waited);
    check(waited >= SEARCH_CYCLES && waited <= SEARCH_CYCLES + SEARCH_SLACK,
          $sformatf("%s: TRIM_DONE %0d cycles after the final code, not %0d", where, waited, SEARCH_CYCLES));
    found = trim;
    check(found == rule_code(error_pct), $sformatf("%s: code %0d, the rule gives %0d", where, found, rule_code(error_pct)));
    held[range_index(final_code)] = found;
    cycles(3);
  endtask

  initial begin
    static real errors[8] = '{-7.0, -4.6, -2.2, -0.3, 0.7, 2.9, 5.3, 7.0};
    int first_code, second_code, waited, code, held_cycles;
    real full_scale_2, full_scale_3;

    reset();

    // Searches on the three ranges
    begin_case("search");
    for (int search_range = 0; search_range < RANGES; search_range++)
      foreach (errors[index]) search(2'(search_range), errors[index]);
    end_case();

    // RANGE change mid-search, 1 mA to 2 mA
    begin_case("range_change");
    reset();
    load(2'd0, 7);
    load(2'd1, 12);
    load(2'd2, 23);
    dac.fs_error_pct = 1.9;
    select(2'd0);
    cal = 1'b1;
    cycles(2 * BIT_CYCLES + 30);
    range = 2'd1;
    cycles(3);
    check(trim === 5'd16, $sformatf("first trial code %0d after the RANGE change, not 16", trim));
    check(trim_done === 1'b0, "TRIM_DONE high after the RANGE change");
    wait_done(SEARCH_CYCLES + 20, 3, waited);
    check(waited >= SEARCH_CYCLES && waited <= SEARCH_CYCLES + SEARCH_SLACK,
          $sformatf("TRIM_DONE %0d cycles after the RANGE change, not %0d", waited, SEARCH_CYCLES));
    code = trim;
    check(distance(code, ideal_code(1.9)) <= 1, $sformatf("code %0d on the new range, ideal %0d", code, ideal_code(1.9)));
    cal = 1'b0;
    cycles(2);
    stored(2'd0, first_code);
    check(first_code == 7, $sformatf("code %0d on the first range, loaded 7", first_code));
    stored(2'd1, second_code);
    check(second_code == code, $sformatf("code %0d on the new range after CAL fell, found %0d", second_code, code));
    stored(2'd2, code);
    check(code == 23, $sformatf("code %0d on the 4 mA range, loaded 23", code));
    end_case();

    // TRIM_LOAD mid-search
    begin_case("load_during_search");
    reset();
    load(2'd0, 5);
    load(2'd1, 14);
    dac.fs_error_pct = -3.3;
    select(2'd2);
    cal = 1'b1;
    cycles(2 * BIT_CYCLES + 10);
    load(2'd2, 21);
    check(trim === 5'd21, $sformatf("TRIM %0d after the load, loaded 21", trim));
    held_cycles = 0;
    count_held(21, 0, SEARCH_CYCLES + BIT_CYCLES, held_cycles);
    check(held_cycles == SEARCH_CYCLES + BIT_CYCLES,
          $sformatf("TRIM 21 with TRIM_DONE low in %0d of %0d cycles after the load", held_cycles,
                    SEARCH_CYCLES + BIT_CYCLES));
    cal = 1'b0;
    cycles(2);
    check(trim === 5'd21 && trim_done === 1'b0, $sformatf("TRIM %0d and TRIM_DONE %b after CAL fell", trim, trim_done));
    stored(2'd0, first_code);
    check(first_code == 5, $sformatf("code %0d on the 1 mA range, loaded 5", first_code));
    stored(2'd1, second_code);
    check(second_code == 14, $sformatf("code %0d on the 2 mA range, loaded 14", second_code));
    end_case();

    // CAL cut short
    begin_case("cal_cut_short");
    reset();
    load(2'd2, 26);
    load(2'd1, 17);
    load(2'd0, 9);
    dac.fs_error_pct = 4.1;
    cal = 1'b1;
    cycles(3 * BIT_CYCLES + 20);
    cal = 1'b0;
    cycles(2);
    check(trim === 5'd9 && trim_done === 1'b0, $sformatf("TRIM %0d and TRIM_DONE %b after CAL fell, stored 9", trim, trim_done));
    held_cycles = 0;
    count_held(9, 0, SEARCH_CYCLES + BIT_CYCLES, held_cycles);
    check(held_cycles == SEARCH_CYCLES + BIT_CYCLES,
          $sformatf("TRIM 9 with TRIM_DONE low in %0d of %0d cycles after the abort", held_cycles,
                    SEARCH_CYCLES + BIT_CYCLES));
    stored(2'd2, first_code);
    check(first_code == 26, $sformatf("code %0d on the 4 mA range, loaded 26", first_code));
    stored(2'd1, second_code);
    check(second_code == 17, $sformatf("code %0d on the 2 mA range, loaded 17", second_code));
    select(2'd0);
    // a search after the abort completes, and a second abort keeps its code
    search(2'd0, 4.1);
    code = trim;
    dac.fs_error_pct = -5.0;
    cal = 1'b1;
    cycles(BIT_CYCLES + 5);
    cal = 1'b0;
    cycles(2);
    check(trim === 5'(code) && trim_done === 1'b0,
          $sformatf("TRIM %0d and TRIM_DONE %b after the second abort, stored %0d", trim, trim_done, code));
    end_case();

    // Production trim, the three ranges in three orders
    begin_case("production_trim");
    trim_ranges(2'd0, 2'd1, 2'd2, -3.1, 4.4, 1.2);
    trim_ranges(2'd2, 2'd0, 2'd1, 2.6, -5.7, 6.1);
    trim_ranges(2'd1, 2'd2, 2'd0, -1.4, 3.3, -6.6);
    end_case();

    // RANGE changes with the two bits a cycle apart, under one CAL pulse
    begin_case("range_skew");
    reset();
    held = '{5, 11, 29};
    foreach (held[index]) load(2'(index), held[index]);
    error_1ma = -3.1;
    error_2ma = 4.4;
    error_4ma = 1.2;
    range_errors = 1'b1;
    select(2'd0);
    cal = 1'b1;
    wait_done(SEARCH_CYCLES + 20, 0, waited);
    check(waited > 0, "no TRIM_DONE on the 1 mA range");
    held[0] = trim;
    cycles(3);
    skew(2'd2, 2'd1, 4.4);   // 1 mA to 2 mA through a transient 4 mA code
    skew(2'd0, 2'd2, 1.2);   // 2 mA to 4 mA, bit 0 first
    skew(2'd0, 2'd1, 4.4);   // 4 mA to 2 mA, bit 1 first
    skew(2'd3, 2'd2, 1.2);   // 2 mA to 4 mA, bit 1 first through code 3
    skew(2'd3, 2'd1, 4.4);   // 4 mA to 2 mA, bit 0 first through code 3
    skew(2'd3, 2'd0, -3.1);  // 2 mA to 1 mA through a transient code 3
    skew(2'd1, 2'd3, 1.2);   // 1 mA to code 3, bit 0 first
    skew(2'd1, 2'd0, -3.1);  // code 3 to 1 mA, bit 1 first
    cal = 1'b0;
    cycles(2);
    foreach (held[index]) begin
      stored(2'(index), code);
      check(code == held[index] && trim_done === 1'b1,
            $sformatf("the %s range holds %0d with TRIM_DONE %b, found %0d", range_name(2'(index)), code, trim_done,
                      held[index]));
    end
    range_errors = 1'b0;
    end_case();

    // TRIM_LOAD two cycles after a RANGE change writes the new range's register
    begin_case("load_after_range_change");
    reset();
    held = '{5, 11, 29};
    foreach (held[index]) load(2'(index), held[index]);
    begin
      static logic [1:0] from_codes[8] = '{2'd0, 2'd1, 2'd2, 2'd0, 2'd2, 2'd1, 2'd3, 2'd0};
      static logic [1:0] to_codes[8] = '{2'd1, 2'd2, 2'd0, 2'd2, 2'd1, 2'd0, 2'd0, 2'd3};
      foreach (from_codes[index]) begin
        int wanted;
        wanted = 2 + 3 * index;
        select(from_codes[index]);
        range = to_codes[index];
        cycles(2);
        trim_set = 5'(wanted);
        trim_load = 1'b1;
        cycles(1);
        trim_load = 1'b0;
        check(trim === 5'(wanted), $sformatf("%s to %s: TRIM %0d after the load, loaded %0d",
                                             range_name(from_codes[index]), range_name(to_codes[index]), trim, wanted));
        held[range_index(to_codes[index])] = wanted;
        for (int other = 0; other < RANGES; other++) begin
          stored(2'(other), code);
          check(code == held[other], $sformatf("%s to %s: the %s range holds %0d, not %0d", range_name(from_codes[index]),
                                               range_name(to_codes[index]), range_name(2'(other)), code, held[other]));
        end
      end
    end
    // With CAL high after TRIM_DONE the load stops the search that the change starts
    dac.fs_error_pct = 2.9;
    select(2'd1);
    cal = 1'b1;
    wait_done(SEARCH_CYCLES + 20, 0, waited);
    check(waited > 0, "no TRIM_DONE on the 2 mA range");
    range = 2'd2;
    cycles(2);
    trim_set = 5'd19;
    trim_load = 1'b1;
    cycles(1);
    trim_load = 1'b0;
    held_cycles = 0;
    count_held(19, -1, 2 * BIT_CYCLES, held_cycles);
    check(held_cycles == 2 * BIT_CYCLES,
          $sformatf("TRIM 19 in %0d of %0d cycles after a load with CAL high", held_cycles, 2 * BIT_CYCLES));
    cal = 1'b0;
    cycles(2);
    stored(2'd1, code);
    check(code == rule_code(2.9), $sformatf("code %0d on the 2 mA range, found %0d", code, rule_code(2.9)));
    stored(2'd0, code);
    check(code == held[0], $sformatf("code %0d on the 1 mA range, not %0d", code, held[0]));
    stored(2'd2, code);
    check(code == 19, $sformatf("code %0d on the 4 mA range, loaded 19 with CAL high", code));
    end_case();

    // Code 3 acts as code 2, one register and one full scale
    begin_case("range_code_3");
    reset();
    load(2'd0, 5);
    load(2'd1, 11);
    load(2'd3, 19);
    stored(2'd2, code);
    check(code == 19, $sformatf("code %0d on code 2 after loading 19 on code 3", code));
    load(2'd2, 24);
    stored(2'd3, code);
    check(code == 24, $sformatf("code %0d on code 3 after loading 24 on code 2", code));
    search(2'd3, 3.7);
    code = trim;
    stored(2'd2, first_code);
    check(first_code == code && trim_done === 1'b1,
          $sformatf("code %0d and TRIM_DONE %b on code 2 after the search on code 3 found %0d", first_code, trim_done, code));
    // no search between codes 2 and 3 with CAL high
    dac.fs_error_pct = -4.6;
    cal = 1'b1;
    cycles(2);
    wait_done(SEARCH_CYCLES + 20, 2, waited);
    code = trim;
    check(waited > 0 && code == rule_code(-4.6),
          $sformatf("code %0d on code 2 after %0d cycles, the rule gives %0d", code, waited, rule_code(-4.6)));
    dac.fs_error_pct = 4.1;
    range = 2'd3;
    held_cycles = 0;
    count_held(code, 1, 2 * BIT_CYCLES, held_cycles);
    range = 2'd2;
    count_held(code, 1, 2 * BIT_CYCLES, held_cycles);
    check(held_cycles == 4 * BIT_CYCLES,
          $sformatf("TRIM %0d with TRIM_DONE high in %0d of %0d cycles after changes between codes 2 and 3", code,
                    held_cycles, 4 * BIT_CYCLES));
    cal = 1'b0;
    // full scale at code 255 on codes 2 and 3
    d = 8'd255;
    select(2'd2);
    cycles(10);
    full_scale_2 = dac.ioutp_ma;
    select(2'd3);
    cycles(10);
    full_scale_3 = dac.ioutp_ma;
    check(full_scale_3 > full_scale_2 - 1e-9 && full_scale_3 < full_scale_2 + 1e-9,
          $sformatf("full scale %.6f mA on code 3 against %.6f mA on code 2", full_scale_3, full_scale_2));
    check(full_scale_2 > 4.0 * full_scale(4.1, code) - 1e-6 && full_scale_2 < 4.0 * full_scale(4.1, code) + 1e-6,
          $sformatf("full scale %.6f mA on code 2 at trim code %0d, the model gives %.6f mA", full_scale_2, code,
                    4.0 * full_scale(4.1, code)));
    d = 8'd0;
    cycles(2);
    end_case();

    // Tester access after TRIM_DONE
    begin_case("tester_access");
    reset();
    dac.fs_error_pct = 2.4;
    select(2'd2);
    cal = 1'b1;
    wait_done(SEARCH_CYCLES + 20, 0, waited);
    check(waited > 0, "no TRIM_DONE");
    code = trim;
    begin
      static int codes[5];
      codes = '{0, 31, code - 1, code + 1, code};
      foreach (codes[index]) begin
        int wanted;
        wanted = codes[index] < 0 ? 0 : codes[index] > 31 ? 31 : codes[index];
        load(2'd2, wanted);
        cycles(BIT_CYCLES);
        check(trim === 5'(wanted), $sformatf("TRIM %0d after loading %0d", trim, wanted));
        check(cal_out === 1'b1 && trim_done === 1'b1,
              $sformatf("CAL out %b and TRIM_DONE %b after loading %0d", cal_out, trim_done, wanted));
        check(cmp === (full_scale(2.4, wanted) > 1.0),
              $sformatf("CMP %b at code %0d, full scale %.4f of the reference", cmp, wanted, full_scale(2.4, wanted)));
      end
    end
    cal = 1'b0;
    cycles(2);
    check(cal_out === 1'b0 && cmp === 1'b0, $sformatf("CAL out %b and CMP %b after CAL fell", cal_out, cmp));
    end_case();

    // Code path, one cycle from D to the cell lines
    begin_case("code_path");
    reset();
    d = 8'd0;
    cycles(2);
    for (int value = 0; value < 256; value++) begin
      logic [7:0] previous;
      previous = d;
      d = 8'(value);
      #1;
      check($countones(therm) == previous[7:4] && lsb === previous[3:0],
            $sformatf("D %0d reached the lines before the clock", value));
      cycles(1);
      for (int step = 0; step < 15; step++)
        check(therm[CENTROID_SEQUENCE[4*step +: 4]] === (value[7:4] > step),
              $sformatf("D %0d: cell %0d of step %0d is %b", value, CENTROID_SEQUENCE[4*step +: 4], step,
                        therm[CENTROID_SEQUENCE[4*step +: 4]]));
      check(lsb === value[3:0], $sformatf("D %0d: binary lines %0d", value, lsb));
    end
    end_case();

    $display("logic_sim.checks = %0d", checks);
    $display("logic_sim.failures = %0d", failures);
    $finish(0);
  end

endmodule
