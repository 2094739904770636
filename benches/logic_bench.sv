// Self-checking bench of dac_logic around the real-number model of glassbias.
// It runs the full-scale search on both ranges against known full-scale
// errors, interrupts it by RANGE, TRIM_LOAD and CAL, trims both ranges under
// one CAL pulse as the datasheet's production trim does, loads codes as a
// tester would after TRIM_DONE, and checks the code path to the thermometer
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
  // start edge, up to two cycles of CAL and RANGE sampling, and the done edge
  localparam int SEARCH_SLACK = 3;
  localparam int WATCHDOG_CYCLES = 40000;
  localparam real STEP = 0.005;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  d = '0;
  logic        range = 1'b0;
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
  real error_4ma = 0.0;

  always @(range or range_errors or error_1ma or error_4ma)
    if (range_errors) dac.fs_error_pct = range ? error_4ma : error_1ma;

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

  task automatic load(input bit load_range, input int code);
    range = load_range;
    trim_set = 5'(code);
    trim_load = 1'b1;
    cycles(1);
    trim_load = 1'b0;
    cycles(1);
  endtask

  // Stored code of a range, read with RANGE
  task automatic stored(input bit read_range, output int code);
    range = read_range;
    cycles(2);
    code = trim;
  endtask

  // Cycles from the CAL or RANGE edge, two cycles before the call, until TRIM_DONE rises; -1 where it does not
  task automatic wait_done(input int limit, output int waited);
    waited = -1;
    for (int count = 1; count <= limit; count++) begin
      cycles(1);
      if (trim_done === 1'b1) begin
        waited = count + 2;
        break;
      end
    end
  endtask

  task automatic search(input bit search_range, input real error_pct);
    int other_before, other_after, waited, code;
    string where;
    where = $sformatf("range %0d, error %.1f%%", search_range, error_pct);
    cal = 1'b0;
    dac.fs_error_pct = error_pct;
    stored(!search_range, other_before);
    range = search_range;
    cycles(2);
    cal = 1'b1;
    cycles(2);
    check(trim_done === 1'b0, $sformatf("%s: TRIM_DONE %b after CAL rose", where, trim_done));
    check(trim === 5'd16, $sformatf("%s: first trial code %0d, not 16", where, trim));
    wait_done(SEARCH_CYCLES + 20, waited);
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
    stored(!search_range, other_after);
    check(other_after == other_before,
          $sformatf("%s: the other range's code went from %0d to %0d", where, other_before, other_after));
    range = search_range;
    cycles(2);
  endtask

  // Production trim, both ranges under one CAL pulse
  // A search of the second range in an earlier CAL pulse leaves its done flag
  // high, and codes loaded afterwards mark both trim registers. The second
  // range's code and TRIM_DONE are read right after the RANGE edge, before
  // the search takes over at the next clock.
  task automatic trim_both(input bit first_range, input real first_error, input real second_error);
    int first_code, second_code, waited, code;
    int first_loaded, second_loaded;
    string where;
    bit second_range;
    second_range = !first_range;
    first_loaded = 9;
    second_loaded = 27;
    where = $sformatf("first range %0d", first_range);
    reset();
    search(second_range, -6.0);
    load(first_range, first_loaded);
    load(second_range, second_loaded);
    check(trim === 5'(second_loaded) && trim_done === 1'b1,
          $sformatf("%s: TRIM %0d and TRIM_DONE %b before CAL on the second range", where, trim, trim_done));
    range = first_range;
    error_1ma = first_range ? second_error : first_error;
    error_4ma = first_range ? first_error : second_error;
    range_errors = 1'b1;
    cycles(2);
    check(trim === 5'(first_loaded) && trim_done === 1'b0,
          $sformatf("%s: TRIM %0d and TRIM_DONE %b before CAL", where, trim, trim_done));

    // First range
    cal = 1'b1;
    cycles(2);
    check(trim_done === 1'b0 && trim === 5'd16,
          $sformatf("%s: TRIM_DONE %b and trial code %0d after CAL rose", where, trim_done, trim));
    wait_done(SEARCH_CYCLES + 20, waited);
    check(waited >= SEARCH_CYCLES && waited <= SEARCH_CYCLES + SEARCH_SLACK,
          $sformatf("%s: first TRIM_DONE after %0d cycles, not %0d", where, waited, SEARCH_CYCLES));
    first_code = trim;
    check(first_code == rule_code(first_error),
          $sformatf("%s: first range's code %0d, the rule gives %0d", where, first_code, rule_code(first_error)));
    cycles(3);
    check(trim === 5'(first_code) && trim_done === 1'b1 && cal_out === 1'b1,
          $sformatf("%s: TRIM %0d, TRIM_DONE %b and CAL out %b before the RANGE edge", where, trim, trim_done, cal_out));

    // Second range, CAL still high
    range = second_range;
    #1;
    check(trim === 5'(second_loaded), $sformatf("%s: second range's code %0d after the first search, loaded %0d",
                                                where, trim, second_loaded));
    check(trim_done === 1'b0, $sformatf("%s: TRIM_DONE high on the second range before its search", where));
    cycles(2);
    check(trim_done === 1'b0 && trim === 5'd16,
          $sformatf("%s: TRIM_DONE %b and trial code %0d after the RANGE edge", where, trim_done, trim));
    wait_done(SEARCH_CYCLES + 20, waited);
    check(waited >= SEARCH_CYCLES && waited <= SEARCH_CYCLES + SEARCH_SLACK,
          $sformatf("%s: second TRIM_DONE %0d cycles after the RANGE edge, not %0d", where, waited, SEARCH_CYCLES));
    second_code = trim;
    check(second_code == rule_code(second_error),
          $sformatf("%s: second range's code %0d, the rule gives %0d", where, second_code, rule_code(second_error)));
    cycles(BIT_CYCLES);
    check(trim === 5'(second_code) && trim_done === 1'b1 && cal_out === 1'b1,
          $sformatf("%s: TRIM %0d, TRIM_DONE %b and CAL out %b with CAL still high", where, trim, trim_done, cal_out));

    // Both registers after CAL fell
    cal = 1'b0;
    cycles(2);
    check(trim === 5'(second_code) && trim_done === 1'b1,
          $sformatf("%s: TRIM %0d and TRIM_DONE %b after CAL fell", where, trim, trim_done));
    stored(first_range, code);
    check(code == first_code && trim_done === 1'b1,
          $sformatf("%s: first range holds %0d with TRIM_DONE %b, found %0d", where, code, trim_done, first_code));
    stored(second_range, code);
    check(code == second_code && trim_done === 1'b1,
          $sformatf("%s: second range holds %0d with TRIM_DONE %b, found %0d", where, code, trim_done, second_code));
    range_errors = 1'b0;
  endtask

  initial begin
    static real errors[8] = '{-7.0, -4.6, -2.2, -0.3, 0.7, 2.9, 5.3, 7.0};
    int first_code, second_code, waited, code, held;

    reset();

    // Searches on both ranges
    begin_case("search");
    for (int search_range = 0; search_range < 2; search_range++)
      foreach (errors[index]) search(1'(search_range), errors[index]);
    end_case();

    // RANGE edge mid-search
    begin_case("range_change");
    reset();
    load(1'b0, 7);
    load(1'b1, 12);
    dac.fs_error_pct = 1.9;
    range = 1'b0;
    cycles(2);
    cal = 1'b1;
    cycles(2 * BIT_CYCLES + 30);
    range = 1'b1;
    cycles(2);
    check(trim === 5'd16, $sformatf("first trial code %0d after the RANGE edge, not 16", trim));
    check(trim_done === 1'b0, "TRIM_DONE high after the RANGE edge");
    wait_done(SEARCH_CYCLES + 20, waited);
    check(waited >= SEARCH_CYCLES && waited <= SEARCH_CYCLES + SEARCH_SLACK,
          $sformatf("TRIM_DONE %0d cycles after the RANGE edge, not %0d", waited, SEARCH_CYCLES));
    code = trim;
    check(distance(code, ideal_code(1.9)) <= 1, $sformatf("code %0d on the new range, ideal %0d", code, ideal_code(1.9)));
    cal = 1'b0;
    cycles(2);
    stored(1'b0, first_code);
    check(first_code == 7, $sformatf("code %0d on the first range, loaded 7", first_code));
    stored(1'b1, second_code);
    check(second_code == code, $sformatf("code %0d on the new range after CAL fell, found %0d", second_code, code));
    end_case();

    // TRIM_LOAD mid-search
    begin_case("load_during_search");
    reset();
    load(1'b0, 5);
    dac.fs_error_pct = -3.3;
    range = 1'b1;
    cycles(2);
    cal = 1'b1;
    cycles(2 * BIT_CYCLES + 10);
    load(1'b1, 21);
    check(trim === 5'd21, $sformatf("TRIM %0d after the load, loaded 21", trim));
    held = 0;
    for (int count = 0; count < SEARCH_CYCLES + BIT_CYCLES; count++) begin
      cycles(1);
      if (trim === 5'd21 && trim_done === 1'b0) held++;
    end
    check(held == SEARCH_CYCLES + BIT_CYCLES,
          $sformatf("TRIM 21 with TRIM_DONE low in %0d of %0d cycles after the load", held, SEARCH_CYCLES + BIT_CYCLES));
    cal = 1'b0;
    cycles(2);
    check(trim === 5'd21 && trim_done === 1'b0, $sformatf("TRIM %0d and TRIM_DONE %b after CAL fell", trim, trim_done));
    stored(1'b0, first_code);
    check(first_code == 5, $sformatf("code %0d on the other range, loaded 5", first_code));
    end_case();

    // CAL cut short
    begin_case("cal_cut_short");
    reset();
    load(1'b1, 26);
    load(1'b0, 9);
    dac.fs_error_pct = 4.1;
    cycles(2);
    cal = 1'b1;
    cycles(3 * BIT_CYCLES + 20);
    cal = 1'b0;
    cycles(2);
    check(trim === 5'd9 && trim_done === 1'b0, $sformatf("TRIM %0d and TRIM_DONE %b after CAL fell, stored 9", trim, trim_done));
    held = 0;
    for (int count = 0; count < SEARCH_CYCLES + BIT_CYCLES; count++) begin
      cycles(1);
      if (trim === 5'd9 && trim_done === 1'b0) held++;
    end
    check(held == SEARCH_CYCLES + BIT_CYCLES,
          $sformatf("TRIM 9 with TRIM_DONE low in %0d of %0d cycles after the abort", held, SEARCH_CYCLES + BIT_CYCLES));
    stored(1'b1, first_code);
    check(first_code == 26, $sformatf("code %0d on the other range, loaded 26", first_code));
    range = 1'b0;
    cycles(2);
    // a search after the abort completes, and a second abort keeps its code
    search(1'b0, 4.1);
    code = trim;
    dac.fs_error_pct = -5.0;
    cal = 1'b1;
    cycles(BIT_CYCLES + 5);
    cal = 1'b0;
    cycles(2);
    check(trim === 5'(code) && trim_done === 1'b0,
          $sformatf("TRIM %0d and TRIM_DONE %b after the second abort, stored %0d", trim, trim_done, code));
    end_case();

    // Production trim, 1 mA then 4 mA and the reverse
    begin_case("production_trim");
    trim_both(1'b0, -3.1, 4.4);
    trim_both(1'b1, 2.6, -5.7);
    end_case();

    // Tester access after TRIM_DONE
    begin_case("tester_access");
    reset();
    dac.fs_error_pct = 2.4;
    range = 1'b1;
    cycles(2);
    cal = 1'b1;
    wait_done(SEARCH_CYCLES + 20, waited);
    check(waited > 0, "no TRIM_DONE");
    code = trim;
    begin
      static int codes[5];
      codes = '{0, 31, code - 1, code + 1, code};
      foreach (codes[index]) begin
        int wanted;
        wanted = codes[index] < 0 ? 0 : codes[index] > 31 ? 31 : codes[index];
        load(1'b1, wanted);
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
