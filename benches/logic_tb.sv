// =============================================================================
// logic_tb.sv: calib_logic in closed loop with the model
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;
  import calib_constants_pkg::*;
  import model_params_pkg::*;

  // ---------------------------------------------------------------------------
  // limits and settings
  // ---------------------------------------------------------------------------

  localparam real CLOCK_NS       = 1.0e9 / CLOCK_HZ;
  localparam real COUNT_NS       = CLOCK_NS / 2.0;   // both edges count
  localparam int  TIMEOUT        = 4000;             // clocks, release to DONE
  localparam int  WATCHDOG       = 1536;
  localparam int  CODE_DEFAULT   = 16;
  localparam int  BEST           = -1;               // code expected: the model's best
  localparam int  SETTLE_CLOCKS  = 16;               // CMPEN and SELS ahead of a release
  localparam int  STOP_CLOCKS    = 6;                // VH crossing at CMP to the ramp's end
  localparam real REFH_WINDOW_V  = 0.03;             // RAMP past VL when REFH rises
  localparam real CENTRE_PCT     = 3.0;
  localparam real CALIBRATION_US = 40.0;             // the trim bench's transient
  localparam real MODEL_COUNTS   = 0.01;             // crossing interval against C dV / I
  localparam real LOOP_TANK_HZ   = 1.0e3;            // loop tank against the probe tank

  // grid, spread as a fraction (0.05 is +5%)
  localparam real MIM_LOW        = -0.12;
  localparam real MIM_HIGH       =  0.12;
  localparam real MOS_LOW        = -0.10;
  localparam real MOS_HIGH       =  0.10;
  localparam int  MIM_POINTS     = 13;               // 2% steps
  localparam int  MOS_POINTS     = 9;                // 2.5% steps

  // gain peak: scan around the tank's centre, then golden section within
  // one scan step each side
  localparam real SCAN_SPAN      = 0.4;              // of the centre, each side
  localparam int  SCAN_STEPS     = 80;
  localparam int  GOLDEN_STEPS   = 40;
  localparam real GOLDEN         = 0.6180339887498949;

  typedef enum int {NONE, STUCK_LOW, STUCK_HIGH, START_HIGH, EARLY_RISE, LATE} fault_t;
  typedef enum int {MIM, MOS, BOTH} ramp_t;
  typedef enum int {NO_RESET, IN_START, IN_SELECT, IN_RAMP, IN_STORE, IN_COMPUTE,
                    IN_AMPLIFY} reset_t;

  // ---------------------------------------------------------------------------
  // logic and model in a loop
  // ---------------------------------------------------------------------------

  logic       clk  = 1'b0;
  logic       rstn = 1'b0;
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

  real        mim_spread     = 0.0;
  real        mos_spread     = 0.0;
  real        loop_frequency = REFERENCE_HZ;
  logic       cmp_model;
  logic       stm_model;
  logic       sts_model;
  real        ramp;
  real        loop_capacitance;
  real        loop_centre;
  real        loop_quality;
  real        loop_gain_db;

  always #(CLOCK_NS / 2.0) clk = ~clk;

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

  toplark_model model (
    .mim_spread  (mim_spread),
    .mos_spread  (mos_spread),
    .frequency   (loop_frequency),
    .code        (code),
    .amp_en      (amp_en),
    .stm         (stm_model),
    .sts         (sts_model),
    .rst         (rst),
    .sels        (sels),
    .refh        (refh),
    .cmpen       (cmpen),
    .cmp         (cmp_model),
    .ramp        (ramp),
    .capacitance (loop_capacitance),
    .centre      (loop_centre),
    .quality     (loop_quality),
    .gain_db     (loop_gain_db)
  );

  // probe tank at any code, for the best-centring code
  logic [4:0] probe_code      = '0;
  real        probe_frequency = REFERENCE_HZ;
  real        probe_capacitance;
  real        probe_centre;
  real        probe_quality;
  real        probe_gain_db;

  tank_model probe (
    .mim_spread  (mim_spread),
    .mos_spread  (mos_spread),
    .code        (probe_code),
    .frequency   (probe_frequency),
    .capacitance (probe_capacitance),
    .centre      (probe_centre),
    .quality     (probe_quality),
    .gain_db     (probe_gain_db)
  );

  // ---------------------------------------------------------------------------
  // faults around the model
  // ---------------------------------------------------------------------------

  fault_t fault          = NONE;
  ramp_t  fault_ramp     = BOTH;
  int     hold           = 0;
  bit     fault_on       = 1'b0;
  logic   override_on    = 1'b0;
  logic   override_level = 1'b0;
  int     released       = 0;   // clocks since the cap's release

  always @(posedge clk) released <= (stm || sts) ? released + 1 : 0;

  wire on_faulted_ramp = fault_on
                         && (fault_ramp == BOTH || ((fault_ramp == MOS) == (sels === 1'b1)));
  wire late_hold       = on_faulted_ramp && fault == LATE && released < hold;

  // LATE: the steering reaches the cap hold clocks after the release
  assign stm_model = stm && !late_hold;
  assign sts_model = sts && !late_hold;

  // CMP overrides move 3.1 ns after the clock, away from both edges
  always @(posedge clk) begin
    #3.1;
    override_on    = 1'b0;
    override_level = 1'b0;
    if (on_faulted_ramp) begin
      case (fault)
        STUCK_LOW:  override_on = 1'b1;
        STUCK_HIGH: {override_on, override_level} = 2'b11;
        START_HIGH: if (cmpen && (!(stm || sts) || released < hold))
                      {override_on, override_level} = 2'b11;
        EARLY_RISE: if ((stm || sts) && released < hold)
                      {override_on, override_level} = 2'b11;
        default: ;
      endcase
    end
  end

  assign cmp = override_on ? override_level : cmp_model;

  // ---------------------------------------------------------------------------
  // failures, one a check and case
  // ---------------------------------------------------------------------------

  int    failures   = 0;
  int    failed     = 0;
  int    passed     = 0;
  string case_name  = "start";
  string case_checks[$];
  bit    monitoring = 1'b0;
  bit    normal     = 1'b0;   // no CMP fault in this case

  function automatic bit failed_before(input string check);
    foreach (case_checks[index])
      if (case_checks[index] == check) return 1'b1;
    return 1'b0;
  endfunction

  function automatic void fail(input string check, input string message);
    if (!failed_before(check)) begin
      case_checks.push_back(check);
      failures++;
      $display("FAIL %s %s: %s", case_name, check, message);
    end
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // this case's failed checks, for the sweep's record
  function automatic string checks_failed();
    string names;
    names = "";
    foreach (case_checks[index])
      names = (index == 0) ? case_checks[index] : {names, " ", case_checks[index]};
    return names;
  endfunction

  function automatic string percent(input real fraction);
    return $sformatf("%s%.1f%%", (fraction < 0.0) ? "-" : "+", 100.0 * magnitude(fraction));
  endfunction

  // Icarus 13's $isunknown of a concatenation answered 1 for known bits here,
  // so a reduction XOR stands in: it is X for any X or Z bit.
  function automatic bit unknown(input logic [13:0] bits);
    return (^bits) === 1'bx;
  endfunction

  function automatic logic [13:0] outputs();
    return {code, amp_en, stm, sts, rst, sels, refh, cmpen, done, err};
  endfunction

  // ---------------------------------------------------------------------------
  // switch rules, mid-cycle
  // ---------------------------------------------------------------------------

  realtime cmpen_rose;
  realtime sels_moved;
  int   error_clocks;   // clocks ERR has been high without DONE
  int   early_clocks;   // clocks CODE has left 16 without DONE
  int   amplify_clocks;
  logic [4:0] code_before;
  logic done_before;

  always @(posedge clk) begin
    amplify_clocks <= amp_en ? amplify_clocks + 1 : 0;
  end

  // clock gate (R4-4, R4-10): free-clock edges since the gated clock's last
  // rising edge, and the outputs when the gate closed
  int          gated_idle;
  logic [13:0] gated_outputs;
  always @(posedge clk) begin
    #0.01;
    if (dut.gated_clk === 1'b1) gated_idle = 0;
    else                        gated_idle++;
  end

  always @(posedge cmpen) cmpen_rose = $realtime;
  always @(sels) sels_moved = $realtime;

  always @(negedge clk) begin
    if (monitoring) begin
      if (unknown(outputs()))
        fail("unknown", $sformatf("an output is X or Z at %0t", $time));
      if (stm && sts)
        fail("steering", $sformatf("STM and STS together at %0t", $time));
      if ((stm && sels) || (sts && !sels))
        fail("select", $sformatf("steered cap not on RAMP at %0t", $time));
      if ((stm || sts) && rst)
        fail("reset_steered", $sformatf("cap steered while in reset at %0t", $time));
      if (!rst && !(stm || sts))
        fail("cap_floating", $sformatf("cap released with no current at %0t", $time));
      if ((stm || sts) && !cmpen)
        fail("comparator_off", $sformatf("ramp with the comparator off at %0t", $time));
      if (refh && !(stm || sts))
        fail("refh_idle", $sformatf("VREF on VH with no ramp at %0t", $time));
      if (amp_en && (stm || sts || !rst || cmpen || refh))
        fail("amplify_timer", $sformatf("amplify mode with the timer active at %0t", $time));
      if (amp_en && amplify_clocks > 3 && cmp_model !== 1'b0)
        fail("amplify_cmp", $sformatf("comparator output high in amplify mode at %0t", $time));
      if (done !== amp_en)
        fail("done_amp_en", $sformatf("DONE %b and AMP_EN %b at %0t", done, amp_en, $time));
      error_clocks = (err && !done) ? error_clocks + 1 : 0;
      if (error_clocks > 1)
        fail("err_done", $sformatf("ERR without DONE for %0d clocks at %0t", error_clocks, $time));
      early_clocks = (!done && code !== 5'(CODE_DEFAULT)) ? early_clocks + 1 : 0;
      if (early_clocks > 1)
        fail("code_early", $sformatf("CODE %0d for %0d clocks before DONE at %0t", code,
                                     early_clocks, $time));
      if (done && done_before && code !== code_before)
        fail("code_held", $sformatf("CODE moved from %0d to %0d in amplify at %0t", code_before,
                                    code, $time));
      // The gate closes on the edge that enters amplify; AMP_EN and DONE
      // rise on the next free-clock edge, and nothing moves while it is shut.
      if (gated_idle >= 2 && !(amp_en && done))
        fail("gated_entry", $sformatf("gated clock stopped %0d clocks, AMP_EN %b DONE %b at %0t",
                                      gated_idle, amp_en, done, $time));
      if (amplify_clocks > 1 && gated_idle == 0)
        fail("gate_open", $sformatf("gated clock running in amplify mode at %0t", $time));
      if (gated_idle == 2)
        gated_outputs = outputs();
      else if (gated_idle > 2 && outputs() !== gated_outputs)
        fail("gated_hold", $sformatf("outputs moved from %b to %b with the clock gated at %0t",
                                     gated_outputs, outputs(), $time));
    end
    code_before = code;
    done_before = done;
  end

  // ---------------------------------------------------------------------------
  // ramps: order, start, crossings, end
  // ---------------------------------------------------------------------------

  int      ramps;                 // releases since the last reset
  realtime low_time[2];           // CMP's rise at VL, then at VH
  realtime high_time[2];
  bit      low_seen[2];
  bit      high_seen[2];
  int      logic_count[2];
  bit      count_seen[2];
  int      watchdog_clocks;
  int      release_clocks;
  realtime reset_released;
  realtime done_at;

  task automatic new_calibration();
    ramps           = 0;
    low_seen        = '{0, 0};
    high_seen       = '{0, 0};
    count_seen      = '{0, 0};
    logic_count     = '{0, 0};
    watchdog_clocks = 0;
    reset_released  = $realtime;
  endtask

  function automatic int on_ramp();
    return (sels === 1'b1) ? 1 : 0;
  endfunction

  // release: MIM first, settled comparator and select, VREF on VL, cap empty
  // Checked 0.1 ns later, once every output of that edge has moved.
  always @(posedge stm or posedge sts) begin : release_checks
    realtime released_at;
    if (monitoring) begin
      released_at = $realtime;
      #0.1;
      if (ramps != on_ramp() || (stm && ramps != 0) || (sts && ramps != 1))
        fail("ramp_order", $sformatf("release %0d of %s at %0t", ramps + 1, stm ? "TMIM" : "TMOS",
                                     $time));
      if (!cmpen || released_at - cmpen_rose < SETTLE_CLOCKS * CLOCK_NS - 1.0)
        fail("cmpen_settle", $sformatf("comparator enabled %.0f ns before the release at %0t",
                                       released_at - cmpen_rose, $time));
      if (released_at - sels_moved < SETTLE_CLOCKS * CLOCK_NS - 1.0)
        fail("sels_settle", $sformatf("RAMP select moved %.0f ns before the release at %0t",
                                      released_at - sels_moved, $time));
      if (refh !== 1'b0)
        fail("refh_start", $sformatf("ramp starts with VREF on VH at %0t", $time));
      if (ramp > 1.0e-3)
        fail("cap_empty", $sformatf("ramp starts from %.3f V at %0t", ramp, $time));
      ramps++;
    end
  end

  // CMP rises at VL with REFH low, at VH with REFH high
  always @(posedge cmp_model) begin
    if (monitoring && (stm || sts)) begin
      if (!refh && !low_seen[on_ramp()]) begin
        low_seen[on_ramp()] = 1'b1;
        low_time[on_ramp()] = $realtime;
      end else if (refh && !high_seen[on_ramp()]) begin
        high_seen[on_ramp()] = 1'b1;
        high_time[on_ramp()] = $realtime;
      end
    end
  end

  // REFH after the first crossing, promptly
  always @(posedge refh) begin
    if (monitoring && normal) begin
      #0.1;
      if (ramp <= VL_V || ramp > VL_V + REFH_WINDOW_V)
        fail("refh_crossing", $sformatf("REFH rises with RAMP at %.3f V at %0t", ramp, $time));
    end
  end

  // a ramp that ends in the logic's own time ends after VH, promptly
  always @(negedge stm or negedge sts) begin
    if (monitoring && normal && rstn && !err) begin
      if (!high_seen[on_ramp()])
        fail("ramp_end", $sformatf("ramp %0d ends before the VH crossing at %0t", on_ramp(),
                                   $time));
      else if ($realtime - high_time[on_ramp()] > STOP_CLOCKS * CLOCK_NS)
        fail("ramp_stop", $sformatf("ramp %0d ends %.0f ns after the VH crossing at CMP",
                                    on_ramp(), $realtime - high_time[on_ramp()]));
    end
  end

  // the count that the logic judges
  always @(posedge clk) begin
    if (monitoring && rstn && dut.state.name() == "STORE") begin
      logic_count[dut.measuring_mos] = dut.count_sum;
      count_seen[dut.measuring_mos]  = 1'b1;
    end
  end

  // watchdog: clocks from the cap's release to ERR
  always @(posedge clk) begin
    if (stm || sts) release_clocks++;
    else            release_clocks = 0;
  end
  always @(posedge err) watchdog_clocks = (stm || sts) ? release_clocks : 0;

  always @(posedge done) done_at = $realtime;

  // ---------------------------------------------------------------------------
  // gain peaks of the model
  // ---------------------------------------------------------------------------

  task automatic gain_at(input bit loop, input real hz, output real db);
    if (loop) loop_frequency = hz;
    else      probe_frequency = hz;
    #0.001;
    db = loop ? loop_gain_db : probe_gain_db;
  endtask

  task automatic gain_peak(input bit loop, output real peak_hz);
    real start_hz;
    real step_hz;
    real best_hz;
    real best_db;
    real db;
    real low;
    real high;
    real inner;
    real outer;
    real inner_db;
    real outer_db;
    int  best_index;
    #0.001;
    start_hz = (1.0 - SCAN_SPAN) * (loop ? loop_centre : probe_centre);
    step_hz  = 2.0 * SCAN_SPAN * (loop ? loop_centre : probe_centre) / SCAN_STEPS;
    best_db    = -1.0e9;
    best_index = 0;
    for (int index = 0; index <= SCAN_STEPS; index++) begin
      gain_at(loop, start_hz + index * step_hz, db);
      if (db > best_db) begin
        best_db    = db;
        best_index = index;
      end
    end
    best_hz = start_hz + best_index * step_hz;
    if (best_index == 0 || best_index == SCAN_STEPS)
      fail("peak_scan", $sformatf("gain peak at the end of the scan, %.3f GHz", best_hz / 1e9));

    low   = best_hz - step_hz;
    high  = best_hz + step_hz;
    inner = high - GOLDEN * (high - low);
    outer = low + GOLDEN * (high - low);
    gain_at(loop, inner, inner_db);
    gain_at(loop, outer, outer_db);
    repeat (GOLDEN_STEPS) begin
      if (inner_db < outer_db) begin
        low      = inner;
        inner    = outer;
        inner_db = outer_db;
        outer    = low + GOLDEN * (high - low);
        gain_at(loop, outer, outer_db);
      end else begin
        high     = outer;
        outer    = inner;
        outer_db = inner_db;
        inner    = high - GOLDEN * (high - low);
        gain_at(loop, inner, inner_db);
      end
    end
    peak_hz = (low + high) / 2.0;
    if (loop) loop_frequency = REFERENCE_HZ;
  endtask

  // best-centring code, and the continuous code where the peak is at 4.0 GHz
  real peaks[32];

  // Icarus 13 crashes on an output argument bound to an array element, so
  // each peak goes through a scalar.
  task automatic best_code(output int best, output real continuous);
    real peak_hz;
    for (int index = 0; index < 32; index++) begin
      probe_code = index[4:0];
      gain_peak(1'b0, peak_hz);
      peaks[index] = peak_hz;
    end
    best = 0;
    for (int index = 1; index < 32; index++)
      if (magnitude(peaks[index] - REFERENCE_HZ) < magnitude(peaks[best] - REFERENCE_HZ))
        best = index;
    for (int index = 0; index < 31; index++)
      if (peaks[index + 1] >= peaks[index])
        fail("peak_order", $sformatf("gain peak of code %0d not below that of code %0d",
                                     index + 1, index));
    continuous = 31.0;
    if (peaks[0] < REFERENCE_HZ)
      continuous = -(REFERENCE_HZ - peaks[0]) / (peaks[0] - peaks[1]);
    for (int index = 0; index < 31; index++)
      if (peaks[index] >= REFERENCE_HZ && peaks[index + 1] < REFERENCE_HZ)
        continuous = index + (peaks[index] - REFERENCE_HZ) / (peaks[index] - peaks[index + 1]);
    if (peaks[31] >= REFERENCE_HZ)
      continuous = 31.0 + (peaks[31] - REFERENCE_HZ) / (peaks[30] - peaks[31]);
  endtask

  // ---------------------------------------------------------------------------
  // one calibration
  // ---------------------------------------------------------------------------

  task automatic check_reset_state();
    if (unknown(outputs()))
      fail("reset_unknown", $sformatf("unknown output in reset: %b", outputs()));
    else if (code !== 5'(CODE_DEFAULT) || amp_en || stm || sts || !rst || sels || refh || cmpen
             || done || err)
      fail("reset_state", $sformatf({"code %0d amp_en %b stm %b sts %b rst %b sels %b refh %b ",
                                     "cmpen %b done %b err %b"}, code, amp_en, stm, sts, rst, sels,
                                    refh, cmpen, done, err));
    if (ramp != 0.0)
      fail("reset_cap", $sformatf("RAMP at %.3f V in reset", ramp));
  endtask

  // asserted where the caller stands, mid-cycle
  task automatic reset_pulse();
    #1.0 rstn = 1'b0;
    #2.0 check_reset_state();
    repeat (3) @(posedge clk);
    #7.1 rstn = 1'b1;
    new_calibration();
  endtask

  function automatic string state_name(input reset_t at);
    case (at)
      IN_START:   return "START";
      IN_SELECT:  return "SELECT";
      IN_RAMP:    return "RAMP";
      IN_STORE:   return "STORE";
      IN_COMPUTE: return "COMPUTE";
      IN_AMPLIFY: return "AMPLIFY";
      default:    return "";
    endcase
  endfunction

  // result of the last case, for the sweep's record
  int  result_code;
  int  result_best;
  real result_continuous;
  real result_centre_pct;

  task automatic run_case(input string name, input real mim, input real mos, input bit cal_value,
                          input fault_t fault_kind, input ramp_t ramp_kind, input int hold_clocks,
                          input reset_t reset_at, input bit err_expected, input int code_expected);
    int  failures_before;
    int  best;
    int  clocks;
    int  phase;
    real continuous;
    real peak_hz;
    real centre_pct;
    real model_counts;
    real crossing_counts;

    failures_before = failures;
    case_name       = name;
    case_checks.delete();
    monitoring      = 1'b0;

    // reset, then the spreads and the fault
    @(posedge clk);
    #4.3 rstn  = 1'b0;
    mim_spread = mim;
    mos_spread = mos;
    cal        = cal_value;
    fault      = fault_kind;
    fault_ramp = ramp_kind;
    hold       = hold_clocks;
    fault_on   = (fault_kind != NONE);
    normal     = (fault_kind == NONE);
    #2.0 check_reset_state();

    best_code(best, continuous);

    repeat (4) @(posedge clk);
    #7.1 rstn  = 1'b1;
    monitoring = 1'b1;
    new_calibration();

    // reset in one state of one ramp, then a whole calibration
    if (reset_at != NO_RESET) begin
      phase  = (ramp_kind == MOS) ? 1 : 0;
      clocks = 0;
      while (!(dut.state.name() == state_name(reset_at) && dut.measuring_mos == phase)
             && clocks < TIMEOUT) begin
        @(negedge clk);
        clocks++;
      end
      repeat (hold_clocks) @(negedge clk);
      if (dut.state.name() != state_name(reset_at) || dut.measuring_mos != phase)
        fail("reset_point", $sformatf("reset meant for %s of ramp %0d lands in %s of ramp %0d",
                                      state_name(reset_at), phase, dut.state.name(),
                                      dut.measuring_mos));
      fault_on = 1'b0;
      normal   = 1'b1;
      reset_pulse();
    end

    clocks = 0;
    while (done !== 1'b1 && clocks < TIMEOUT) begin
      @(posedge clk);
      clocks++;
    end
    repeat (4) @(posedge clk);

    // results
    if (done !== 1'b1) begin
      fail("done", $sformatf("no DONE %0d clocks after the release", TIMEOUT));
    end else begin
      if (err !== err_expected)
        fail("err", $sformatf("ERR %b, expected %b", err, err_expected));
      if (amp_en !== 1'b1)
        fail("amp_en", "AMP_EN low in amplify mode");
      if (code_expected == BEST && !(code >= best - 1 && code <= best + 1))
        fail("code_best", $sformatf("CODE %0d, best-centring code %0d", code, best));
      if (code_expected != BEST && code !== 5'(code_expected))
        fail("code", $sformatf("CODE %0d, expected %0d", code, code_expected));
    end

    gain_peak(1'b1, peak_hz);
    centre_pct = 100.0 * (peak_hz - REFERENCE_HZ) / REFERENCE_HZ;
    if ((^code) !== 1'bx && magnitude(peak_hz - peaks[code]) > LOOP_TANK_HZ)
      fail("loop_tank", $sformatf("loop tank peaks at %.6f GHz, code %0d alone at %.6f GHz",
                                  peak_hz / 1e9, code, peaks[code] / 1e9));
    if (code_expected == BEST && !err_expected && magnitude(centre_pct) > CENTRE_PCT)
      fail("centre", $sformatf("gain peak %.4f GHz, %.2f%% from 4.0 GHz", peak_hz / 1e9,
                               centre_pct));

    if (watchdog_clocks != 0 && watchdog_clocks != WATCHDOG)
      fail("watchdog", $sformatf("ERR %0d clocks after the release, expected %0d",
                                 watchdog_clocks, WATCHDOG));

    // counts against the crossings, and the crossings against C dV / I
    if (normal && cal_value && !err_expected) begin
      if ((done_at - reset_released) / 1000.0 > CALIBRATION_US)
        fail("calibration_time", $sformatf("DONE %.1f us after the release",
                                           (done_at - reset_released) / 1000.0));
      for (int index = 0; index < 2; index++) begin
        model_counts = (index ? REFERENCE_MOS_F * (1.0 + mos) : REFERENCE_MIM_F * (1.0 + mim))
                       * (VH_V - VL_V) / IREF_A / (COUNT_NS * 1e-9);
        crossing_counts = (high_time[index] - low_time[index]) / COUNT_NS;
        if (!low_seen[index] || !high_seen[index] || !count_seen[index])
          fail($sformatf("count_%0d", index),
               $sformatf("ramp %0d: crossings seen %b%b, count seen %b", index, low_seen[index],
                         high_seen[index], count_seen[index]));
        else if (magnitude(logic_count[index] - crossing_counts) >= 1.0)
          fail($sformatf("count_%0d", index),
               $sformatf("ramp %0d: count %0d for %.3f half clocks", index, logic_count[index],
                         crossing_counts));
        else if (magnitude(crossing_counts - model_counts) > MODEL_COUNTS)
          fail($sformatf("model_count_%0d", index),
               $sformatf("ramp %0d: %.3f half clocks between the crossings, C dV / I gives %.3f",
                         index, crossing_counts, model_counts));
      end
    end

    result_code       = code;
    result_best       = best;
    result_continuous = continuous;
    result_centre_pct = centre_pct;
    if (failures == failures_before) passed++;
    else                             failed++;
    $display({"%-4s %-24s m %6s s %6s  counts %3d %3d  code %2d  best %2d (%6.2f)  ",
              "centre %+6.2f%%  err %b"}, (failures == failures_before) ? "ok" : "FAIL", name,
             percent(mim), percent(mos), logic_count[0], logic_count[1], code, best, continuous,
             centre_pct, err);
    monitoring = 1'b0;
  endtask


  // ---------------------------------------------------------------------------
  // grid and cases
  // ---------------------------------------------------------------------------

  task automatic run_grid(input int mim_points, input int mos_points, input int csv);
    real mim;
    real mos;
    int  failures_before;
    for (int mim_index = 0; mim_index < mim_points; mim_index++) begin
      for (int mos_index = 0; mos_index < mos_points; mos_index++) begin
        mim = MIM_LOW + (MIM_HIGH - MIM_LOW) * mim_index / (mim_points - 1);
        mos = MOS_LOW + (MOS_HIGH - MOS_LOW) * mos_index / (mos_points - 1);
        failures_before = failures;
        run_case($sformatf("grid_%s_%s", percent(mim), percent(mos)), mim, mos, 1'b1, NONE, BOTH,
                 0, NO_RESET, 1'b0, BEST);
        if (csv != 0)
          $fdisplay(csv, "%.2f,%.2f,%0d,%0d,%0d,%0d,%0d,%.3f,%0d,%.3f,%0d,%s",
                    100.0 * mim, 100.0 * mos, logic_count[0], logic_count[1], err, result_code,
                    result_best, result_continuous, result_code - result_best, result_centre_pct,
                    failures - failures_before, checks_failed());
      end
    end
  endtask

  // Spreads beyond the grid reach the count window (256 to 640) and the
  // watchdog: 447 and 413 counts at typical, VH some 726 and 671 clocks
  // after the release.
  task automatic run_cases();
    //        name                    MIM    MOS   cal fault       ramp  hold  reset       err code
    run_case("typical",               0.00,  0.00, 1, NONE,       BOTH,    0, NO_RESET,   0, BEST);
    run_case("calibration_off",       0.00,  0.00, 0, NONE,       BOTH,    0, NO_RESET,   0, CODE_DEFAULT);

    // comparator faults
    run_case("stuck_low",             0.00,  0.00, 1, STUCK_LOW,  BOTH,    0, NO_RESET,   1, CODE_DEFAULT);
    run_case("stuck_high",            0.00,  0.00, 1, STUCK_HIGH, BOTH,    0, NO_RESET,   1, CODE_DEFAULT);
    run_case("stuck_low_mos",         0.00,  0.00, 1, STUCK_LOW,  MOS,     0, NO_RESET,   1, CODE_DEFAULT);
    run_case("stuck_high_mos",        0.00,  0.00, 1, STUCK_HIGH, MOS,     0, NO_RESET,   1, CODE_DEFAULT);
    run_case("start_high_short",      0.00,  0.00, 1, START_HIGH, BOTH,  100, NO_RESET,   0, BEST);
    run_case("start_high_long",       0.00,  0.00, 1, START_HIGH, BOTH,  600, NO_RESET,   1, CODE_DEFAULT);
    run_case("start_high_mos",        0.00,  0.00, 1, START_HIGH, MOS,   600, NO_RESET,   1, CODE_DEFAULT);
    run_case("early_rise",            0.00,  0.00, 1, EARLY_RISE, BOTH,  100, NO_RESET,   1, CODE_DEFAULT);
    run_case("early_rise_mos",        0.00,  0.00, 1, EARLY_RISE, MOS,    20, NO_RESET,   1, CODE_DEFAULT);
    run_case("late_short",            0.00,  0.00, 1, LATE,       BOTH,  500, NO_RESET,   0, BEST);
    run_case("late_long",             0.00,  0.00, 1, LATE,       BOTH, 1000, NO_RESET,   1, CODE_DEFAULT);
    run_case("late_mos",              0.00,  0.00, 1, LATE,       MOS,  1100, NO_RESET,   1, CODE_DEFAULT);

    // count window and watchdog, by spread
    run_case("mim_short",            -0.45,  0.00, 1, NONE,       BOTH,    0, NO_RESET,   1, CODE_DEFAULT);
    run_case("mos_short",             0.00, -0.40, 1, NONE,       BOTH,    0, NO_RESET,   1, CODE_DEFAULT);
    run_case("mim_long",              0.50,  0.00, 1, NONE,       BOTH,    0, NO_RESET,   1, CODE_DEFAULT);
    run_case("mos_long",              0.00,  0.60, 1, NONE,       BOTH,    0, NO_RESET,   1, CODE_DEFAULT);
    run_case("mim_slow",              1.20,  0.00, 1, NONE,       BOTH,    0, NO_RESET,   1, CODE_DEFAULT);
    run_case("mos_slow",              0.00,  1.40, 1, NONE,       BOTH,    0, NO_RESET,   1, CODE_DEFAULT);
    run_case("mim_low_inside",       -0.40,  0.00, 1, NONE,       BOTH,    0, NO_RESET,   0, 31);
    run_case("mim_high_inside",       0.40,  0.00, 1, NONE,       BOTH,    0, NO_RESET,   0, 0);
    run_case("mos_low_inside",        0.00, -0.35, 1, NONE,       BOTH,    0, NO_RESET,   0, BEST);
    run_case("mos_high_inside",       0.00,  0.50, 1, NONE,       BOTH,    0, NO_RESET,   0, BEST);

    // reset in every state of both ramps; the first crossing lies some 500
    // clocks after the release
    run_case("reset_start",           0.00,  0.00, 1, NONE,       MIM,     2, IN_START,   0, BEST);
    run_case("reset_select_mim",      0.00,  0.00, 1, NONE,       MIM,     8, IN_SELECT,  0, BEST);
    run_case("reset_ramp_mim",        0.00,  0.00, 1, NONE,       MIM,   300, IN_RAMP,    0, BEST);
    run_case("reset_counting_mim",    0.00,  0.00, 1, NONE,       MIM,   600, IN_RAMP,    0, BEST);
    run_case("reset_store_mim",       0.00,  0.00, 1, NONE,       MIM,     0, IN_STORE,   0, BEST);
    run_case("reset_select_mos",      0.00,  0.00, 1, NONE,       MOS,     8, IN_SELECT,  0, BEST);
    run_case("reset_ramp_mos",        0.00,  0.00, 1, NONE,       MOS,   300, IN_RAMP,    0, BEST);
    run_case("reset_counting_mos",    0.00,  0.00, 1, NONE,       MOS,   600, IN_RAMP,    0, BEST);
    run_case("reset_store_mos",       0.00,  0.00, 1, NONE,       MOS,     0, IN_STORE,   0, BEST);
    run_case("reset_compute",         0.00,  0.00, 1, NONE,       MOS,     5, IN_COMPUTE, 0, BEST);
    run_case("reset_amplify",         0.08, -0.05, 1, NONE,       MOS,    10, IN_AMPLIFY, 0, BEST);
    run_case("reset_after_err",       0.00,  0.00, 1, STUCK_LOW,  BOTH,   10, IN_AMPLIFY, 0, BEST);
  endtask

  initial begin
    string csv_path;
    int    csv;
    int    mim_points;
    int    mos_points;
    bit    with_cases;

    if (!$value$plusargs("mim_points=%d", mim_points)) mim_points = MIM_POINTS;
    if (!$value$plusargs("mos_points=%d", mos_points)) mos_points = MOS_POINTS;
    if (mim_points < 2 || mos_points < 2)
      $fatal(1, "grid of %0d by %0d points: at least 2 each", mim_points, mos_points);
    with_cases = !$test$plusargs("grid_only");

    csv = 0;
    if ($value$plusargs("csv=%s", csv_path)) begin
      csv = $fopen(csv_path, "w");
      if (csv == 0) $fatal(1, "cannot write %s", csv_path);
      $fdisplay(csv, "# model_sweep.csv: written by benches/logic_tb.sv (make model-sweep), ",
                "do not edit");
      $fdisplay(csv, "mim_spread_pct,mos_spread_pct,count_mim,count_mos,err,code,best_code,",
                "best_code_continuous,code_error_lsb,centre_error_pct,failures,failed_checks");
    end

    run_grid(mim_points, mos_points, csv);
    if (with_cases) run_cases();
    if (csv != 0) $fclose(csv);

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
