// moltro calibration logic reset test

`timescale 1ns / 1ps

// One copy of the logic and its ring from power-up, with REFCLK and the ring each running or not
module moltro_reset_case #(
    parameter bit RefclkOn = 1'b1,
    parameter bit RingOn   = 1'b1
) (
    output integer unknown_outputs
);

  logic       refclk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'b1;
  logic       force_codes = 1'b0;
  logic [5:0] icode_in = 6'd9;
  logic [2:0] scode_in = 3'd4;
  logic       coarse_in = 1'b1;
  logic       watch = 1'b0;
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
      .stop(!RingOn),
      .icode(icode),
      .scode(scode),
      .coarse(coarse),
      .probe_en(probe_en),
      .ring_clk(ring_clk),
      .probe_clk(probe_clk)
  );

  // REFCLK at 10 MHz when present
  always #50 refclk = RefclkOn && !refclk;

  // Test each output alone, 1 ps after a change, past the time step's zero-delay updates.
  initial unknown_outputs = 0;
  always @(icode, scode, coarse, probe_en, done, err, watch) begin
    #0.001;
    if (watch && ($isunknown(icode) || $isunknown(scode) || $isunknown(coarse) || $isunknown(probe_en)
                  || $isunknown(done) || $isunknown(err))) begin
      unknown_outputs = unknown_outputs + 1;
      $display("  FAIL: REFCLK %s, ring %s: unknown output at %0.3f us: icode %b, scode %b, coarse %b, probe_en %b, done %b, err %b",
               RefclkOn ? "on" : "off", RingOn ? "on" : "off", $realtime / 1000.0, icode, scode, coarse, probe_en, done, err);
    end
  end

  // Assert reset from power-up, then run, force, reset mid-run and toggle EN.
  initial begin
    #20;
    rst_n = 1'b0;
    watch = 1'b1;
    #1000;
    rst_n = 1'b1;
    #20000;
    force_codes = 1'b1;
    #5000;
    force_codes = 1'b0;
    #4000;
    rst_n = 1'b0;
    #500;
    rst_n = 1'b1;
    #10000;
    en = 1'b0;
    #2000;
    en = 1'b1;
  end

endmodule

module tb_moltro_reset;

  localparam real RunUs = 80.0;

  integer both_on, refclk_off, ring_off, both_off;

  moltro_reset_case #(.RefclkOn(1'b1), .RingOn(1'b1)) case_both_on (.unknown_outputs(both_on));
  moltro_reset_case #(.RefclkOn(1'b0), .RingOn(1'b1)) case_refclk_off (.unknown_outputs(refclk_off));
  moltro_reset_case #(.RefclkOn(1'b1), .RingOn(1'b0)) case_ring_off (.unknown_outputs(ring_off));
  moltro_reset_case #(.RefclkOn(1'b0), .RingOn(1'b0)) case_both_off (.unknown_outputs(both_off));

  initial begin
    $display("reset: four copies from power-up over %0.0f us", RunUs);
    #(RunUs * 1000.0);
    $display("reset: REFCLK and ring running: %0d unknown outputs", both_on);
    $display("reset: REFCLK absent: %0d unknown outputs", refclk_off);
    $display("reset: ring absent: %0d unknown outputs", ring_off);
    $display("reset: REFCLK and ring absent: %0d unknown outputs", both_off);
    $display("unknown_outputs = %0d", both_on + refclk_off + ring_off + both_off);
    $finish;
  end

endmodule
