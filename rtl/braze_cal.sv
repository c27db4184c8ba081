// Calibration sequencer and trim search for the Braze reference.
module braze_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       por,
  input  logic       ok,
  input  logic       cmp,
  output logic       hold,
  output logic       short,
  output logic       cal,
  output logic       rst,
  output logic       s,
  output logic       h,
  output logic [4:0] m,
  output logic       ready,
  output logic [5:0] code
);

  // STATES
  typedef enum logic [2:0] {
    WAIT_OK,
    SETTLE,
    PART,
    TRIAL,
    CLOSE,
    FINISH,
    DONE
  } state_t;

  localparam logic [2:0] SIGN_TRIAL  = 3'd0;
  localparam logic [2:0] LAST_BIT    = 3'd5;
  localparam logic [2:0] ROUND_TRIAL = 3'd6;

  // RESET AND SYNCHRONISERS
  logic reset_meta, reset_n;
  logic ok_meta, ok_sync;
  logic cmp_meta, cmp_sync;

  wire enabled = en & por;

  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ok_meta  <= 1'b0;
      ok_sync  <= 1'b0;
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      ok_meta  <= ok;
      ok_sync  <= ok_meta;
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // OUTPUT REGISTERS
  logic       hold_q, short_q, cal_q, rst_q, s_q, h_q, ready_q;
  logic [4:0] m_q;

  // TRIAL TIMING
  // A slot is one reset clock, one or two resolving clocks and two more clocks for cmp to
  // cross the synchroniser, so the decision at the end of the slot uses cmp as it stood
  // at the end of the last resolving clock.
  state_t     state;
  logic [3:0] count;     // wait clocks left
  logic [2:0] trial;     // 0 sign, 1 to 5 m4 to m0, 6 rounding
  logic [2:0] phase;     // clock within the slot

  wire [2:0] last_phase = (trial >= 3'd4) ? 3'd4 : 3'd3;
  wire       keep       = (cmp_sync == s_q);
  wire [2:0] bit_index  = LAST_BIT - trial;

  // SEARCH STEP
  logic [4:0] m_next;

  always_comb begin
    m_next = m_q;
    if (trial == SIGN_TRIAL) begin
      m_next[4] = 1'b1;
    end else if (trial != ROUND_TRIAL) begin
      if (!keep)
        m_next[bit_index] = 1'b0;
      if (trial != LAST_BIT)
        m_next[bit_index - 3'd1] = 1'b1;
    end else if (keep && m_q != 5'd31) begin
      m_next = m_q + 5'd1;
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state   <= WAIT_OK;
      count   <= 4'd0;
      trial   <= 3'd0;
      phase   <= 3'd0;
      hold_q  <= 1'b0;
      short_q <= 1'b0;
      cal_q   <= 1'b0;
      rst_q   <= 1'b0;
      s_q     <= 1'b0;
      h_q     <= 1'b0;
      m_q     <= 5'd0;
      ready_q <= 1'b0;
    end else begin
      rst_q   <= 1'b0;
      case (state)
        WAIT_OK:
          if (ok_sync) begin
            state   <= SETTLE;
            count   <= 4'd6;
          end

        // cal parts the second stage a clock before hold opens, so out stays at vg
        SETTLE:
          if (!ok_sync) begin
            state   <= WAIT_OK;
          end else if (count == 4'd0) begin
            state   <= PART;
            cal_q   <= 1'b1;
          end else begin
            count   <= count - 4'd1;
          end

        PART: begin
          state   <= TRIAL;
          hold_q  <= 1'b1;
          short_q <= 1'b1;
          rst_q   <= 1'b1;
          trial   <= SIGN_TRIAL;
          phase   <= 3'd0;
        end

        TRIAL:
          if (phase != last_phase) begin
            phase   <= phase + 3'd1;
          end else begin
            phase   <= 3'd0;
            m_q     <= m_next;
            if (trial == SIGN_TRIAL)
              s_q     <= cmp_sync;
            if (trial == LAST_BIT)
              h_q     <= 1'b1;
            if (trial == ROUND_TRIAL) begin
              state   <= CLOSE;
              h_q     <= 1'b0;
              short_q <= 1'b0;
              rst_q   <= 1'b1;
            end else begin
              trial   <= trial + 3'd1;
              rst_q   <= 1'b1;
            end
          end

        // The first stage sits at its balance point on the real inputs while rst is high, so
        // reconnecting the second stage as rst falls moves out by little more than its own offset.
        CLOSE: begin
          state   <= FINISH;
          cal_q   <= 1'b0;
          hold_q  <= 1'b0;
          count   <= 4'd11;
        end

        FINISH:
          if (count == 4'd0) begin
            state   <= DONE;
            ready_q <= 1'b1;
          end else begin
            count   <= count - 4'd1;
          end

        default: state <= DONE;
      endcase
    end
  end

  assign hold  = hold_q;
  assign short = short_q;
  assign cal   = cal_q;
  assign rst   = rst_q;
  assign s     = s_q;
  assign h     = h_q;
  assign m     = m_q;
  assign ready = ready_q;
  assign code  = {s_q, m_q};

endmodule
