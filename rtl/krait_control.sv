// Conversion sequencer and interval counters of the krait readout.
`timescale 1ns / 1ps

module krait_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        hi,
  input  logic        lo,
  output logic        en,
  output logic        pre,
  output logic        sel_s,
  output logic        sel_r,
  output logic [1:0]  dly,
  output logic [15:0] count_s,
  output logic [15:0] count_r,
  output logic        busy,
  output logic        done,
  output logic        fault
);

  // TIMING
  localparam logic [12:0] WAKE_LAST      = 13'd255;   // 256 cycles
  localparam logic [12:0] PRECHARGE_LAST = 13'd31;    // 32 cycles
  localparam logic [12:0] HI_TIMEOUT     = 13'd2047;  // 2048 cycles from release
  localparam logic [12:0] LO_TIMEOUT     = 13'd8191;  // 8192 cycles from release
  localparam logic [12:0] MIN_INTERVAL   = 13'd8;
  localparam logic [3:0]  LAST_INTERVAL  = 4'd15;

  typedef enum logic [2:0] {
    IDLE,
    WAKE,
    PRECHARGE,
    GAP_BEFORE,
    DISCHARGE,
    GAP_AFTER
  } state_t;

  state_t      state;
  logic [12:0] timer;
  logic [3:0]  interval;
  logic [12:0] interval_count;
  logic        hi_seen;
  logic        start_last;
  logic        hi_meta, hi_sync;
  logic        lo_meta, lo_sync;
  logic        sel_s_q, sel_r_q;      // select, rising-edge register
  logic        sel_s_half, sel_r_half; // the same, half a cycle later
  logic        late;                  // interval released on the falling edge

  // INPUT SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_meta    <= 1'b0;
      hi_sync    <= 1'b0;
      lo_meta    <= 1'b0;
      lo_sync    <= 1'b0;
      start_last <= 1'b0;
    end else begin
      hi_meta    <= hi;
      hi_sync    <= hi_meta;
      lo_meta    <= lo;
      lo_sync    <= lo_meta;
      start_last <= start;
    end
  end

  // PHASE ORDER
  // Intervals run S R R S, repeated, so both sets share one mean time.
  logic sensor_phase;
  assign sensor_phase = ~(interval[0] ^ interval[1]);

  // RELEASE PHASE
  // The k-th sensor and the k-th reference interval (k = interval / 2)
  // share a release phase of (5k mod 8) eighths of a period. The half period
  // comes from the falling clock edge and the quarter and eighth from the
  // macro's release delay, set by dly.
  logic [2:0] phase_index;
  logic [2:0] release_phase;
  assign phase_index   = interval[3:1];
  assign release_phase = {phase_index[0], 2'b00} + phase_index;

  // A conversion starts on the rising edge of start, so a start held high
  // runs one conversion and not a train of them.
  logic start_edge;
  assign start_edge = start & ~start_last;

  logic counting;
  assign counting = hi_seen | hi_sync;

  // SEQUENCER
  // An interval ends before the LO timeout, so it counts at most 8191 and
  // eight of them sum to 65528 at most. The 16-bit sums cannot wrap.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      interval       <= '0;
      interval_count <= '0;
      hi_seen        <= 1'b0;
      late           <= 1'b0;
      dly            <= 2'b00;
      en             <= 1'b0;
      pre            <= 1'b0;
      sel_s_q        <= 1'b0;
      sel_r_q        <= 1'b0;
      busy           <= 1'b0;
      done           <= 1'b0;
      fault          <= 1'b0;
      count_s        <= '0;
      count_r        <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) begin
            state    <= WAKE;
            timer    <= '0;
            interval <= '0;
            en       <= 1'b1;
            busy     <= 1'b1;
            done     <= 1'b0;
            fault    <= 1'b0;
            count_s  <= '0;
            count_r  <= '0;
          end
        end

        WAKE: begin
          if (timer == WAKE_LAST) begin
            state <= PRECHARGE;
            timer <= '0;
            pre   <= 1'b1;
          end else begin
            timer <= timer + 13'd1;
          end
        end

        PRECHARGE: begin
          if (timer == PRECHARGE_LAST) begin
            pre  <= 1'b0;
            late <= release_phase[2];
            dly  <= release_phase[1:0];
            if (hi_sync) begin
              // CX shorted
              state <= IDLE;
              en    <= 1'b0;
              busy  <= 1'b0;
              done  <= 1'b1;
              fault <= 1'b1;
            end else begin
              state <= GAP_BEFORE;
            end
          end else begin
            timer <= timer + 13'd1;
          end
        end

        GAP_BEFORE: begin
          state          <= DISCHARGE;
          timer          <= '0;
          interval_count <= '0;
          hi_seen        <= 1'b0;
          sel_s_q        <= sensor_phase;
          sel_r_q        <= ~sensor_phase;
        end

        DISCHARGE: begin
          timer <= timer + 13'd1;
          if (lo_sync) begin
            sel_s_q <= 1'b0;
            sel_r_q <= 1'b0;
            if (interval_count < MIN_INTERVAL) begin
              state <= IDLE;
              en    <= 1'b0;
              busy  <= 1'b0;
              done  <= 1'b1;
              fault <= 1'b1;
            end else begin
              if (sensor_phase)
                count_s <= count_s + {3'b000, interval_count};
              else
                count_r <= count_r + {3'b000, interval_count};
              interval <= interval + 4'd1;
              if (interval == LAST_INTERVAL) begin
                state <= IDLE;
                en    <= 1'b0;
                busy  <= 1'b0;
                done  <= 1'b1;
              end else begin
                state <= GAP_AFTER;
              end
            end
          end else if ((!counting && timer == HI_TIMEOUT) || timer == LO_TIMEOUT) begin
            state <= IDLE;
            sel_s_q <= 1'b0;
            sel_r_q <= 1'b0;
            en    <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b1;
            fault <= 1'b1;
          end else if (counting) begin
            hi_seen        <= 1'b1;
            interval_count <= interval_count + 13'd1;
          end
        end

        GAP_AFTER: begin
          state <= PRECHARGE;
          timer <= '0;
          pre   <= 1'b1;
        end

        default: begin
          state <= IDLE;
          en    <= 1'b0;
          pre   <= 1'b0;
          sel_s_q <= 1'b0;
          sel_r_q <= 1'b0;
          busy  <= 1'b0;
        end
      endcase
    end
  end

  // FALLING-EDGE RELEASE
  // Only the release moves: a select still opens on the rising edge that
  // sees LO. late and dly are set a cycle before the release and held until
  // the next precharge ends, so neither changes while a select is high.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_s_half <= 1'b0;
      sel_r_half <= 1'b0;
    end else begin
      sel_s_half <= sel_s_q;
      sel_r_half <= sel_r_q;
    end
  end

  assign sel_s = sel_s_q & (sel_s_half | ~late);
  assign sel_r = sel_r_q & (sel_r_half | ~late);

endmodule
