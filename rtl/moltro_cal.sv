// moltro calibration logic

`timescale 1ns / 1ps

module moltro_cal (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       force_codes,
    input  logic [5:0] icode_in,
    input  logic [2:0] scode_in,
    input  logic       coarse_in,
    input  logic       ring_clk,
    input  logic       probe_clk,
    output logic [5:0] icode,
    output logic [2:0] scode,
    output logic       coarse,
    output logic       probe_en,
    output logic       done,
    output logic       err
);

  // REFCLK cycles at 10 MHz
  localparam int unsigned StartCycles  = 20;   // 2 us
  localparam int unsigned ShortSettle  = 3;    // 0.3 us
  localparam int unsigned LongSettle   = 10;   // 1 us
  localparam int unsigned ProbeSettle  = 10;   // 1 us from PEN high
  localparam int unsigned ShortWindow  = 10;   // 1 us
  localparam int unsigned LongWindow   = 40;   // 4 us
  localparam int unsigned Watchdog     = 4;

  // ring cycles at 100 MHz
  localparam int unsigned ShortTarget  = 100;
  localparam int unsigned LongTarget   = 400;
  localparam int unsigned ForceCycles  = 256;
  // No REFCLK edge within 256 ring cycles raises ERR. That is 16 REFCLK periods at 160 MHz,
  // above the fastest ring at any code, so a running REFCLK never trips it; and 6.4 us at
  // 40 MHz, below the slowest ring at the start codes, so a missing REFCLK shows well within
  // the 50 us that DONE is given.
  localparam int unsigned RefclkLost   = 256;

  // search
  localparam int unsigned WalkSteps    = 2;
  localparam logic [2:0]  DefaultScode = 3'd6;
  localparam logic [5:0]  MidCode      = 6'd32;
  localparam logic [5:0]  CoarseCode   = 6'd48;

  `include "moltro_slope_table.svh"

  // ------------------------------------------------------------------
  // REFCLK domain
  // ------------------------------------------------------------------

  // release reset in step with REFCLK
  logic ref_rst_n;
  moltro_sync2 ref_reset_sync (.clk(refclk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

  // synchronise the mode pins
  logic en_ref, force_ref;
  moltro_sync2 #(.Width(2)) mode_sync (.clk(refclk), .rst_n(ref_rst_n), .d({en, force_codes}),
                                       .q({en_ref, force_ref}));
  wire run = en_ref && !force_ref;

  typedef enum logic [2:0] {
    Idle,
    Start,
    Settle,
    Count,
    Return,
    Apply,
    Finished
  } state_t;

  typedef enum logic [1:0] {
    Probe,
    CoarseCheck,
    Pass1,
    Near
  } phase_t;

  state_t      state;
  phase_t      phase;
  logic [5:0]  timer;
  logic [5:0]  cal_icode;      // codes applied to the DAC, the slope string and the range
  logic [2:0]  cal_scode;
  logic        cal_coarse;
  logic        probe_on;       // the probe runs for its window
  logic [10:0] probe_count;    // the probe's count, kept for the benches
  logic [5:0]  sar_code;       // bits decided so far
  logic [2:0]  sar_bit;        // bit under trial
  logic        have_last;      // a long count of a neighbour is held
  logic [5:0]  last_code;
  logic        last_slow;
  logic [10:0] last_miss;      // its distance from the long target
  logic [1:0]  walk_left;      // steps allowed past the first two neighbours
  logic        req;
  logic        done_cal;
  logic        err_cal;

  // Request a window of the probe's counter in the probe phase, else of the ring's.
  wire         req_probe = req && phase == Probe;
  wire         req_ring  = req && phase != Probe;
  logic        ack_probe, ack_ring;
  logic [10:0] count_probe, count_ring;
  wire         ack = (phase == Probe) ? ack_probe : ack_ring;

  // Pick the settle gap before each window.
  // A long window waits 1 us, because a one-code step recharges the DAC tree's nodes from the
  // string and the string takes about 0.3 us to recover (a 31 to 32 step kicks it by 5 LSB,
  // decaying with 0.27 us). The probe starts 1 us before its window. The first SAR trial
  // follows a 16-code step and perhaps the COARSE step, so it waits 1 us too.
  logic [5:0] gap;
  always_comb
    if (phase == Near || phase == Probe) gap = 6'(LongSettle);
    else if (phase == Pass1 && sar_bit == 3'd5) gap = 6'(LongSettle);
    else gap = 6'(ShortSettle);

  // Close the window: at the acknowledge's return, or by the watchdog with count 0.
  logic        window_end;
  logic        timed_out;
  logic [10:0] counted;
  always_comb begin
    window_end = 1'b0;
    timed_out  = 1'b0;
    case (state)
      // the last acknowledge never returned
      Settle:  timed_out = ack && timer == gap - 1'b1 + 6'(Watchdog);
      // the counter's side never answered the request
      Count:   timed_out = !ack && timer == 6'(Watchdog - 1);
      Return: begin
        window_end = !ack;
        timed_out  = ack && timer == 6'(Watchdog - 1);
      end
      default: ;
    endcase
    window_end = window_end || timed_out;
    if (timed_out) counted = '0;
    else if (phase == Probe) counted = count_probe;
    else counted = count_ring;
  end

  // A higher code runs faster, so a slow count keeps the bit; a dead ring counts slow.
  wire slow = counted < ((phase == Near) ? 11'(LongTarget) : 11'(ShortTarget));
  wire [5:0] sar_next = slow ? cal_icode : sar_code;

  // distance of a long-window count from its target
  wire [10:0] miss = slow ? 11'(LongTarget) - counted : counted - 11'(LongTarget);

  // Keep the nearer of the last two neighbours.
  wire        last_nearer = last_miss <= miss;
  wire [5:0]  near_code   = last_nearer ? last_code : cal_icode;
  wire [10:0] near_miss   = last_nearer ? last_miss : miss;
  wire [10:0] far_miss    = last_nearer ? miss : last_miss;
  wire        moving_up   = cal_icode > last_code;

  // No bracket at an end code: off by more than half of the step between the last two counts,
  // which on one side of the target is far_miss - near_miss.
  wire off_range = slow == last_slow && (near_code == 6'd0 || near_code == 6'd63)
                   && 13'(near_miss) * 13'd3 > 13'(far_miss);

  always_ff @(posedge refclk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state       <= Idle;
      phase       <= Probe;
      timer       <= '0;
      cal_icode   <= MidCode;
      cal_scode   <= DefaultScode;
      cal_coarse  <= 1'b0;
      probe_on    <= 1'b0;
      probe_count <= '0;
      sar_code    <= '0;
      sar_bit     <= 3'd5;
      have_last   <= 1'b0;
      last_code   <= '0;
      last_slow   <= 1'b0;
      last_miss   <= '0;
      walk_left   <= '0;
      req         <= 1'b0;
      done_cal    <= 1'b0;
      err_cal     <= 1'b0;
    end else if (!run) begin
      // Hold the applied codes; a new calibration starts when EN returns or FORCE falls.
      state    <= Idle;
      req      <= 1'b0;
      probe_on <= 1'b0;
      done_cal <= 1'b0;
      err_cal  <= 1'b0;
    end else if (window_end) begin
      // Take the window's count; a time-out flags ERR until the next calibration.
      req   <= 1'b0;
      timer <= '0;
      state <= Settle;
      if (timed_out) err_cal <= 1'b1;
      case (phase)
        // Stop the probe, take the slope code from its count, and try code 48 at COARSE 0.
        Probe: begin
          probe_on    <= 1'b0;
          probe_count <= counted;
          cal_scode   <= slope_code(counted);
          cal_icode   <= CoarseCode;
          phase       <= CoarseCheck;
        end

        // A slow code 48 needs the upper range; then start the SAR.
        CoarseCheck: begin
          if (slow) cal_coarse <= 1'b1;
          phase     <= Pass1;
          sar_code  <= '0;
          sar_bit   <= 3'd5;
          cal_icode <= MidCode;
        end

        Pass1: begin
          sar_code <= sar_next;
          if (sar_bit != 3'd0) begin
            sar_bit   <= sar_bit - 1'b1;
            cal_icode <= sar_next | (6'd1 << (sar_bit - 1'b1));
          end else begin
            // count the SAR's code over a long window
            phase     <= Near;
            have_last <= 1'b0;
            walk_left <= 2'(WalkSteps);
            cal_icode <= sar_next;
          end
        end

        default: begin
          last_code <= cal_icode;
          last_slow <= slow;
          last_miss <= miss;
          have_last <= 1'b1;
          if (!have_last) begin
            // second neighbour on the target's side, or the one inside at an end code
            if (slow) cal_icode <= (cal_icode == 6'd63) ? 6'd62 : cal_icode + 1'b1;
            else      cal_icode <= (cal_icode == 6'd0) ? 6'd1 : cal_icode - 1'b1;
          end else if (slow == last_slow && walk_left != 2'd0
                       && (slow ? moving_up && cal_icode != 6'd63 : !moving_up && cal_icode != 6'd0)) begin
            // Walk on while both counts sit on one side: a 1 us count can end the SAR off by two.
            walk_left <= walk_left - 1'b1;
            cal_icode <= slow ? cal_icode + 1'b1 : cal_icode - 1'b1;
          end else begin
            // Apply the nearer code; a code held already needs no settle gap.
            cal_icode <= near_code;
            timer     <= (near_code == cal_icode) ? 6'(LongSettle - 1) : '0;
            state     <= Apply;
            if (off_range) err_cal <= 1'b1;
          end
        end
      endcase
    end else begin
      case (state)
        // Apply the start codes, then wait for the analog start-up.
        Idle: begin
          timer      <= '0;
          phase      <= Probe;
          sar_code   <= '0;
          sar_bit    <= 3'd5;
          cal_icode  <= MidCode;
          cal_scode  <= DefaultScode;
          cal_coarse <= 1'b0;
          state      <= Start;
        end

        // Wait for the analog start-up, then start the probe.
        Start: begin
          timer <= timer + 1'b1;
          if (timer == 6'(StartCycles - 1)) begin
            timer    <= '0;
            probe_on <= 1'b1;
            state    <= Settle;
          end
        end

        // Let the chain or the probe settle, and start only after the last handshake closed.
        Settle: begin
          timer <= timer + 1'b1;
          if (timer >= gap - 1'b1 && !ack) begin
            timer <= '0;
            req   <= 1'b1;
            state <= Count;
          end
        end

        // hold the window request for the window length
        Count: begin
          timer <= timer + 1'b1;
          if (timer == ((phase == Near || phase == Probe) ? 6'(LongWindow - 1) : 6'(ShortWindow - 1))) begin
            timer <= '0;
            req   <= 1'b0;
            state <= Return;
          end
        end

        // wait for the counter's side to drop its acknowledge
        Return: timer <= timer + 1'b1;

        // Raise DONE once the final code has settled, unless ERR is set.
        // The clock comes within 0.1 % of its final frequency 1 us after a one-code step
        // (0.077 % after the step from 32 to 31 at tt, make cosim).
        Apply: begin
          timer <= timer + 1'b1;
          if (timer >= 6'(LongSettle - 1)) begin
            done_cal <= !err_cal;
            state    <= Finished;
          end
        end

        Finished: state <= Finished;

        default: state <= Idle;
      endcase
    end

  // ------------------------------------------------------------------
  // Ring and probe domains
  // ------------------------------------------------------------------

  // release reset in step with each counted clock
  logic ring_rst_n, probe_rst_n;
  moltro_sync2 ring_reset_sync (.clk(ring_clk), .rst_n(rst_n), .d(1'b1), .q(ring_rst_n));
  moltro_sync2 probe_reset_sync (.clk(probe_clk), .rst_n(rst_n), .d(1'b1), .q(probe_rst_n));

  // count ring edges and probe edges
  moltro_counter ring_counter (
      .refclk   (refclk),
      .ref_rst_n(ref_rst_n),
      .req      (req_ring),
      .ack      (ack_ring),
      .clk      (ring_clk),
      .clk_rst_n(ring_rst_n),
      .count    (count_ring)
  );

  moltro_counter probe_counter (
      .refclk   (refclk),
      .ref_rst_n(ref_rst_n),
      .req      (req_probe),
      .ack      (ack_probe),
      .clk      (probe_clk),
      .clk_rst_n(probe_rst_n),
      .count    (count_probe)
  );

  // synchronise the forced mode
  logic forced_ring;
  moltro_sync2 force_sync (.clk(ring_clk), .rst_n(ring_rst_n), .d(en && force_codes), .q(forced_ring));

  // time DONE in forced mode on the ring
  logic [8:0] force_timer;
  logic       done_force;
  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      force_timer <= '0;
      done_force  <= 1'b0;
    end else if (!forced_ring) begin
      force_timer <= '0;
      done_force  <= 1'b0;
    end else if (!done_force) begin
      force_timer <= force_timer + 1'b1;
      if (force_timer == 9'(ForceCycles - 1)) done_force <= 1'b1;
    end

  // Watch REFCLK from the ring: its own reset waits for REFCLK, so only the ring can tell.
  logic       refclk_ring, refclk_last, refclk_lost;
  logic [7:0] lost_timer;
  moltro_sync2 refclk_sync (.clk(ring_clk), .rst_n(ring_rst_n), .d(refclk), .q(refclk_ring));
  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      refclk_last <= 1'b0;
      lost_timer  <= '0;
      refclk_lost <= 1'b0;
    end else begin
      refclk_last <= refclk_ring;
      if (refclk_ring != refclk_last) begin
        lost_timer  <= '0;
        refclk_lost <= 1'b0;
      end else if (!refclk_lost) begin
        lost_timer <= lost_timer + 1'b1;
        if (lost_timer == 8'(RefclkLost - 1)) refclk_lost <= 1'b1;
      end
    end

  // ------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------

  assign icode    = force_codes ? icode_in : cal_icode;
  assign scode    = force_codes ? scode_in : cal_scode;
  assign coarse   = force_codes ? coarse_in : cal_coarse;
  assign probe_en = en && !force_codes && probe_on;
  assign done     = en && (force_codes ? done_force : done_cal);
  assign err      = en && !force_codes && (err_cal || refclk_lost);

endmodule

// Edge counter of one clock, with its four-phase handshake to REFCLK
// The count starts at the first edge after the request arrives, and the counter's side holds
// it from the request's fall, so the REFCLK side reads it once the acknowledge has fallen.
module moltro_counter (
    input  logic        refclk,
    input  logic        ref_rst_n,
    input  logic        req,         // REFCLK side
    output logic        ack,         // REFCLK side
    input  logic        clk,
    input  logic        clk_rst_n,
    output logic [10:0] count
);

  // synchronise the request into the counted clock
  logic req_clk, ack_clk;
  moltro_sync2 request_sync (.clk(clk), .rst_n(clk_rst_n), .d(req), .q(req_clk));

  // synchronise the acknowledge back to REFCLK
  moltro_sync2 ack_sync (.clk(refclk), .rst_n(ref_rst_n), .d(ack_clk), .q(ack));

  // Count edges while the request is high; the acknowledge follows the request.
  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      count   <= '0;
      ack_clk <= 1'b0;
    end else begin
      ack_clk <= req_clk;
      if (req_clk && !ack_clk) count <= 11'd1;
      else if (req_clk && count != 11'h7ff) count <= count + 1'b1;
    end

endmodule

// Two-flop synchroniser with asynchronous reset
module moltro_sync2 #(
    parameter int Width = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [Width-1:0] d,
    output logic [Width-1:0] q
);

  logic [Width-1:0] stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, stage} <= '0;
    else        {q, stage} <= {stage, d};

endmodule
