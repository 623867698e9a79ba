// moltro calibration on the model's ring

`timescale 1ns / 1ps

// Prints for the model bench, one item a line:
//   trace TIME_US ICODE SCODE COARSE DONE   at reset release and at each change of the outputs
//   done_after_us TIME_US                   or: done_not_risen LIMIT_US
//   final ICODE SCODE COARSE DONE ERR PROBE_COUNT
module tb_cal_model;

  logic       refclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic       force_codes = 1'b0;
  logic [5:0] icode_in = 6'd0;
  logic [2:0] scode_in = 3'd0;
  logic       coarse_in = 1'b0;
  wire        ring_clk;
  wire        probe_clk;
  wire  [5:0] icode;
  wire  [2:0] scode;
  wire        coarse;
  wire        probe_en;
  wire        done;
  wire        err;

  real     limit_us = 200.0;
  realtime release_at;
  bit      released = 1'b0;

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
      .stop(1'b0),
      .icode(icode),
      .scode(scode),
      .coarse(coarse),
      .probe_en(probe_en),
      .ring_clk(ring_clk),
      .probe_clk(probe_clk)
  );

  // REFCLK at 10 MHz
  always #50 refclk = ~refclk;

  // trace the outputs after reset release
  always @(icode or scode or coarse or done)
    if (released)
      $display("trace %0.4f %0d %0d %0d %0d", ($realtime - release_at) / 1000.0, icode, scode, coarse, done);

  initial begin
    void'($value$plusargs("limit_us=%f", limit_us));

    // release reset 1 us after start, away from a REFCLK edge
    #1020;
    rst_n = 1'b1;
    release_at = $realtime;
    released = 1'b1;
    $display("trace %0.4f %0d %0d %0d %0d", 0.0, icode, scode, coarse, done);

    // wait for DONE or the limit
    fork : wait_done
      begin
        wait (done === 1'b1);
        $display("done_after_us %0.4f", ($realtime - release_at) / 1000.0);
        disable wait_done;
      end
      begin
        #(limit_us * 1000.0);
        $display("done_not_risen %0.1f", limit_us);
        disable wait_done;
      end
    join

    // Hold a little longer so that a late code change would still show.
    #2000;
    $display("final %0d %0d %0d %0d %0d %0d", icode, scode, coarse, done, err, dut.probe_count);
    $finish;
  end

endmodule
