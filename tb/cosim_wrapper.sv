// moltro calibration logic for ngspice

`timescale 1ns / 1ps

// ngspice's d_cosim maps its input and output lists onto the module's ports in order, and
// Verilator's wrapper generator reorders ports, so the logic sees one vector each way.
// The deck lists each vector's bits from the MSB down.
module moltro_cal_cosim (
    input  logic [15:0] inputs,
    output logic [12:0] outputs
);

  // split the input vector
  logic       refclk, rst_n, en, force_codes, coarse_in, ring_clk, probe_clk;
  logic [5:0] icode_in;
  logic [2:0] scode_in;
  assign {refclk, rst_n, en, force_codes, icode_in, scode_in, coarse_in, ring_clk, probe_clk} = inputs;

  // join the output vector
  logic [5:0] icode;
  logic [2:0] scode;
  logic       coarse, probe_en, done, err;
  assign outputs = {icode, scode, coarse, probe_en, done, err};

  moltro_cal cal (
      .refclk     (refclk),
      .rst_n      (rst_n),
      .en         (en),
      .force_codes(force_codes),
      .icode_in   (icode_in),
      .scode_in   (scode_in),
      .coarse_in  (coarse_in),
      .ring_clk   (ring_clk),
      .probe_clk  (probe_clk),
      .icode      (icode),
      .scode      (scode),
      .coarse     (coarse),
      .probe_en   (probe_en),
      .done       (done),
      .err        (err)
  );

endmodule
