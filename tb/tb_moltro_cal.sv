// moltro calibration logic testbench

`timescale 1ns / 1ps

module tb_moltro_cal;

  localparam real TargetHz     = 100.0e6;
  localparam real ResolutionHz = 0.5e6;    // two counts of a 4 us window
  localparam real ShortSlackHz = 1.5e6;    // a count and a half of a 1 us window
  localparam real DonePct      = 1.0;      // ring against 100 MHz at DONE
  localparam real BudgetUs     = 45.0;     // the design's DONE budget, under the 50 us row
  localparam real LimitUs      = 60.0;     // a calibration has ended by then
  localparam int  ForceCycles  = 256;
  localparam real WindowUs     = 4.0;      // the probe's window
  localparam int  CountSlack   = 2;        // edges a window may gain or lose at its ends
  localparam real ShortSettlePct = 0.5;    // mean settling error in a 1 us window: half a count
  localparam real LongSettlePct  = 0.0625; // in a 4 us window: a quarter count
  localparam real RefclkLostUs = 10.0;     // ERR after REFCLK stops, at most
  // probe frequencies at 27 C: model bench at ss_cold, tt and ff_hot_highrc (transistors)
  localparam real SlowProbeHz  = 54.35e6;
  localparam real TypProbeHz   = 71.9e6;
  localparam real FastProbeHz  = 90.7e6;

  logic       refclk = 1'b0;
  logic       refclk_on = 1'b1;
  logic       rst_n = 1'bx;
  logic       en = 1'b0;
  logic       force_codes = 1'b0;
  logic [5:0] icode_in = 6'd0;
  logic [2:0] scode_in = 3'd0;
  logic       coarse_in = 1'b0;
  logic       stop = 1'b0;
  wire        ring_clk;
  wire        probe_clk;
  wire  [5:0] icode;
  wire  [2:0] scode;
  wire        coarse;
  wire        probe_en;
  wire        done;
  wire        err;

  moltro_cal dut (
      .refclk(refclk),
      .rst_n(rst_n),
      .en(en),
      .force_codes(force_codes),
      .icode_in(icode_in),
      .scode_in(scode_in),
      .coarse_in(coarse_in),
      .ring_clk(ring_clk),
      .probe_clk(probe_clk),
      .icode(icode),
      .scode(scode),
      .coarse(coarse),
      .probe_en(probe_en),
      .done(done),
      .err(err)
  );

  moltro_ring_model ring (
      .en(en),
      .stop(stop),
      .icode(icode),
      .scode(scode),
      .coarse(coarse),
      .probe_en(probe_en),
      .ring_clk(ring_clk),
      .probe_clk(probe_clk)
  );

  // the generated table, as the logic reads it
  `include "moltro_slope_table.svh"

  // REFCLK at 10 MHz while present
  always #50 refclk = refclk_on && !refclk;

  // count ring cycles for the forced mode
  integer ring_edges = 0;
  integer edges_at_done = 0;
  always @(posedge ring_clk) ring_edges = ring_edges + 1;
  always @(posedge done) edges_at_done = ring_edges;

  // ------------------------------------------------------------------
  // Bookkeeping
  // ------------------------------------------------------------------
  integer failures = 0;
  integer unknown_outputs = 0;
  integer cases = 0;
  real    done_us_max = 0.0;
  logic   watch = 1'b0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("  FAIL: %s", what);
  endtask

  // Count every change to an unknown output once reset has been asserted.
  // Each output is tested alone, since Icarus reads a concatenation as unknown, and 1 ps after
  // the change, past the time step's own zero-delay updates.
  function automatic bit outputs_unknown();
    outputs_unknown = $isunknown(icode) || $isunknown(scode) || $isunknown(coarse) || $isunknown(probe_en)
                      || $isunknown(done) || $isunknown(err);
  endfunction

  always @(icode, scode, coarse, probe_en, done, err, watch) begin
    #0.001;
    if (watch && outputs_unknown()) begin
      unknown_outputs = unknown_outputs + 1;
      $display("  FAIL: unknown output at %0.3f us: icode %b, scode %b, coarse %b, probe_en %b, done %b, err %b",
               $realtime / 1000.0, icode, scode, coarse, probe_en, done, err);
    end
  end

  // Check the settling of each ring window against the lag and the DAC's kick: the mean error
  // of ln f over the window from the applied codes' settled frequency, at every ring edge.
  real    settle_sum = 0.0;
  integer settle_edges = 0;
  real    settle_worst_short = 0.0;
  real    settle_worst_long = 0.0;
  integer settle_windows = 0;
  realtime disturbed_at = 0.0;
  bit     disturbed = 1'b0;
  // Leave out a window within 2 us of a stopped ring, FORCE or EN: those cases test other things.
  always @(stop, force_codes, en) begin
    disturbed_at = $realtime;
    if (dut.req_ring === 1'b1) disturbed = 1'b1;
  end
  always @(posedge ring_clk)
    if (dut.req_ring === 1'b1) begin
      if ($realtime - disturbed_at < 2000.0 || stop === 1'b1) disturbed = 1'b1;
      settle_sum = settle_sum + ring.ln_f - ring.settled_ln();
      settle_edges = settle_edges + 1;
    end
  always @(negedge dut.req_ring) begin : settle_check
    real mean_pct, budget;
    bit  long_window;
    long_window = dut.phase == 2'd3;
    if (settle_edges > 10 && !disturbed) begin
      settle_windows = settle_windows + 1;
      mean_pct = 100.0 * settle_sum / settle_edges;
      if (mean_pct < 0.0) mean_pct = -mean_pct;
      budget = long_window ? LongSettlePct : ShortSettlePct;
      if (long_window && mean_pct > settle_worst_long) settle_worst_long = mean_pct;
      if (!long_window && mean_pct > settle_worst_short) settle_worst_short = mean_pct;
      if (mean_pct > budget)
        fail($sformatf("window ending at %0.3f us: ring %0.4f %% from its settled frequency on average, budget %0.4f %%",
                       $realtime / 1000.0, mean_pct, budget));
    end
    settle_sum = 0.0;
    settle_edges = 0;
    disturbed = 1'b0;
  end

  // ring frequency at a code set, with the present scale
  function automatic real freq(input integer z, input integer s, input integer c);
    freq = ring.table_hz[z * 512 + s * 64 + c] * ring.scale;
  endfunction

  // Put 100 MHz at a code position at one COARSE and SCODE, interpolating ln f past the ends too.
  task automatic place_target(input real position, input integer s, input integer z);
    ring.scale = 1.0;
    ring.scale = TargetHz / $exp(ring.table_ln(z, s, position));
  endtask

  function automatic real miss_hz(input integer z, input integer s, input integer c);
    miss_hz = freq(z, s, c) - TargetHz;
    if (miss_hz < 0.0) miss_hz = -miss_hz;
  endfunction

  // nearest code to 100 MHz at one COARSE and SCODE
  function automatic integer nearest_code(input integer z, input integer s);
    nearest_code = 0;
    for (int c = 1; c < 64; c++)
      if (miss_hz(z, s, c) < miss_hz(z, s, nearest_code)) nearest_code = c;
  endfunction

  // the probe's count over its window at the present probe frequency
  function automatic integer probe_count();
    probe_count = $rtoi(ring.probe_hz * WindowUs * 1.0e-6 + 0.5);
  endfunction

  // SCODE of the present probe, when no bound lies within a window's slack of its count
  function automatic integer probe_scode();
    probe_scode = slope_code(11'(probe_count()));
  endfunction

  // Tell whether an SCODE is the table's for a count within a window's slack of the probe's.
  function automatic bit scode_of_probe(input integer s);
    scode_of_probe = 1'b0;
    for (int n = probe_count() - CountSlack; n <= probe_count() + CountSlack; n++)
      if (n >= 0 && slope_code(11'(n)) == s) scode_of_probe = 1'b1;
  endfunction

  // Set the probe to the middle of an SCODE's span of counts; 0 when the SCODE has no span.
  task automatic probe_for_scode(input integer s, output bit found);
    integer low, high;
    low = -1;
    high = -1;
    for (int n = 0; n < 2048; n++)
      if (slope_code(11'(n)) == s) begin
        if (low < 0) low = n;
        high = n;
      end
    found = low >= 0 && high - low >= 2 * CountSlack;
    // a span open at the top is taken 40 counts wide
    if (found && high == 2047) high = low + 40;
    if (found) ring.probe_hz = (low + high) / 2.0 / (WindowUs * 1.0e-6);
  endtask

  // Wait for DONE from a start time; return its delay in us, or -1 after the limit.
  task automatic wait_done(input realtime start, input real limit_us, output real done_us);
    done_us = -1.0;
    while (($realtime - start) < limit_us * 1000.0) begin
      if (done === 1'b1) begin
        done_us = ($realtime - start) / 1000.0;
        return;
      end
      #10;
    end
  endtask

  // Wait for ICODE to change; give up after the limit.
  task automatic wait_code_change(input real limit_us);
    logic [5:0] previous;
    realtime    start;
    previous = icode;
    start  = $realtime;
    while (icode === previous && ($realtime - start) < limit_us * 1000.0) #10;
  endtask

  // apply reset for 1 us and release it
  task automatic reset_pulse();
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
  endtask

  // Check a calibration that must succeed: DONE in time, the probe's SCODE, the range that code
  // 48 calls for, and the nearest code in it.
  task automatic check_calibration(input string name, input realtime start, input bit from_reset);
    real    done_us;
    integer best;
    real    f48;
    wait_done(start, LimitUs, done_us);
    if (done_us < 0.0) begin
      fail($sformatf("%s: DONE never rose (icode %0d, scode %0d, coarse %0d, err %b)", name, icode, scode, coarse, err));
      return;
    end
    if (from_reset && done_us > done_us_max) done_us_max = done_us;
    best = nearest_code(coarse, scode);
    $display("  %s: coarse %0d, icode %0d, scode %0d, nearest %0d, %0.3f MHz, DONE after %0.2f us", name, coarse,
             icode, scode, best, freq(coarse, scode, icode) / 1.0e6, done_us);
    if (done_us > BudgetUs) fail($sformatf("%s: DONE after %0.2f us, budget %0.0f us", name, done_us, BudgetUs));
    // The ring must run within the function row's 1 % when DONE rises.
    if ($exp(ring.ln_f) > TargetHz * (1.0 + DonePct / 100.0) || $exp(ring.ln_f) < TargetHz * (1.0 - DonePct / 100.0))
      fail($sformatf("%s: the ring runs at %0.3f MHz at DONE", name, $exp(ring.ln_f) / 1.0e6));
    if (err !== 1'b0) fail($sformatf("%s: ERR high with DONE", name));
    if (probe_en !== 1'b0) fail($sformatf("%s: the probe runs at DONE", name));
    if (!scode_of_probe(scode))
      fail($sformatf("%s: scode %0d is not the table's for a probe count of %0d", name, scode, probe_count()));
    // Code 48 at COARSE 0 counted against the short window's target sets the range.
    f48 = freq(0, scode, 48);
    if (f48 < TargetHz - ShortSlackHz && coarse !== 1'b1)
      fail($sformatf("%s: code 48 runs at %0.3f MHz, but COARSE stays 0", name, f48 / 1.0e6));
    if (f48 > TargetHz + ShortSlackHz && coarse !== 1'b0)
      fail($sformatf("%s: code 48 runs at %0.3f MHz, but COARSE is 1", name, f48 / 1.0e6));
    // The two neighbours are told apart by 4 us counts: allow a miss within two counts.
    if (miss_hz(coarse, scode, icode) - miss_hz(coarse, scode, best) > ResolutionHz)
      fail($sformatf("%s: icode %0d misses 100 MHz by %0.3f MHz, code %0d by %0.3f MHz", name, icode,
                     miss_hz(coarse, scode, icode) / 1.0e6, best, miss_hz(coarse, scode, best) / 1.0e6));
    #2000;
    if (done !== 1'b1) fail($sformatf("%s: DONE did not stay high", name));
  endtask

  // Check a calibration that must fail: ERR high, DONE low, the codes held once the search ended.
  task automatic check_failed(input string name, input realtime start, input integer end_code);
    logic [5:0] held_icode;
    logic [2:0] held_scode;
    logic       held_coarse;
    bit         done_seen;
    done_seen = 1'b0;
    while (($realtime - start) < LimitUs * 1000.0) begin
      if (done === 1'b1) done_seen = 1'b1;
      #10;
    end
    held_icode = icode;
    held_scode = scode;
    held_coarse = coarse;
    $display("  %s: coarse %0d, icode %0d, scode %0d, err %b, done %b", name, coarse, icode, scode, err, done);
    if (done_seen) fail($sformatf("%s: DONE rose", name));
    if (err !== 1'b1) fail($sformatf("%s: ERR low", name));
    if (end_code >= 0 && icode !== 6'(end_code)) fail($sformatf("%s: icode %0d, not the end code %0d", name, icode, end_code));
    repeat (500) begin
      #10;
      if (icode !== held_icode || scode !== held_scode || coarse !== held_coarse || done !== 1'b0 || err !== 1'b1
          || probe_en !== 1'b0) begin
        fail($sformatf("%s: the logic had not ended %0.0f us after the start", name, LimitUs));
        break;
      end
    end
  endtask

  // Check forced codes and DONE 256 ring cycles after FORCE.
  task automatic check_forced(input string name, input logic [5:0] pin_icode, input logic [2:0] pin_scode,
                              input logic pin_coarse);
    integer edges_at_force;
    real    done_us;
    icode_in = pin_icode;
    scode_in = pin_scode;
    coarse_in = pin_coarse;
    edges_at_force = ring_edges;
    force_codes = 1'b1;
    #1;
    if (icode !== pin_icode || scode !== pin_scode || coarse !== pin_coarse)
      fail($sformatf("%s: icode %0d scode %0d coarse %0d, pins %0d, %0d and %0d", name, icode, scode, coarse,
                     pin_icode, pin_scode, pin_coarse));
    if (probe_en !== 1'b0) fail($sformatf("%s: the probe runs in forced mode", name));
    if (done !== 1'b0) fail($sformatf("%s: DONE high at once", name));
    if (err !== 1'b0) fail($sformatf("%s: ERR high", name));
    wait_done($realtime, 10.0, done_us);
    if (done_us < 0.0) begin
      fail($sformatf("%s: DONE never rose", name));
      return;
    end
    $display("  %s: DONE %0d ring cycles after FORCE", name, edges_at_done - edges_at_force);
    // Allow the ring-side synchroniser's cycles.
    if (edges_at_done - edges_at_force < ForceCycles || edges_at_done - edges_at_force > ForceCycles + 4)
      fail($sformatf("%s: DONE after %0d ring cycles", name, edges_at_done - edges_at_force));
    icode_in = pin_icode ^ 6'h2a;
    scode_in = pin_scode ^ 3'h5;
    coarse_in = !pin_coarse;
    #1;
    if (icode !== icode_in || scode !== scode_in || coarse !== coarse_in)
      fail($sformatf("%s: outputs do not follow the pins", name));
  endtask

  // ------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------
  realtime start;
  real     offsets[8] = '{5.5, 12.3, 21.5, 27.7, 33.5, 39.5, 45.6, 57.4};
  real     below[2] = '{-1.5, -8.0};
  real     above[2] = '{64.5, 72.0};
  real     corner_hz[3] = '{SlowProbeHz, TypProbeHz, FastProbeHz};
  string   corner_name[3] = '{"slow", "typical", "fast"};
  integer  s_typ;
  bit      found;
  real     err_us;

  initial begin
    #10;
    rst_n = 1'b0;
    watch = 1'b1;
    en = 1'b1;
    ring.probe_hz = TypProbeHz;
    s_typ = probe_scode();
    #1000;

    // every code of both ranges as the target, with the typical probe
    $display("logic: every code 0 to 63 of each range as the target, probe at %0.2f MHz (SCODE %0d)",
             ring.probe_hz / 1.0e6, s_typ);
    for (int z = 0; z < 2; z++)
      for (int c = 0; c < 64; c++) begin
        cases = cases + 1;
        place_target(c, s_typ, z);
        reset_pulse();
        check_calibration($sformatf("target at COARSE %0d code %0d", z, c), $realtime, 1'b1);
      end

    // targets between two codes
    $display("logic: targets between codes");
    foreach (offsets[i]) begin
      cases = cases + 1;
      place_target(offsets[i], s_typ, 0);
      reset_pulse();
      check_calibration($sformatf("target at COARSE 0 code %0.1f", offsets[i]), $realtime, 1'b1);
    end

    // the probe's count picks the SCODE: the three corners, then every SCODE's span
    $display("logic: the probe index");
    foreach (corner_hz[i]) begin
      cases = cases + 1;
      ring.probe_hz = corner_hz[i];
      place_target(30.0, probe_scode(), 0);
      reset_pulse();
      check_calibration($sformatf("%s probe, %0.2f MHz, count %0d", corner_name[i], ring.probe_hz / 1.0e6,
                                  probe_count()), $realtime, 1'b1);
      if (dut.probe_count < probe_count() - CountSlack || dut.probe_count > probe_count() + CountSlack)
        fail($sformatf("%s probe: count %0d, expected %0d", corner_name[i], dut.probe_count, probe_count()));
    end
    for (int s = 0; s < 8; s++) begin
      probe_for_scode(s, found);
      if (!found) begin
        $display("  SCODE %0d: no span of probe counts in the table", s);
        continue;
      end
      cases = cases + 1;
      place_target(20.0, s, 0);
      reset_pulse();
      check_calibration($sformatf("probe for SCODE %0d, count %0d", s, probe_count()), $realtime, 1'b1);
      if (scode !== 3'(s)) fail($sformatf("probe for SCODE %0d: scode %0d", s, scode));
    end
    ring.probe_hz = TypProbeHz;

    // the coarse range: a target past code 63 at COARSE 0 is reached at COARSE 1
    $display("logic: the coarse range");
    foreach (above[i]) begin
      cases = cases + 1;
      place_target(above[i], s_typ, 0);
      reset_pulse();
      check_calibration($sformatf("target at COARSE 0 code %0.1f", above[i]), $realtime, 1'b1);
      if (coarse !== 1'b1) fail($sformatf("target at COARSE 0 code %0.1f: COARSE stays 0", above[i]));
    end

    // targets beyond both ranges: ERR high, DONE low
    $display("logic: targets beyond the codes");
    foreach (below[i]) begin
      cases = cases + 1;
      place_target(below[i], s_typ, 0);
      reset_pulse();
      check_failed($sformatf("target at COARSE 0 code %0.1f", below[i]), $realtime, 0);
    end
    foreach (above[i]) begin
      cases = cases + 1;
      place_target(above[i], s_typ, 1);
      reset_pulse();
      check_failed($sformatf("target at COARSE 1 code %0.1f", above[i]), $realtime, 63);
      if (coarse !== 1'b1) fail($sformatf("target at COARSE 1 code %0.1f: COARSE 0", above[i]));
    end

    // a probe that never answers: count 0, its SCODE, ERR
    $display("logic: probe dead");
    cases = cases + 1;
    ring.probe_hz = 0.0;
    place_target(25.0, slope_code(11'd0), 0);
    reset_pulse();
    check_failed("probe dead", $realtime, -1);
    if (dut.probe_count !== 11'd0 || scode !== slope_code(11'd0))
      fail($sformatf("probe dead: count %0d, scode %0d", dut.probe_count, scode));
    ring.probe_hz = TypProbeHz;

    // ring stopped over a whole window: the request goes unanswered
    $display("logic: ring stopped for a whole short window");
    cases = cases + 1;
    place_target(20.0, s_typ, 0);
    reset_pulse();
    start = $realtime;
    // past the probe's end, the coarse check's end and the first SAR trial
    wait_code_change(12.0);
    wait_code_change(3.0);
    wait_code_change(4.0);
    #100;
    stop = 1'b1;
    #1500;
    stop = 1'b0;
    check_failed("ring stopped for a whole window", start, -1);

    // EN pulse restarts the logic after a failed calibration
    $display("logic: enable pulse after the failure");
    cases = cases + 1;
    en = 1'b0;
    #1000;
    if (done !== 1'b0 || err !== 1'b0) fail("enable low after a failure: DONE or ERR high");
    en = 1'b1;
    check_calibration("after the failure", $realtime, 1'b0);

    // ring stopped in a window until past its end: the acknowledge does not return
    $display("logic: ring stopped mid short window");
    cases = cases + 1;
    place_target(44.0, s_typ, 0);
    reset_pulse();
    start = $realtime;
    wait_code_change(12.0);
    wait_code_change(3.0);
    wait_code_change(4.0);
    #800;
    stop = 1'b1;
    #1500;
    stop = 1'b0;
    check_failed("ring stopped mid window", start, -1);

    $display("logic: ring stopped in the long windows");
    cases = cases + 1;
    place_target(9.0, s_typ, 0);
    reset_pulse();
    start = $realtime;
    #20000;
    stop = 1'b1;
    #3000;
    stop = 1'b0;
    check_failed("ring stopped in the long windows", start, -1);

    // ring stopped from reset release: every window times out and the logic still ends
    $display("logic: ring stopped throughout");
    cases = cases + 1;
    stop = 1'b1;
    reset_pulse();
    check_failed("ring stopped throughout", $realtime, 63);
    stop = 1'b0;

    // REFCLK absent: ERR from the ring's watch; FORCE still gives DONE from ring cycles
    $display("logic: REFCLK absent");
    cases = cases + 1;
    place_target(31.0, s_typ, 0);
    refclk_on = 1'b0;
    reset_pulse();
    start = $realtime;
    while (err !== 1'b1 && ($realtime - start) < RefclkLostUs * 1000.0) #10;
    err_us = ($realtime - start) / 1000.0;
    if (err !== 1'b1) fail($sformatf("REFCLK absent: ERR low %0.1f us after reset release", RefclkLostUs));
    else $display("  REFCLK absent: ERR %0.2f us after reset release", err_us);
    #10000;
    if (done !== 1'b0 || err !== 1'b1 || icode !== 6'd32 || scode !== 3'd6 || coarse !== 1'b0 || probe_en !== 1'b0)
      fail($sformatf("REFCLK absent: icode %0d scode %0d coarse %0d probe_en %0d done %b err %b, not 32, 6, 0, 0, 0, 1",
                     icode, scode, coarse, probe_en, done, err));
    check_forced("REFCLK absent, forced", 6'd13, 3'd3, 1'b1);
    force_codes = 1'b0;
    #1;
    if (done !== 1'b0) fail("REFCLK absent: DONE stays high after FORCE falls");
    #10000;
    if (done !== 1'b0 || err !== 1'b1) fail("REFCLK absent: DONE high or ERR low without a calibration");
    $display("  REFCLK returns");
    refclk_on = 1'b1;
    check_calibration("REFCLK returned", $realtime, 1'b0);

    // REFCLK stopping after DONE: ERR rises, DONE stays
    $display("logic: REFCLK stops after DONE");
    cases = cases + 1;
    refclk_on = 1'b0;
    start = $realtime;
    while (err !== 1'b1 && ($realtime - start) < RefclkLostUs * 1000.0) #10;
    if (err !== 1'b1) fail($sformatf("REFCLK stopped: ERR low after %0.1f us", RefclkLostUs));
    else $display("  REFCLK stopped: ERR %0.2f us later", ($realtime - start) / 1000.0);
    refclk_on = 1'b1;
    #1000;
    if (err !== 1'b0 || done !== 1'b1) fail("REFCLK back: ERR high or DONE low");

    // EN pulsed low mid calibration, and after DONE
    $display("logic: enable pulsed low");
    cases = cases + 1;
    place_target(50.0, s_typ, 0);
    reset_pulse();
    #10000;
    en = 1'b0;
    #100;
    if (done !== 1'b0) fail("enable low: DONE high");
    #3000;
    if (done !== 1'b0 || err !== 1'b0) fail("enable low: DONE or ERR high while idle");
    en = 1'b1;
    check_calibration("after enable", $realtime, 1'b0);
    en = 1'b0;
    #1;
    if (done !== 1'b0) fail("enable low after DONE: DONE stays high");
    #2000;
    en = 1'b1;
    check_calibration("after a second enable", $realtime, 1'b0);

    // EN low in the probe's window: the probe stops with its acknowledge high
    $display("logic: enable low in the probe's window");
    cases = cases + 1;
    place_target(36.0, s_typ, 0);
    reset_pulse();
    #5000;
    en = 1'b0;
    #1;
    if (probe_en !== 1'b0) fail("enable low: the probe runs");
    #2000;
    en = 1'b1;
    check_calibration("after enable low in the probe's window", $realtime, 1'b0);

    // reset asserted in a window
    $display("logic: reset mid window");
    cases = cases + 1;
    place_target(3.0, s_typ, 0);
    reset_pulse();
    wait_code_change(12.0);
    wait_code_change(3.0);
    #800;
    rst_n = 1'b0;
    #1;
    if (done !== 1'b0 || err !== 1'b0 || icode !== 6'd32 || scode !== 3'd6 || coarse !== 1'b0 || probe_en !== 1'b0)
      fail($sformatf("reset: icode %0d scode %0d coarse %0d probe_en %0d done %b err %b, not 32, 6, 0, 0, 0, 0",
                     icode, scode, coarse, probe_en, done, err));
    #500;
    rst_n = 1'b1;
    check_calibration("after reset mid window", $realtime, 1'b1);

    // FORCE rising mid calibration, then falling: a new calibration
    $display("logic: FORCE rising and falling");
    cases = cases + 1;
    place_target(26.0, s_typ, 1);
    reset_pulse();
    #8000;
    check_forced("forced mid calibration", 6'd5, 3'd1, 1'b0);
    force_codes = 1'b0;
    #1;
    if (done !== 1'b0) fail("FORCE falling: DONE stays high on unchecked codes");
    check_calibration("after FORCE", $realtime, 1'b0);
    check_forced("forced after DONE", 6'd60, 3'd0, 1'b1);
    force_codes = 1'b0;
    #1;
    if (done !== 1'b0) fail("FORCE falling after DONE: DONE stays high");
    check_calibration("after a second FORCE", $realtime, 1'b0);

    $display("logic: %0d cases", cases);
    $display("logic: worst mean settling error of %0d windows: short %0.4f %%, long %0.4f %%",
             settle_windows, settle_worst_short, settle_worst_long);
    $display("failures = %0d", failures);
    $display("done_us = %0.2f", done_us_max);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
