// =============================================================================
// calib_logic_tb.sv: self-checking testbench for calib_logic
// =============================================================================

`timescale 1ns / 1ps

module calib_logic_tb;
  import calib_constants_pkg::*;

  localparam real CLOCK_NS      = 20.0;
  localparam int  TIMEOUT       = 4000;
  localparam int  COUNT_MIN     = 256;
  localparam int  COUNT_MAX     = 640;
  localparam int  CODE_DEFAULT  = 16;
  localparam int  WATCHDOG      = 1536;
  localparam real KSTAR_MATCH   = 0.03;
  localparam real ROUND_SLACK   = 0.01;

  // faults handled here rather than in the comparator model
  localparam int  RESET_DURING  = 9;
  localparam int  RESET_SEARCH  = 10;

  logic       clk  = 1'b0;
  logic       rstn;
  logic       cal  = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       amp_en;
  logic       stm;
  logic       sts;
  logic       rst;
  logic       sels;
  logic       refh;
  logic       cmpen;
  logic       done;
  logic       err;

  always #(CLOCK_NS / 2) clk = ~clk;

  calib_logic dut (
    .clk    (clk),
    .rstn   (rstn),
    .cal    (cal),
    .cmp    (cmp),
    .code   (code),
    .amp_en (amp_en),
    .stm    (stm),
    .sts    (sts),
    .rst    (rst),
    .sels   (sels),
    .refh   (refh),
    .cmpen  (cmpen),
    .done   (done),
    .err    (err)
  );

  ramp_comparator_model comparator (
    .stm   (stm),
    .sts   (sts),
    .sels  (sels),
    .refh  (refh),
    .cmpen (cmpen),
    .cmp   (cmp)
  );

  // ---------------------------------------------------------------------------
  // reference arithmetic
  // ---------------------------------------------------------------------------

  // the step moves as 1 + mu m, the fixed MIM as 1 + m
  function automatic real kstar(input real count_mim, input real count_mos);
    real m;
    real s;
    m = count_mim / NMIM0 - 1.0;
    s = count_mos / NMOS0 - 1.0;
    return (K0 - A * m - B * s) / (1.0 + MU * m);
  endfunction

  // largest k that holds, scanned from the top rather than searched:
  // (32k - 16) W <= 256 (K32 - A32 Nmim - B32 Nmos), W = MU256 Nmim + STEP0
  function automatic int reference_code(input int count_mim, input int count_mos);
    longint step;
    longint right;
    step  = longint'(MU256) * count_mim + longint'(STEP0);
    right = 256 * (longint'(K32) - longint'(A32) * count_mim - longint'(B32) * count_mos);
    for (int k = 31; k >= 0; k--)
      if (longint'(32 * k - 16) * step <= right) return k;
    return 0;
  endfunction

  // ---------------------------------------------------------------------------
  // monitors
  // ---------------------------------------------------------------------------

  int    failures;
  bit    monitoring = 1'b0;
  int    measured_rising[2];
  int    measured_falling[2];
  int    measured_ramps[2];

  int case_failures;

  // first few messages of a case only
  task automatic fail(input string name, input string message);
    if (case_failures < 5) $display("FAIL %s: %s", name, message);
    case_failures++;
    failures++;
  endtask

  string current_name;

  // unknown outputs and switch rules, on both clock edges
  // The reduction XOR is X for any X or Z bit. Icarus 13's $isunknown of a
  // concatenation answered 1 for known bits after it had once seen an X.
  always @(clk) begin
    if (monitoring) begin
      if ((^{code, amp_en, stm, sts, rst, sels, refh, cmpen, done, err}) === 1'bx)
        fail(current_name, $sformatf("unknown output at %0t", $time));
      if (stm && sts)
        fail(current_name, $sformatf("STM and STS together at %0t", $time));
      if ((stm && sels) || (sts && !sels))
        fail(current_name, $sformatf("steered cap not on RAMP at %0t", $time));
      if ((stm || sts) && rst)
        fail(current_name, $sformatf("cap steered while reset at %0t", $time));
      if (amp_en && (stm || sts || !rst || cmpen))
        fail(current_name, $sformatf("amplify mode with timer active at %0t", $time));
      if (done !== amp_en)
        fail(current_name, $sformatf("DONE differs from AMP_EN at %0t", $time));
    end
  end

  // watchdog: clocks from the cap's release to ERR
  int release_clocks;
  int watchdog_clocks;
  always @(posedge clk) begin
    if (stm || sts) release_clocks++;
    else            release_clocks = 0;
  end
  always @(posedge err) watchdog_clocks = (stm || sts) ? release_clocks : 0;

  // each ramp's two counts, when both edges have finished
  always @(posedge clk) begin
    if (dut.rising_finished && dut.falling_finished) begin
      measured_rising[dut.measuring_mos]  = dut.u_rising.count;
      measured_falling[dut.measuring_mos] = dut.u_falling.count;
      measured_ramps[dut.measuring_mos]   = 1;
    end
  end

  task automatic check_reset_state(input string name);
    if ((^{code, amp_en, stm, sts, rst, sels, refh, cmpen, done, err}) === 1'bx)
      fail(name, $sformatf("unknown output in reset: %b", {code, amp_en, stm, sts, rst, sels, refh, cmpen, done, err}));
    else if (code !== 5'(CODE_DEFAULT) || amp_en || stm || sts || !rst || sels || refh
             || cmpen || done || err)
      fail(name, $sformatf("reset state wrong: code %0d amp_en %b stm %b sts %b rst %b sels %b refh %b cmpen %b done %b err %b",
                           code, amp_en, stm, sts, rst, sels, refh, cmpen, done, err));
  endtask

  // ---------------------------------------------------------------------------
  // one case
  // ---------------------------------------------------------------------------

  task automatic run_case(input string name, input int cal_value, input real target,
                          input int count_mim, input int count_mos, input int fault,
                          input bit fault_mim, input bit fault_mos, input int hold,
                          input int err_expected);
    int  failures_before;
    int  code_expected;
    int  clocks;
    int  rounded;
    real achieved;

    failures_before = failures;
    case_failures   = 0;
    current_name    = name;

    comparator.count_mim = count_mim;
    comparator.count_mos = count_mos;
    comparator.fault     = (fault >= RESET_DURING) ? comparator.NONE : fault;
    comparator.fault_mim = fault_mim;
    comparator.fault_mos = fault_mos;
    comparator.hold_ns   = hold * CLOCK_NS;
    measured_ramps       = '{0, 0};
    measured_rising      = '{0, 0};
    measured_falling     = '{0, 0};
    watchdog_clocks      = 0;

    // reset, away from the clock edge
    monitoring = 1'b0;
    #3.3 rstn = 1'b0;
    cal = cal_value[0];
    #2.0 check_reset_state(name);
    monitoring = 1'b1;
    repeat (4) @(posedge clk);
    #7.1 rstn = 1'b1;

    // reset in a ramp or in the search, then a full calibration
    if (fault >= RESET_DURING) begin
      if (fault == RESET_SEARCH) @(posedge dut.search_start);
      else if (fault_mos)        @(posedge sts);
      else                       @(posedge stm);
      repeat (hold) @(posedge clk);
      #4.0 rstn = 1'b0;
      #1.0 check_reset_state(name);
      repeat (3) @(posedge clk);
      #5.0 rstn = 1'b1;
      measured_ramps = '{0, 0};
    end

    clocks = 0;
    while (done !== 1'b1 && clocks < TIMEOUT) begin
      @(posedge clk);
      clocks++;
    end
    repeat (2) @(posedge clk);

    // expected result
    if (err_expected || !cal_value) code_expected = CODE_DEFAULT;
    else                            code_expected = reference_code(count_mim, count_mos);

    if (done !== 1'b1) begin
      fail(name, $sformatf("no DONE after %0d clocks", TIMEOUT));
    end else begin
      if (err !== err_expected[0])
        fail(name, $sformatf("ERR %b, expected %0d", err, err_expected));
      if (code !== 5'(code_expected))
        fail(name, $sformatf("CODE %0d, expected %0d", code, code_expected));
      if (!amp_en || !rst || stm || sts || cmpen)
        fail(name, "not in amplify mode");
    end

    if (watchdog_clocks != 0 && watchdog_clocks != WATCHDOG)
      fail(name, $sformatf("watchdog after %0d clocks, expected %0d", watchdog_clocks,
                           WATCHDOG));

    // counts match the crossings, split across the two edges
    if (cal_value && !err_expected && fault == comparator.NONE) begin
      for (int ramp = 0; ramp < 2; ramp++) begin
        int expected;
        int sum;
        expected = ramp ? count_mos : count_mim;
        sum      = measured_rising[ramp] + measured_falling[ramp];
        if (!measured_ramps[ramp])
          fail(name, $sformatf("ramp %0d count not seen", ramp));
        else if (sum != expected)
          fail(name, $sformatf("ramp %0d count %0d + %0d, expected %0d",
                               ramp, measured_rising[ramp], measured_falling[ramp], expected));
        else if (measured_rising[ramp] - measured_falling[ramp] > 1
                 || measured_falling[ramp] - measured_rising[ramp] > 1
                 || (expected % 2 == 1 && measured_rising[ramp] == measured_falling[ramp]))
          fail(name, $sformatf("ramp %0d edge counts %0d and %0d do not split %0d",
                               ramp, measured_rising[ramp], measured_falling[ramp], expected));
      end
    end

    // rounding at n + 0.4 and n + 0.6, clamped to the code range
    // The package's constants are fixed-point, so the logic's k* sits within
    // ROUND_SLACK of the real one, and a k* placed on n + 0.5 may round
    // either way; further off, the code must be the rounded k*.
    achieved = kstar(count_mim, count_mos);
    rounded  = $rtoi($floor(achieved + 0.5));
    if (rounded > 31) rounded = 31;
    if (rounded < 0)  rounded = 0;
    if (target >= 0.0 && code_expected != rounded
        && !(achieved - $floor(achieved) > 0.5 - ROUND_SLACK
             && achieved - $floor(achieved) < 0.5 + ROUND_SLACK
             && (code_expected == rounded - 1 || code_expected == rounded + 1)))
      fail(name, $sformatf("arithmetic gives %0d for k* %.3f", code_expected, achieved));

    $display("%-4s %-17s cal %0d  Nmim %0d  Nmos %0d  k* %6.3f  code %2d  err %b  edges %0d+%0d %0d+%0d  watchdog %0d",
             (failures == failures_before) ? "ok" : "FAIL", name, cal_value, count_mim, count_mos,
             achieved, code, err, measured_rising[0], measured_falling[0],
             measured_rising[1], measured_falling[1], watchdog_clocks);
    monitoring = 1'b0;
  endtask

  // counts that put k* nearest the target, Nmos near the one given
  task automatic place_kstar(input real target, inout int count_mim, inout int count_mos,
                             output real distance);
    int  mos_given;
    real d;
    mos_given = count_mos;
    distance   = 1.0e9;
    for (int trial_mim = COUNT_MIN; trial_mim <= COUNT_MAX; trial_mim++)
      for (int trial_mos = mos_given - 100; trial_mos <= mos_given + 100; trial_mos++) begin
        d = kstar(trial_mim, trial_mos) - target;
        if (d < 0.0) d = -d;
        if (d < distance) begin
          distance = d;
          count_mim     = trial_mim;
          count_mos     = trial_mos;
        end
      end
  endtask

  // ---------------------------------------------------------------------------
  // cases from file
  // ---------------------------------------------------------------------------

  // Plain unsigned decimals only: $sscanf alone takes "1.4x" as 1.4 and
  // "400.9" as 400.
  function automatic bit is_number(input string text, input bit fraction);
    int digits;
    int points;
    digits = 0;
    points = 0;
    for (int index = 0; index < text.len(); index++) begin
      if (text[index] >= "0" && text[index] <= "9") digits++;
      else if (text[index] == "." && fraction)      points++;
      else                                          return 1'b0;
    end
    return digits > 0 && points <= 1;
  endfunction

  // -1 for no whole number
  function automatic int whole(input string text);
    int value;
    if (!is_number(text, 1'b0) || $sscanf(text, "%d", value) != 1) return -1;
    return value;
  endfunction

  initial begin
    string path;
    string line;
    string name;
    string target_text;
    string nmim_text;
    string fault_text;
    string ramp_text;
    string cal_text;
    string nmos_text;
    string hold_text;
    string err_text;
    string extra;
    int    file;
    int    fields;
    int    line_number;
    int    cal_value;
    int    count_mim;
    int    count_mos;
    int    hold;
    int    err_expected;
    int    fault;
    bit    fault_mim;
    bit    fault_mos;
    real   target;
    real   distance;
    int    passed;
    int    failed;
    int    failures_before;

    failures = 0;
    passed   = 0;
    failed   = 0;

    if (!$value$plusargs("cases=%s", path))
      $fatal(1, "no case file: run with +cases=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open case file %s", path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      fields = $sscanf(line, "%s", name);
      if (fields < 1 || name.substr(0, 0) == "#") continue;

      fields = $sscanf(line, "%s %s %s %s %s %s %s %s %s %s", name, cal_text, target_text,
                       nmim_text, nmos_text, fault_text, ramp_text, hold_text, err_text, extra);
      if (fields != 9)
        $fatal(1, "%s:%0d: expected 9 fields, read %0d", path, line_number, fields);

      cal_value    = whole(cal_text);
      count_mos    = whole(nmos_text);
      hold         = whole(hold_text);
      err_expected = whole(err_text);
      if (cal_value < 0 || count_mos < 0 || hold < 0 || err_expected < 0)
        $fatal(1, "%s:%0d: cal, Nmos, hold and err must be whole numbers", path, line_number);
      if (target_text == "-") target = -1.0;
      else if (!is_number(target_text, 1'b1) || $sscanf(target_text, "%f", target) != 1
               || target > 33.0)
        $fatal(1, "%s:%0d: bad k* '%s'", path, line_number, target_text);
      count_mim = (nmim_text == "-") ? -1 : whole(nmim_text);
      if (nmim_text != "-" && count_mim < 0)
        $fatal(1, "%s:%0d: bad Nmim '%s'", path, line_number, nmim_text);
      if ((target < 0.0) == (count_mim < 0))
        $fatal(1, "%s:%0d: give either k* or Nmim", path, line_number);
      if (count_mos < 1 || (nmim_text != "-" && count_mim < 1) || cal_value > 1
          || err_expected > 1)
        $fatal(1, "%s:%0d: value out of range", path, line_number);

      if      (fault_text == "none")         fault = comparator.NONE;
      else if (fault_text == "stuck_low")    fault = comparator.STUCK_LOW;
      else if (fault_text == "stuck_high")   fault = comparator.STUCK_HIGH;
      else if (fault_text == "start_high")   fault = comparator.START_HIGH;
      else if (fault_text == "early_rise")   fault = comparator.EARLY_RISE;
      else if (fault_text == "late")         fault = comparator.LATE;
      else if (fault_text == "reset_during") fault = RESET_DURING;
      else if (fault_text == "reset_search") fault = RESET_SEARCH;
      else $fatal(1, "%s:%0d: unknown fault '%s'", path, line_number, fault_text);
      if (fault == comparator.NONE && hold != 0)
        $fatal(1, "%s:%0d: hold %0d with no fault", path, line_number, hold);

      if      (ramp_text == "mim")  {fault_mim, fault_mos} = 2'b10;
      else if (ramp_text == "mos")  {fault_mim, fault_mos} = 2'b01;
      else if (ramp_text == "both") {fault_mim, fault_mos} = 2'b11;
      else $fatal(1, "%s:%0d: unknown ramp '%s'", path, line_number, ramp_text);
      if (fault == RESET_DURING && ramp_text == "both")
        $fatal(1, "%s:%0d: a reset falls in one ramp, mim or mos", path, line_number);

      failures_before = failures;
      if (target >= 0.0) begin
        place_kstar(target, count_mim, count_mos, distance);
        if (distance > KSTAR_MATCH) begin
          fail(name, $sformatf("no counts give k* within %.2f of %.2f", KSTAR_MATCH, target));
          failed++;
          continue;
        end
      end

      run_case(name, cal_value, target, count_mim, count_mos, fault, fault_mim, fault_mos, hold,
               err_expected);
      if (failures == failures_before) passed++;
      else                             failed++;
    end
    $fclose(file);

    if (passed + failed == 0)
      $fatal(1, "%s: no cases", path);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "calib_logic_tb: %0d cases failed", failed);
    $finish;
  end

endmodule
