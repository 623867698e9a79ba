// moltro calibration logic testbench

`timescale 1ns / 1ps

module tb_moltro_cal;

  logic       refclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       force_codes = 1'b0;
  logic [5:0] icode_in = 6'd0;
  logic [2:0] scode_in = 3'd0;
  logic       ring_clk = 1'b0;
  wire  [5:0] icode;
  wire  [2:0] scode;
  wire        done;
  wire        err;

  moltro_cal dut (
      .refclk(refclk),
      .rst_n(rst_n),
      .en(en),
      .force_codes(force_codes),
      .icode_in(icode_in),
      .scode_in(scode_in),
      .ring_clk(ring_clk),
      .icode(icode),
      .scode(scode),
      .done(done),
      .err(err)
  );

  // REFCLK at 10 MHz
  always #50 refclk = ~refclk;

  // ------------------------------------------------------------------
  // Ring model: f = 100 MHz * (1 + 0.009 * (code - c0)), stopped while EN is low
  // ------------------------------------------------------------------
  real c0 = 32.0;
  logic [5:0] ring_code = 6'd32;

  function automatic real ring_mhz(input real code);
    ring_mhz = 100.0 * (1.0 + 0.009 * (code - c0));
  endfunction

  // Delay the code as the DAC and chain do; the settle gap must cover it.
  localparam real ChainLagNs = 150.0;
  always @(icode) ring_code <= #(ChainLagNs) ($isunknown(icode) ? 6'd32 : icode);

  always begin
    wait (en === 1'b1);
    #(500.0 / ring_mhz(real'(ring_code)));
    ring_clk = en ? ~ring_clk : 1'b0;
  end

  always @(negedge en) ring_clk = 1'b0;

  // count ring edges for the forced-mode check
  integer ring_edges = 0;
  integer edges_at_done = 0;
  always @(posedge ring_clk) ring_edges = ring_edges + 1;
  always @(posedge done) edges_at_done = ring_edges;

  // ------------------------------------------------------------------
  // Bookkeeping
  // ------------------------------------------------------------------
  integer failures = 0;
  integer unknown_outputs = 0;
  real    done_us_max = 0.0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("  FAIL: %s", what);
  endtask

  // nearest code to 100 MHz for the present c0
  function automatic integer nearest_code();
    real best_error, error;
    nearest_code = 0;
    best_error = 1.0e9;
    for (int c = 0; c < 64; c++) begin
      error = ring_mhz(real'(c)) - 100.0;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        nearest_code = c;
      end
    end
  endfunction

  function automatic real abs_error_mhz(input integer code);
    abs_error_mhz = ring_mhz(real'(code)) - 100.0;
    if (abs_error_mhz < 0.0) abs_error_mhz = -abs_error_mhz;
  endfunction

  // Wait for DONE from a start time; return its delay in us, or -1 after the limit.
  task automatic wait_done(input realtime start, input real limit_us, output real done_us);
    done_us = -1.0;
    while (($realtime - start) < limit_us * 1000.0) begin
      @(posedge refclk);
      if (done === 1'b1) begin
        done_us = ($realtime - start) / 1000.0;
        return;
      end
    end
  endtask

  // Check the calibrated code and the DONE time against the specification's 50 us.
  task automatic check_calibration(input string name, input realtime start);
    real    done_us;
    integer best;
    wait_done(start, 80.0, done_us);
    best = nearest_code();
    if (done_us < 0.0) begin
      fail($sformatf("%s: DONE never rose", name));
      return;
    end
    if (done_us > done_us_max) done_us_max = done_us;
    $display("  %s: icode %0d, nearest %0d, scode %0d, DONE after %0.2f us", name, icode, best,
             scode, done_us);
    if (done_us >= 50.0) fail($sformatf("%s: DONE after %0.2f us", name, done_us));
    if (icode != best) begin
      // The two neighbours are told apart by 4 us counts, so allow a miss within 2 counts.
      if (abs_error_mhz(icode) - abs_error_mhz(best) < 0.5)
        $display("  %s: neighbour %0d within the count resolution of %0d", name, icode, best);
      else fail($sformatf("%s: icode %0d, nearest is %0d", name, icode, best));
    end
    if (scode !== 3'd6) fail($sformatf("%s: scode %0d, default is 6", name, scode));
    if (err !== 1'b0) fail($sformatf("%s: err high", name));
  endtask

  // apply reset for 1 us and release it
  task automatic reset_pulse();
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
  endtask

  // count outputs that are X or Z
  task automatic check_known(input string name);
    integer unknown;
    unknown = 0;
    if ($isunknown(icode)) unknown = unknown + 1;
    if ($isunknown(scode)) unknown = unknown + 1;
    if ($isunknown(done)) unknown = unknown + 1;
    if ($isunknown(err)) unknown = unknown + 1;
    if (unknown != 0) $display("  %s: %0d unknown outputs", name, unknown);
    unknown_outputs = unknown_outputs + unknown;
  endtask

  // ------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------
  real targets[4] = '{32.3, 2.2, 60.8, 17.6};
  realtime start;
  integer edges_at_force, edges_to_done;
  real done_us;

  initial begin
    // reset test with the ring running
    $display("reset test");
    en = 1'b1;
    c0 = 32.3;
    #1000;
    rst_n = 1'b1;
    start = $realtime;
    #1000;
    check_known("1 us after reset release");
    check_calibration("calibration, c0 = 32.3", start);

    // targets near the middle and both ends
    foreach (targets[i]) begin
      $display("case c0 = %0.1f", targets[i]);
      c0 = targets[i];
      reset_pulse();
      check_calibration($sformatf("c0 = %0.1f", targets[i]), $realtime);
    end

    // forced codes: the pins apply at once and DONE is timed on the ring
    $display("case forced codes");
    c0 = 32.3;
    reset_pulse();
    #5000;
    icode_in = 6'd13;
    scode_in = 3'd6;
    force_codes = 1'b1;
    edges_at_force = ring_edges;
    #1;
    if (icode !== 6'd13 || scode !== 3'd6)
      fail($sformatf("forced codes: icode %0d scode %0d, pins 13 and 6", icode, scode));
    if (done !== 1'b0) fail("forced codes: DONE high at once");
    wait_done($realtime, 10.0, done_us);
    edges_to_done = edges_at_done - edges_at_force;
    $display("  DONE %0d ring cycles after FORCE", edges_to_done);
    if (done_us < 0.0) fail("forced codes: DONE never rose");
    // Allow the ring-side synchroniser's two or three cycles.
    else if (edges_to_done < 256 || edges_to_done > 260)
      fail($sformatf("forced codes: DONE after %0d ring cycles", edges_to_done));
    icode_in = 6'd50;
    scode_in = 3'd1;
    #1;
    if (icode !== 6'd50 || scode !== 3'd1) fail("forced codes: outputs do not follow the pins");

    // FORCE falling starts a calibration
    $display("case force released");
    force_codes = 1'b0;
    #1;
    if (done !== 1'b0) fail("force released: DONE stays high on unchecked codes");
    check_calibration("after force", $realtime);

    // EN low in the middle of a calibration, then high again
    $display("case enable pulsed low");
    c0 = 17.6;
    reset_pulse();
    #10000;
    en = 1'b0;
    #100;
    if (done !== 1'b0) fail("enable low: DONE high");
    #3000;
    if (done !== 1'b0) fail("enable low: DONE high while idle");
    en = 1'b1;
    check_calibration("after enable", $realtime);

    // reset in the middle of a calibration
    $display("case reset mid calibration");
    c0 = 2.2;
    reset_pulse();
    #12000;
    rst_n = 1'b0;
    #100;
    if (done !== 1'b0) fail("reset: DONE high during reset");
    #900;
    rst_n = 1'b1;
    start = $realtime;
    #1000;
    check_known("1 us after a second reset release");
    check_calibration("after reset", start);

    $display("failures = %0d", failures);
    $display("done_us = %0.2f", done_us_max);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
