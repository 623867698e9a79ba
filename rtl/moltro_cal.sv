// moltro calibration logic

`timescale 1ns / 1ps

module moltro_cal (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       force_codes,
    input  logic [5:0] icode_in,
    input  logic [2:0] scode_in,
    input  logic       ring_clk,
    output logic [5:0] icode,
    output logic [2:0] scode,
    output logic       done,
    output logic       err
);

  // REFCLK cycles at 10 MHz
  localparam int unsigned StartCycles  = 20;   // 2 us
  localparam int unsigned SettleCycles = 3;    // 0.3 us
  localparam int unsigned LongSettle   = 10;   // 1 us
  localparam int unsigned ShortWindow  = 10;   // 1 us
  localparam int unsigned LongWindow   = 40;   // 4 us
  localparam int unsigned ShortTarget  = 100;
  localparam int unsigned LongTarget   = 400;
  localparam int unsigned ForceCycles  = 256;
  localparam logic [2:0]  DefaultScode = 3'd6;
  localparam logic [5:0]  MidCode      = 6'd32;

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

  // synchronise the acknowledge from the ring side
  logic       ack_ring;
  logic ack;
  moltro_sync2 ack_sync (.clk(refclk), .rst_n(ref_rst_n), .d(ack_ring), .q(ack));

  typedef enum logic [2:0] {
    Idle,
    Start,
    Settle,
    Count,
    Return,
    Decide,
    Finished
  } state_t;

  state_t      state;
  logic [5:0]  cal_icode;      // code applied to the DAC
  logic [5:0]  sar_code;       // bits decided so far
  logic [2:0]  sar_bit;        // bit under trial
  logic [1:0]  phase;          // 0: SAR, 1: SAR result, 2: its neighbour
  logic [5:0]  first_code;
  logic [10:0] first_count;
  logic [1:0]  walk_left;      // steps allowed past the SAR result
  logic [5:0]  timer;
  logic        req;
  logic        ack_seen;
  logic        done_cal;
  logic [10:0] count_ring;     // held by the ring side while ack is low

  // distance of a long-window count from its target
  function automatic logic [10:0] distance(input logic [10:0] count);
    distance = (count >= 11'(LongTarget)) ? count - 11'(LongTarget) : 11'(LongTarget) - count;
  endfunction

  always_ff @(posedge refclk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state       <= Idle;
      cal_icode   <= MidCode;
      sar_code    <= '0;
      sar_bit     <= 3'd5;
      phase       <= 2'd0;
      first_code  <= '0;
      first_count <= '0;
      walk_left   <= '0;
      timer       <= '0;
      req         <= 1'b0;
      ack_seen    <= 1'b0;
      done_cal    <= 1'b0;
    end else if (!run) begin
      // Hold the applied code; a new calibration starts when EN returns or FORCE falls.
      state    <= Idle;
      req      <= 1'b0;
      done_cal <= 1'b0;
    end else begin
      case (state)
        // wait for the analog start-up
        Idle: begin
          timer    <= '0;
          done_cal <= 1'b0;
          state    <= Start;
        end

        Start: begin
          timer <= timer + 1'b1;
          if (timer == 6'(StartCycles - 1)) begin
            sar_code  <= '0;
            sar_bit   <= 3'd5;
            phase     <= 2'd0;
            cal_icode <= MidCode;
            timer     <= '0;
            state     <= Settle;
          end
        end

        // Let the chain settle on the new code, and start only after the last handshake closed.
        // A long window waits 1 us, because a one-code step recharges the DAC tree's nodes
        // from the string and the string takes about 0.3 us to recover.
        Settle: begin
          if (timer < 6'(LongSettle)) timer <= timer + 1'b1;
          if (timer >= ((phase == 2'd0) ? 6'(SettleCycles - 1) : 6'(LongSettle - 1)) && !ack) begin
            timer    <= '0;
            req      <= 1'b1;
            ack_seen <= 1'b0;
            state    <= Count;
          end
        end

        // hold the window request for the window length
        Count: begin
          timer <= timer + 1'b1;
          if (ack) ack_seen <= 1'b1;
          if (timer == ((phase == 2'd0) ? 6'(ShortWindow - 1) : 6'(LongWindow - 1))) begin
            req   <= 1'b0;
            state <= Return;
          end
        end

        // wait for the ring side to drop its acknowledge: the count is then stable
        Return: begin
          if (ack) ack_seen <= 1'b1;
          if (ack_seen && !ack) state <= Decide;
        end

        Decide: begin
          timer <= '0;
          state <= Settle;
          case (phase)
            // A higher code runs faster, so keep the bit while the ring is slow.
            2'd0: begin
              if (count_ring < 11'(ShortTarget)) sar_code <= cal_icode;
              if (sar_bit == 3'd0) begin
                phase      <= 2'd1;
                first_code <= (count_ring < 11'(ShortTarget)) ? cal_icode : sar_code;
                cal_icode  <= (count_ring < 11'(ShortTarget)) ? cal_icode : sar_code;
              end else begin
                sar_bit   <= sar_bit - 1'b1;
                cal_icode <= ((count_ring < 11'(ShortTarget)) ? cal_icode : sar_code)
                             | (6'd1 << (sar_bit - 1'b1));
              end
            end

            // Step toward the target: a 1 us count can end the SAR a code or two off.
            2'd1: begin
              first_count <= count_ring;
              walk_left   <= 2'd2;
              phase       <= 2'd2;
              if (count_ring < 11'(LongTarget) && first_code != 6'd63)
                cal_icode <= first_code + 1'b1;
              else if (count_ring >= 11'(LongTarget) && first_code != 6'd0)
                cal_icode <= first_code - 1'b1;
              else begin
                done_cal <= 1'b1;
                state    <= Finished;
              end
            end

            // Walk on while both counts sit on one side, then keep the nearer of the last two.
            default: begin
              if ((count_ring < 11'(LongTarget)) == (first_count < 11'(LongTarget))
                  && walk_left != 2'd0
                  && cal_icode != ((count_ring < 11'(LongTarget)) ? 6'd63 : 6'd0)) begin
                first_code  <= cal_icode;
                first_count <= count_ring;
                walk_left   <= walk_left - 1'b1;
                cal_icode   <= (count_ring < 11'(LongTarget)) ? cal_icode + 1'b1 : cal_icode - 1'b1;
              end else begin
                if (distance(first_count) <= distance(count_ring)) cal_icode <= first_code;
                done_cal <= 1'b1;
                state    <= Finished;
              end
            end
          endcase
        end

        Finished: state <= Finished;

        default: state <= Idle;
      endcase
    end

  // ------------------------------------------------------------------
  // Ring domain
  // ------------------------------------------------------------------

  // release reset in step with the ring
  logic ring_rst_n;
  moltro_sync2 ring_reset_sync (.clk(ring_clk), .rst_n(rst_n), .d(1'b1), .q(ring_rst_n));

  // synchronise the window request and the forced mode
  logic req_ring, forced_ring;
  moltro_sync2 #(.Width(2)) request_sync (.clk(ring_clk), .rst_n(ring_rst_n),
                                          .d({req, en && force_codes}), .q({req_ring, forced_ring}));

  // Count ring edges while the request is high; the acknowledge follows the request.
  logic [10:0] edges;
  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      edges    <= '0;
      ack_ring <= 1'b0;
    end else begin
      ack_ring <= req_ring;
      if (req_ring && !ack_ring) edges <= 11'd1;
      else if (req_ring && edges != 11'h7ff) edges <= edges + 1'b1;
    end
  assign count_ring = edges;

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

  // ------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------

  assign icode = force_codes ? icode_in : cal_icode;
  assign scode = force_codes ? scode_in : DefaultScode;
  assign done  = en && (force_codes ? done_force : done_cal);
  assign err   = 1'b0;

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
