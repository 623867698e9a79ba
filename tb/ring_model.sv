// moltro ring and probe from the model's table

`timescale 1ns / 1ps

// The table file holds one line "coarse scode icode f_hz" for each of the 1024 code sets, in any
// order; lines that begin with '#' are comments. ln f follows the applied codes through a
// first-order lag of ring_tau_ns, which stands for the chain's settling, and through the DAC's
// kick after an ICODE step: VCTRL jumps by ring_kick_lsb codes on a step whose carry moves
// five bits against it (31 to 32), in proportion to the bits so moved, and decays with
// ring_kick_tau_ns. The defaults are the model bench's at tt (8.1 codes at VCTRL, 273 ns; the
// dac_step bench sees 5 LSB and 0.27 us at VDAC). The probe runs at probe_hz while probe_en is
// high; probe_hz 0 stands for a probe that never starts.
module moltro_ring_model (
    input  logic       en,
    input  logic       stop,
    input  logic [5:0] icode,
    input  logic [2:0] scode,
    input  logic       coarse,
    input  logic       probe_en,
    output logic       ring_clk,
    output logic       probe_clk
);

  localparam int Entries = 1024;

  real   table_hz[0:Entries-1];
  real   table_log[0:Entries-1];  // ln of table_hz, once
  real   tau_ns = 150.0;
  real   kick_lsb = 8.1;
  real   kick_tau_ns = 273.0;
  real   probe_hz = 71.9e6;
  real   scale = 1.0;        // multiplies every frequency; testbenches move the target with it
  real   kick_at_step = 0.0; // the string's excursion at the last ICODE step, in codes
  realtime step_time = 0.0;
  real   ln_f;
  string path;

  // read the table
  initial begin : read_table
    integer file, coarse_read, scode_read, icode_read, found, line_number, index;
    real    f_read;
    string  line;
    bit     seen[0:Entries-1];

    if (!$value$plusargs("ring_table=%s", path)) $fatal(1, "ring model: no +ring_table=FILE");
    void'($value$plusargs("ring_tau_ns=%f", tau_ns));
    void'($value$plusargs("ring_kick_lsb=%f", kick_lsb));
    void'($value$plusargs("ring_kick_tau_ns=%f", kick_tau_ns));
    void'($value$plusargs("probe_hz=%f", probe_hz));
    if (tau_ns <= 0.0) $fatal(1, "ring model: ring_tau_ns must be positive");
    if (kick_tau_ns <= 0.0) $fatal(1, "ring model: ring_kick_tau_ns must be positive");
    if (probe_hz < 0.0) $fatal(1, "ring model: probe_hz must not be negative");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ring model: cannot open %s", path);

    foreach (seen[index]) seen[index] = 1'b0;
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      line_number = line_number + 1;
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      found = $sscanf(line, "%d %d %d %f", coarse_read, scode_read, icode_read, f_read);
      if (found != 4) $fatal(1, "ring model: %s:%0d: not 'coarse scode icode f_hz'", path, line_number);
      if (coarse_read < 0 || coarse_read > 1 || scode_read < 0 || scode_read > 7 || icode_read < 0 || icode_read > 63)
        $fatal(1, "ring model: %s:%0d: code out of range", path, line_number);
      if (!(f_read > 1.0e6 && f_read < 1.0e9))
        $fatal(1, "ring model: %s:%0d: %g Hz is no ring frequency", path, line_number, f_read);
      index = coarse_read * 512 + scode_read * 64 + icode_read;
      if (seen[index]) $fatal(1, "ring model: %s:%0d: code set given twice", path, line_number);
      seen[index] = 1'b1;
      table_hz[index] = f_read;
      table_log[index] = $ln(f_read);
    end
    $fclose(file);
    foreach (seen[index])
      if (!seen[index])
        $fatal(1, "ring model: %s: COARSE %0d SCODE %0d ICODE %0d missing", path, index / 512, (index / 64) % 8, index % 64);
  end

  // ln f of the table at a fractional code, the end segments carried on past the ends
  function automatic real table_ln(input integer c, input integer s, input real position);
    integer low;
    real    ln_low, ln_high;
    low = $rtoi($floor(position));
    if (low < 0) low = 0;
    if (low > 62) low = 62;
    ln_low  = table_log[c * 512 + s * 64 + low];
    ln_high = table_log[c * 512 + s * 64 + low + 1];
    table_ln = ln_low + (position - low) * (ln_high - ln_low);
  endfunction

  // the string's excursion now, in codes
  function automatic real kick();
    kick = kick_at_step * $exp(-($realtime - step_time) / kick_tau_ns);
  endfunction

  // look up the target with the string's kick; unknown codes read as the start codes
  function automatic real target_ln();
    if ($isunknown(icode) || $isunknown(scode) || $isunknown(coarse)) target_ln = $ln(scale * table_hz[6 * 64 + 32]);
    else target_ln = $ln(scale) + table_ln(coarse, scode, icode + kick());
  endfunction

  // the target once the chain has settled and the kick has died away
  function automatic real settled_ln();
    if ($isunknown(icode) || $isunknown(scode) || $isunknown(coarse)) settled_ln = $ln(scale * table_hz[6 * 64 + 32]);
    else settled_ln = $ln(scale) + table_ln(coarse, scode, icode);
  endfunction

  // Kick the string at each ICODE step: the bits that move against the step carry its charge.
  logic [5:0] last_icode = 6'd32;
  always @(icode) begin : kick_on_step
    integer against;
    if (!$isunknown(icode) && !$isunknown(last_icode) && icode != last_icode) begin
      against = 0;
      for (int b = 0; b < 6; b++)
        if (icode[b] != last_icode[b] && (icode[b] == (icode < last_icode))) against = against + 1;
      kick_at_step = kick() + ((icode > last_icode) ? 1.0 : -1.0) * kick_lsb * against / 5.0;
      step_time = $realtime;
    end
    last_icode = icode;
  end

  // Toggle each half period, moving ln f toward the target over the time since the last toggle.
  initial begin
    realtime last;
    real     target;
    ring_clk = 1'b0;
    #0;
    ln_f = target_ln();
    last = $realtime;
    forever begin
      wait (en === 1'b1 && stop !== 1'b1);
      #(0.5e9 / $exp(ln_f));
      if (en === 1'b1 && stop !== 1'b1) ring_clk = ~ring_clk;
      else ring_clk = 1'b0;
      target = target_ln();
      ln_f = target + (ln_f - target) * $exp(-($realtime - last) / tau_ns);
      last = $realtime;
    end
  end

  // stop low, as the ring's NAND stage does
  always @(negedge en or posedge stop) ring_clk = 1'b0;

  // Run the probe while PEN is high; PEN low stops it with PCLK low.
  initial begin
    probe_clk = 1'b0;
    forever begin
      wait (probe_en === 1'b1 && probe_hz > 0.0);
      #(0.5e9 / probe_hz);
      if (probe_en === 1'b1 && probe_hz > 0.0) probe_clk = ~probe_clk;
      else probe_clk = 1'b0;
    end
  end
  always @(negedge probe_en) probe_clk = 1'b0;

endmodule
