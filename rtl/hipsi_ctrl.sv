// Conversion controller

module hipsi_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        gain,
  input  logic [1:0]  mode,
  input  logic [1:0]  len,
  input  logic        cmp,
  input  logic        rrl_cmp,
  output logic        chop,
  output logic        orst_n,
  output logic        short_n,
  output logic        conn,
  output logic        irst_n,
  output logic        p11,
  output logic        p12,
  output logic        p21,
  output logic        p22,
  output logic        p1,
  output logic        p2,
  output logic        p31,
  output logic        p32,
  output logic        pdp,
  output logic        pdn,
  output logic        latch,
  output logic        g64,
  output logic        byp,
  output logic        mon,
  output logic        zero,
  output logic        bs,
  output logic        drdy,
  output logic        rrl_az,
  output logic        rrl_smp,
  output logic        rrl_lat,
  output logic        dac_neg,
  output logic [4:0]  dac_mag,
  output logic [23:0] code
);

  // IDLE must stay the all-zero encoding, because Verilator starts every register at zero.
  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    ENTER   = 3'd1,
    HOLD    = 3'd2,
    RELEASE = 3'd3,
    CONVERT = 3'd4,
    SEARCH  = 3'd5
  } state_t;

  localparam logic [1:0] MODE_SHORTED = 2'b01;
  localparam logic [1:0] MODE_BYPASS  = 2'b10;
  localparam logic [1:0] MODE_MONITOR = 2'b11;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // pin synchronisers
  logic [5:0] pins_meta;
  logic [5:0] pins;
  logic       enabled;
  logic [4:0] settings;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pins_meta <= '0;
      pins      <= '0;
    end else begin
      pins_meta <= {en, gain, mode, len};
      pins      <= pins_meta;
    end

  assign enabled  = pins[5];
  assign settings = pins[4:0];

  // tick counter
  logic [4:0] tick;
  logic [4:0] next_tick;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) tick <= '0;
    else          tick <= next_tick;

  assign next_tick = tick + 5'd1;

  // sequence state
  state_t      state;
  state_t      next_state;
  logic [4:0]  settings_held;
  logic [4:0]  next_settings;
  logic [1:0]  frames_left;
  logic [1:0]  next_frames_left;
  logic        short_hold;
  logic        next_short_hold;
  logic        searched;
  logic        next_searched;
  logic [2:0]  search_step;
  logic [2:0]  next_search_step;
  logic [12:0] decisions;
  logic [12:0] length;
  logic        decision_edge;
  logic        restart;
  logic        done;

  assign length        = 13'd64 << {settings_held[1:0], 1'b0};
  assign decision_edge = (next_tick == 5'd0) || (next_tick == 5'd16);
  assign restart       = (state != IDLE) && (state != ENTER) && (!enabled || settings != settings_held);
  assign done          = (state == CONVERT) && (next_tick == 5'd24) && (decisions == length) && !restart;

  // choose the next state
  always_comb begin
    next_state       = state;
    next_settings    = settings_held;
    next_frames_left = frames_left;
    next_short_hold  = short_hold;
    next_searched    = searched;
    next_search_step = search_step;

    case (state)
      // Start at a frame boundary, because a start in ticks 17 to 31 would raise CHOP with P12.
      IDLE:
        if (enabled && next_tick == 5'd0) begin
          next_state       = HOLD;
          next_settings    = settings;
          next_frames_left = 2'd2;
        end

      ENTER:
        if (!enabled) begin
          next_state = IDLE;
        end else begin
          next_state       = HOLD;
          next_frames_left = (short_hold ? 2'd1 : 2'd2) + {1'b0, next_tick != 5'd0};
        end

      // Search the ripple DAC's code once after RST_N or EN, before the first release.
      HOLD:
        if (next_tick == 5'd0) begin
          if (frames_left != 2'd1) begin
            next_frames_left = frames_left - 2'd1;
          end else if (searched) begin
            next_state = RELEASE;
          end else begin
            next_state       = SEARCH;
            next_search_step = 3'd0;
          end
        end

      // One frame for the sign and one for each magnitude bit, then one frame of reset before the release.
      SEARCH:
        if (next_tick == 5'd0) begin
          if (search_step == 3'd5) begin
            next_state       = HOLD;
            next_frames_left = 2'd1;
            next_searched    = 1'b1;
          end else begin
            next_search_step = search_step + 3'd1;
          end
        end

      RELEASE:
        if (next_tick == 5'd0) next_state = CONVERT;

      CONVERT:
        if (done) begin
          next_state      = ENTER;
          next_short_hold = 1'b1;
        end

      default:
        next_state = IDLE;
    endcase

    // Restart on a disable or on any change of gain, mode or length.
    if (restart) begin
      next_state      = ENTER;
      next_settings   = settings;
      next_short_hold = 1'b0;
    end

    if (next_state == IDLE) begin
      next_settings = '0;
      next_searched = 1'b0;
    end
  end

  // register the sequence
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      settings_held <= '0;
      frames_left   <= '0;
      short_hold    <= 1'b0;
      searched      <= 1'b0;
      search_step   <= '0;
    end else begin
      state         <= next_state;
      settings_held <= next_settings;
      frames_left   <= next_frames_left;
      short_hold    <= next_short_hold;
      searched      <= next_searched;
      search_step   <= next_search_step;
    end

  // decode the phases one edge ahead
  logic active;
  logic shorted;

  assign active  = (next_state != IDLE);
  assign shorted = (next_settings[3:2] == MODE_SHORTED);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {chop, p11, p12, p21, p22, p1, p2, p31, p32, latch, pdp, pdn} <= '0;
    end else begin
      chop  <= active && next_tick >= 5'd16;
      p11   <= active && next_tick >= 5'd1  && next_tick <= 5'd15;
      p12   <= active && next_tick >= 5'd17;
      p22   <= active && next_tick >= 5'd1  && next_tick <= 5'd7;
      p21   <= active && next_tick >= 5'd17 && next_tick <= 5'd23;
      p2    <= active && next_tick[3:0] >= 4'd1 && next_tick[3:0] <= 4'd7;
      p1    <= active && next_tick[3:0] >= 4'd9;
      p31   <= active && next_tick >= 5'd9  && next_tick <= 5'd23;
      p32   <= active && (next_tick >= 5'd25 || next_tick <= 5'd7);
      latch <= active && next_tick[3:0] >= 4'd14;
      pdp   <= active && next_tick[3:0] >= 4'd1 && next_tick[3:0] <= 4'd7 && bs;
      pdn   <= active && next_tick[3:0] >= 4'd1 && next_tick[3:0] <= 4'd7 && !bs;
    end

  // drive the analog resets
  logic orst_next;
  logic short_next;
  logic conn_next;
  logic irst_next;

  always_comb begin
    {orst_next, short_next, conn_next, irst_next} = '0;
    case (next_state)
      RELEASE: begin
        orst_next  = 1'b1;
        short_next = !shorted && next_tick >= 5'd1;
        conn_next  = !shorted && next_tick >= 5'd2;
        irst_next  = next_tick <= 5'd24;
      end
      CONVERT: begin
        orst_next  = 1'b1;
        short_next = !shorted;
        conn_next  = !shorted;
        irst_next  = 1'b1;
      end
      // Reset the CCIA and tie its inputs on ticks 0 and 1 of each search frame, connect the inputs from tick 3
      // and keep them connected until the frame ends, so that both comparator samples come 12 ticks or more
      // after the connection and the second is taken before the inputs open.
      SEARCH: begin
        orst_next  = next_tick >= 5'd2;
        short_next = !shorted && next_tick >= 5'd2;
        conn_next  = !shorted && next_tick >= 5'd3;
      end
      // Open the input switches one tick before the resets close.
      ENTER: begin
        orst_next  = orst_n;
        short_next = short_n;
        irst_next  = irst_n;
      end
      default: ;
    endcase
  end

  // Close the input short only after the input switches have been open for a tick, and the reverse, so that the
  // bridge is never shorted. After a search frame this moves the short's closing to tick 1.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {orst_n, short_n, conn, irst_n} <= '0;
    end else begin
      orst_n  <= orst_next;
      short_n <= short_next || conn;
      conn    <= conn_next && short_n;
      irst_n  <= irst_next;
    end

  // apply the gain and mode only while the reset is held
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {g64, byp, mon, zero} <= '0;
    end else if (next_state == IDLE) begin
      {g64, byp, mon, zero} <= '0;
    end else if (next_state == HOLD) begin
      g64  <= next_settings[4];
      byp  <= next_settings[3:2] == MODE_BYPASS;
      mon  <= next_settings[3:2] == MODE_MONITOR;
      zero <= next_settings[3:2] == MODE_SHORTED;
    end

  // sample the window ends of each search and release frame on the ripple comparator
  logic rrl_frame;
  logic decision_due;
  logic decision_search;
  logic [2:0] decision_step;

  assign rrl_frame = (next_state == SEARCH) || (next_state == RELEASE);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {rrl_az, rrl_smp, rrl_lat} <= '0;
    end else begin
      rrl_az  <= rrl_frame && next_tick >= 5'd9 && next_tick <= 5'd14;
      rrl_smp <= rrl_frame && next_tick >= 5'd9 && next_tick <= 5'd30;
      rrl_lat <= next_tick == 5'd0 && !restart && (state == SEARCH || state == RELEASE);
    end

  // Remember which frame the comparator decides on, and read it one tick into the next frame, while a search
  // frame's reset still holds the CCIA.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      decision_due    <= 1'b0;
      decision_search <= 1'b0;
      decision_step   <= '0;
    end else if (next_tick == 5'd0 && !restart && (state == SEARCH || state == RELEASE)) begin
      decision_due    <= 1'b1;
      decision_search <= state == SEARCH;
      decision_step   <= search_step;
    end else if (next_tick == 5'd1 || next_state == IDLE) begin
      decision_due    <= 1'b0;
    end

  // keep the ripple DAC's signed code
  logic signed [5:0] dac_code;
  logic signed [5:0] dac_trial;
  logic              dac_sign;
  logic              track_due;
  logic              track_up;
  logic [4:0]        magnitude;
  logic [4:0]        search_bit;

  assign magnitude  = dac_code[5] ? 5'(-dac_code) : 5'(dac_code);
  assign search_bit = 5'd16 >> (decision_step - 3'd1);
  assign dac_neg    = dac_code[5];
  assign dac_mag    = magnitude;

  // Clear a rejected bit and try the next one down, on the sign found in the first frame.
  always_comb begin
    logic [4:0] kept;
    kept = (rrl_cmp == dac_sign) ? magnitude : magnitude & ~search_bit;
    if (decision_step != 3'd5) kept = kept | (search_bit >> 1);
    dac_trial = dac_sign ? 6'(kept) : -6'(kept);
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dac_code  <= '0;
      dac_sign  <= 1'b0;
      track_due <= 1'b0;
      track_up  <= 1'b0;
    end else if (next_state == IDLE || (state == HOLD && next_state == SEARCH)) begin
      dac_code  <= '0;
      dac_sign  <= 1'b0;
      track_due <= 1'b0;
    end else if (decision_due && next_tick == 5'd1 && decision_search && decision_step == 3'd0) begin
      dac_sign <= rrl_cmp;
      dac_code <= rrl_cmp ? 6'sd16 : -6'sd16;
    end else if (decision_due && next_tick == 5'd1 && decision_search) begin
      dac_code <= dac_trial;
    end else if (decision_due && next_tick == 5'd1) begin
      track_due <= 1'b1;
      track_up  <= rrl_cmp;
    end else if (track_due && state == ENTER && next_state == HOLD) begin
      // Step once towards the comparator's sign in each reset sequence after the search.
      track_due <= 1'b0;
      if (track_up && dac_code != 6'sd31)       dac_code <= dac_code + 6'sd1;
      else if (!track_up && dac_code != -6'sd31) dac_code <= dac_code - 6'sd1;
    end

  // take the decision at the end of each latch phase
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                     bs <= 1'b0;
    else if (!active)                 bs <= 1'b0;
    else if (decision_edge)           bs <= cmp;

  // accumulate the cascade of integrators
  logic [12:0] first_sum;
  logic [23:0] second_sum;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      first_sum  <= '0;
      second_sum <= '0;
      decisions  <= '0;
    end else if (state == RELEASE && next_state == CONVERT) begin
      // Count the decision latched at the end of the release frame as the first one.
      first_sum  <= {12'd0, cmp};
      second_sum <= {23'd0, cmp};
      decisions  <= 13'd1;
    end else if (state == CONVERT && next_state == CONVERT && decision_edge && decisions != length) begin
      first_sum  <= first_sum + {12'd0, cmp};
      second_sum <= second_sum + {11'd0, first_sum} + {23'd0, cmp};
      decisions  <= decisions + 13'd1;
    end else if (next_state != CONVERT) begin
      first_sum  <= '0;
      second_sum <= '0;
      decisions  <= '0;
    end

  // publish the result
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code <= '0;
      drdy <= 1'b0;
    end else begin
      drdy <= done;
      if (next_state == IDLE) code <= '0;
      else if (done)          code <= second_sum;
    end

endmodule
