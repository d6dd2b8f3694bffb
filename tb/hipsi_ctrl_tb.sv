// Controller bench against a reference model

`timescale 1ns / 1ps

module hipsi_ctrl_tb;

  localparam realtime TICK        = 1017.253;
  localparam int      CYCLE_LIMIT = 700000;
  localparam int      CONTROLS    = 25;
  localparam int      RULES       = 11;
  localparam logic [15:0] SEED    = 16'hACE1;

  typedef struct packed {
    logic chop, orst_n, short_n, conn, irst_n;
    logic p11, p12, p21, p22, p1, p2, p31, p32, pdp, pdn, latch;
    logic g64, byp, mon, zero, bs, drdy;
    logic rrl_az, rrl_smp, rrl_lat;
  } controls_t;

  typedef enum {ZEROS, ONES, ALTERNATE, RANDOM} pattern_t;
  typedef enum {OFF, OPENING, HOLDING, SEARCHING, RELEASING, CONVERTING} step_t;

  // Keep the names in the order of the fields of controls_t.
  string control_names [CONTROLS] = '{
    "chop", "orst_n", "short_n", "conn", "irst_n",
    "p11", "p12", "p21", "p22", "p1", "p2", "p31", "p32", "pdp", "pdn", "latch",
    "g64", "byp", "mon", "zero", "bs", "drdy", "rrl_az", "rrl_smp", "rrl_lat"
  };

  string rule_names [RULES] = '{
    "gap between P11 and P12", "gap between P1 and P2", "gap between P21 and P22",
    "gap between P21 and P11", "gap between P22 and P12", "gap between P31 and P32",
    "gap between PDP and PDN", "CDAC driven exactly during P2", "LATCH inside P1",
    "CHOP edge outside P11 and P12", "gap between the input switches and the input short"
  };

  // pins
  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        en    = 1'b1;
  logic        gain  = 1'b0;
  logic [1:0]  mode  = 2'b00;
  logic [1:0]  len   = 2'b00;
  logic        cmp   = 1'b0;
  logic        rrl_cmp = 1'b0;

  logic        chop, orst_n, short_n, conn, irst_n;
  logic        p11, p12, p21, p22, p1, p2, p31, p32, pdp, pdn, latch;
  logic        g64, byp, mon, zero, bs, drdy;
  logic        rrl_az, rrl_smp, rrl_lat, dac_neg;
  logic [4:0]  dac_mag;
  logic [23:0] code;
  controls_t   actual;

  hipsi_ctrl dut (.*);

  assign actual = {chop, orst_n, short_n, conn, irst_n, p11, p12, p21, p22, p1, p2, p31, p32,
                   pdp, pdn, latch, g64, byp, mon, zero, bs, drdy, rrl_az, rrl_smp, rrl_lat};

  always #(TICK / 2) clk = !clk;

  // check bookkeeping
  int                checks   = 0;
  int                failures = 0;
  string             case_name = "start";
  bit [CONTROLS-1:0] control_failed;
  bit                code_failed;
  bit                dac_failed;
  bit [RULES-1:0]    rule_failed;

  function automatic void fail(input string reason);
    failures++;
    $display("FAIL %0.1f ns %s: %s", $realtime, case_name, reason);
  endfunction

  function automatic void check(input bit ok, input string reason);
    checks++;
    if (!ok) fail(reason);
  endfunction

  // Count every output and rule once a case, and report only its first disagreement.
  task automatic begin_case(input string name);
    case_name      = name;
    control_failed = '0;
    code_failed    = 1'b0;
    dac_failed     = 1'b0;
    rule_failed    = '0;
    $display("case: %s", name);
  endtask

  task automatic end_case();
    checks += CONTROLS + 1 + RULES;
  endtask

  // reference model state
  controls_t   expected;
  logic [23:0] expected_code;
  int          cycle = 0;
  int          synchroniser;
  logic [5:0]  stage1, stage2;
  int          tick;
  step_t       step;
  logic [4:0]  latched;
  bit          after_result;
  int          hold_left;
  int          hold_began;
  int          hold_frames;
  int          position;
  int          length;
  longint      count;
  bit          searched;
  int          search_frame;
  int          expected_dac;
  bit          dac_sign;
  bit          decision_due;
  bit          decision_search;
  int          decision_frame;
  bit          track_due;
  bit          track_up;
  bit          fresh_search = 1'b0;

  // Tick t is the clock period after the edge that registers the phases of t, so a phase that rises at
  // tick 'from' and falls at tick 'to' is high from the start of 'from' to the end of 'to'.
  function automatic bit window(input int at, input int from, input int to);
    if (from <= to) return at >= from && at <= to;
    return at >= from || at <= to;
  endfunction

  // phases of each tick, from the timing table
  controls_t timing [32];
  controls_t phases = '0;

  initial
    for (int at = 0; at < 32; at++) begin
      controls_t row;

      row       = '0;
      row.chop  = window(at, 16, 31);
      row.p11   = window(at, 1, 15);
      row.p12   = window(at, 17, 31);
      row.p22   = window(at, 1, 7);
      row.p21   = window(at, 17, 23);
      row.p2    = window(at, 1, 7) || window(at, 17, 23);
      row.p1    = window(at, 9, 15) || window(at, 25, 31);
      row.p31   = window(at, 9, 23);
      row.p32   = window(at, 25, 7);
      row.latch = window(at, 14, 15) || window(at, 30, 31);
      timing[at] = row;
      phases    |= row;
    end

  task automatic model_clear();
    expected      = '0;
    expected_code = '0;
    synchroniser  = 0;
    stage1        = '0;
    stage2        = '0;
    tick          = 0;
    step          = OFF;
    latched       = '0;
    after_result  = 1'b0;
    searched      = 1'b0;
    expected_dac  = 0;
    dac_sign      = 1'b0;
    decision_due  = 1'b0;
    track_due     = 1'b0;
  endtask

  task automatic begin_hold(input int frames);
    step        = HOLDING;
    hold_left   = (tick == 0 ? 0 : 32 - tick) + 32 * frames;
    hold_began  = cycle;
    hold_frames = frames;
    {expected.orst_n, expected.short_n, expected.conn, expected.irst_n} = '0;
    expected.g64 = latched[4];
    expected.byp = latched[3:2] == 2'b10;
    expected.mon = latched[3:2] == 2'b11;
    expected.zero = latched[3:2] == 2'b01;
  endtask

  // The CoI weighs decision j of N by N - j + 1.
  task automatic decide();
    count += cmp * (length - position / 16);
  endtask

  task automatic model_edge();
    logic [5:0] seen;
    logic       decision_before;
    logic       inputs_open;
    logic       conn_before;
    logic       short_n_before;
    bit         running;
    step_t      step_before;
    int         frame_before;
    bit         restarted;
    bit         entered_hold;
    bit         began_search;
    bit         rrl_frame;
    int         magnitude;
    int         trial_bit;

    // delay the pins by the two-flop synchroniser
    seen   = stage2;
    stage2 = stage1;
    stage1 = {en, gain, mode, len};

    tick            = (tick + 1) % 32;
    decision_before = expected.bs;
    conn_before     = expected.conn;
    short_n_before  = expected.short_n;
    expected.drdy   = 1'b0;
    step_before     = step;
    frame_before    = search_frame;
    restarted       = 1'b0;
    entered_hold    = 1'b0;
    began_search    = 1'b0;

    // follow the sequence
    if (step == OFF) begin
      if (seen[5] && tick == 0) begin
        latched      = seen[4:0];
        after_result = 1'b0;
        begin_hold(2);
      end
    end else if (step == OPENING) begin
      if (!seen[5]) begin
        step = OFF;
      end else begin
        begin_hold(after_result ? 1 : 2);
        entered_hold = 1'b1;
      end
    end else if (!seen[5] || seen[4:0] != latched) begin
      restarted     = 1'b1;
      // Open the input switches one tick ahead of the resets, as at the end of a conversion.
      latched       = seen[4:0];
      after_result  = 1'b0;
      step          = OPENING;
      expected.conn = 1'b0;
    end else begin
      case (step)
        HOLDING: begin
          hold_left -= 1;
          if (hold_left == 0 && searched) begin
            step = RELEASING;
          end else if (hold_left == 0) begin
            step         = SEARCHING;
            search_frame = 0;
            began_search = 1'b1;
          end
        end
        // Search six frames, then hold the reset for one frame before the release.
        SEARCHING:
          if (tick == 0) begin
            if (search_frame == 5) begin
              begin_hold(1);
              searched     = 1'b1;
              fresh_search = 1'b1;
            end else begin
              search_frame += 1;
            end
          end
        RELEASING:
          if (tick == 0) begin
            step     = CONVERTING;
            position = 0;
            length   = 64 << (2 * latched[1:0]);
            count    = 0;
            decide();
          end
        CONVERTING: begin
          position += 1;
          if (position % 16 == 0 && position / 16 < length) decide();
          // Publish the result at tick 24, the first tick after the last integration.
          if (position == 16 * (length - 1) + 8) begin
            expected.drdy = 1'b1;
            expected_code = count;
            step          = OPENING;
            after_result  = 1'b1;
            expected.conn = 1'b0;
          end
        end
        default: ;
      endcase
    end

    // drive the analog resets
    inputs_open = latched[3:2] != 2'b01;
    case (step)
      OFF: begin
        {expected.orst_n, expected.short_n, expected.conn, expected.irst_n} = '0;
        {expected.g64, expected.byp, expected.mon, expected.zero} = '0;
        expected_code = '0;
      end
      HOLDING:
        {expected.orst_n, expected.short_n, expected.conn, expected.irst_n} = '0;
      SEARCHING: begin
        expected.orst_n  = tick >= 2;
        expected.short_n = inputs_open && tick >= 2;
        expected.conn    = inputs_open && tick >= 3;
        expected.irst_n  = 1'b0;
      end
      RELEASING: begin
        expected.orst_n  = 1'b1;
        expected.short_n = inputs_open && tick >= 1;
        expected.conn    = inputs_open && tick >= 2;
        expected.irst_n  = !window(tick, 25, 31);
      end
      CONVERTING: begin
        expected.orst_n  = 1'b1;
        expected.short_n = inputs_open;
        expected.conn    = inputs_open;
        expected.irst_n  = 1'b1;
      end
      default: ;
    endcase

    // The short closes only a tick after the input switches open, and the reverse.
    expected.short_n = expected.short_n || conn_before;
    expected.conn    = expected.conn && short_n_before;

    // take the phases of this tick
    running      = step != OFF;
    expected     = (expected & ~phases) | (running ? timing[tick] : '0);
    expected.pdp = expected.p2 && decision_before;
    expected.pdn = expected.p2 && !decision_before;

    // take the decision at the end of each latch phase
    if (!running)                     expected.bs = 1'b0;
    else if (tick == 0 || tick == 16) expected.bs = cmp;

    // ripple comparator phases of the search and release frames
    rrl_frame        = step == SEARCHING || step == RELEASING;
    expected.rrl_az  = rrl_frame && window(tick, 9, 14);
    expected.rrl_smp = rrl_frame && window(tick, 9, 30);
    expected.rrl_lat = tick == 0 && !restarted && (step_before == SEARCHING || step_before == RELEASING);

    // ripple DAC code: search, then one step a reset sequence
    magnitude = expected_dac < 0 ? -expected_dac : expected_dac;
    trial_bit = 16 >> (decision_frame - 1);
    if (step == OFF) searched = 1'b0;
    if (step == OFF || began_search) begin
      expected_dac = 0;
      dac_sign     = 1'b0;
      track_due    = 1'b0;
    end else if (decision_due && tick == 1 && decision_search && decision_frame == 0) begin
      dac_sign     = rrl_cmp;
      expected_dac = rrl_cmp ? 16 : -16;
    end else if (decision_due && tick == 1 && decision_search) begin
      if (rrl_cmp != dac_sign) magnitude -= trial_bit;
      if (decision_frame != 5) magnitude += trial_bit / 2;
      expected_dac = dac_sign ? magnitude : -magnitude;
    end else if (decision_due && tick == 1) begin
      track_due = 1'b1;
      track_up  = rrl_cmp;
    end else if (track_due && entered_hold) begin
      track_due = 1'b0;
      if (track_up && expected_dac != 31)        expected_dac += 1;
      else if (!track_up && expected_dac != -31) expected_dac -= 1;
    end

    if (expected.rrl_lat) begin
      decision_due    = 1'b1;
      decision_search = step_before == SEARCHING;
      decision_frame  = frame_before;
    end else if (tick == 1 || step == OFF) begin
      decision_due = 1'b0;
    end
  endtask

  // Run the model on the edges the controller sees, two edges after RST_N rises.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      model_clear();
    end else begin
      cycle += 1;
      if (synchroniser < 2) synchroniser += 1;
      else                  model_edge();
    end

  // signed ripple DAC code from its sign and magnitude outputs
  function automatic int dac_value();
    if ((^{dac_neg, dac_mag}) === 1'bx) return 99;
    return dac_neg ? -int'(dac_mag) : int'(dac_mag);
  endfunction

  // The ripple comparator stand-in asks for a larger code while the code lies below a known threshold.
  real rrl_threshold = 5.5;

  always @(negedge clk)
    if (rrl_lat === 1'b1) rrl_cmp <= dac_value() < rrl_threshold;

  // The search ends on the code nearest the threshold towards zero, and tracking keeps it on either side.
  function automatic bit dac_settled(input bit fresh);
    int value;
    int low;
    int high;

    value = dac_value();
    low   = int'($floor(rrl_threshold));
    high  = int'($ceil(rrl_threshold));
    if (rrl_threshold >= 31.0)  return value == 31;
    if (rrl_threshold <= -31.0) return value == -31;
    if (fresh)                  return value == (rrl_threshold > 0.0 ? low : high);
    return value == low || value == high;
  endfunction

  // comparator
  pattern_t    pattern = ZEROS;
  logic [15:0] lfsr    = SEED;
  logic        latch_before = 1'b0;

  task automatic set_pattern(input pattern_t next);
    pattern = next;
    lfsr    = SEED;
  endtask

  // Give a new decision at the start of each latch phase, so cmp is steady when the controller takes it.
  always @(negedge clk) begin
    if (latch === 1'b1 && latch_before !== 1'b1)
      case (pattern)
        ZEROS:     cmp <= 1'b0;
        ONES:      cmp <= 1'b1;
        ALTERNATE: cmp <= !cmp;
        RANDOM: begin
          lfsr = {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hB400 : 16'h0000);
          cmp <= lfsr[0];
        end
      endcase
    latch_before = latch;
  end

  // checker state
  controls_t   previous     = '0;
  logic        rst_n_before = 1'b0;
  int          release_cycle = -1;
  logic [31:0] release_irst, release_short, release_conn;
  bit          inputs_touched = 1'b0;
  int          connected = 0;

  task automatic compare();
    if (actual === expected && code === expected_code && dac_value() === expected_dac) return;
    if (dac_value() !== expected_dac && !dac_failed) begin
      dac_failed = 1'b1;
      fail($sformatf("ripple DAC code is %0d at tick %0d, reference %0d", dac_value(), tick, expected_dac));
    end
    for (int index = 0; index < CONTROLS; index++)
      if (actual[CONTROLS - 1 - index] !== expected[CONTROLS - 1 - index] && !control_failed[index]) begin
        control_failed[index] = 1'b1;
        fail($sformatf("%s is %b at tick %0d, reference %b", control_names[index],
                       actual[CONTROLS - 1 - index], tick, expected[CONTROLS - 1 - index]));
      end
    if (code !== expected_code && !code_failed) begin
      code_failed = 1'b1;
      fail($sformatf("CODE is %0d at tick %0d, reference %0d", code, tick, expected_code));
    end
  endtask

  // Two phases keep a gap of at least one tick when they are never high on either side of the same edge.
  task automatic check_rules();
    controls_t      either;
    bit [RULES-1:0] broken;

    either      = actual | previous;
    broken[0]   = either.p11 && either.p12;
    broken[1]   = either.p1 && either.p2;
    broken[2]   = either.p21 && either.p22;
    broken[3]   = either.p21 && either.p11;
    broken[4]   = either.p22 && either.p12;
    broken[5]   = either.p31 && either.p32;
    broken[6]   = either.pdp && either.pdn;
    broken[7]   = (actual.pdp || actual.pdn) != actual.p2;
    broken[8]   = actual.latch && !actual.p1;
    broken[9]   = actual.chop != previous.chop && (actual.p11 || actual.p12);
    broken[10]  = either.conn && !(actual.short_n && previous.short_n);
    broken     &= ~rule_failed;
    if (broken == '0) return;

    for (int index = 0; index < RULES; index++)
      if (broken[index]) begin
        rule_failed[index] = 1'b1;
        fail($sformatf("%s broken at tick %0d", rule_names[index], tick));
      end
  endtask

  // Follow each release of the OTA reset through its frame and the first integration.
  task automatic check_sequence();
    int offset;
    bit inputs_open;

    inputs_open = mode != 2'b01;
    if (!actual.orst_n && previous.orst_n) inputs_touched = 1'b0;
    inputs_touched |= actual.short_n || actual.conn;

    // Each ripple comparator sample of a search or release frame comes 12 ticks or more after the inputs connect,
    // and the inputs stay connected through the tick after it.
    if ((step == SEARCHING || step == RELEASING) && latched[3:2] != 2'b01) begin
      if (previous.rrl_az && !actual.rrl_az)
        check(actual.conn && connected >= 12,
              $sformatf("first ripple comparator sample %0d ticks after the inputs connected, inputs %s after it",
                        connected, actual.conn ? "connected" : "open"));
      if (previous.rrl_smp && !actual.rrl_smp)
        check(actual.conn && connected >= 12,
              $sformatf("second ripple comparator sample %0d ticks after the inputs connected, inputs %s after it",
                        connected, actual.conn ? "connected" : "open"));
    end
    connected = actual.conn ? connected + 1 : 0;

    // Search frames are followed by a frame of reset.
    if (step == SEARCHING) begin
      release_cycle = -1;
      return;
    end

    if (actual.orst_n && !previous.orst_n) begin
      check(tick == 0, $sformatf("OTA reset released at tick %0d", tick));
      check(dac_settled(fresh_search), $sformatf("ripple DAC code %0d at the release with the comparator's threshold at %0.1f%s",
                                                 dac_value(), rrl_threshold, fresh_search ? " after the search" : ""));
      fresh_search = 1'b0;
      check((cycle - hold_began) / 32 == hold_frames,
            $sformatf("reset held %0d ticks, not %0d whole frames", cycle - hold_began, hold_frames));
      release_cycle = cycle;
    end
    if (release_cycle < 0) return;

    offset = cycle - release_cycle;
    if (!actual.orst_n) begin
      release_cycle = -1;
    end else if (offset < 32) begin
      release_irst[offset]  = actual.irst_n;
      release_short[offset] = actual.short_n;
      release_conn[offset]  = actual.conn;
    end else if (offset == 32) begin
      check(release_irst == 32'h01FF_FFFF,
            $sformatf("incremental reset over the release frame is %b, not low at ticks 25 to 31", release_irst));
      check(release_short == (inputs_open ? 32'hFFFF_FFFE : 32'h0),
            $sformatf("input short over the release frame is %b", release_short));
      check(release_conn == (inputs_open ? 32'hFFFF_FFFC : 32'h0),
            $sformatf("input switches over the release frame are %b", release_conn));
    end else begin
      check(actual.p22 && !previous.p22 && actual.irst_n,
            "first integration is not CS2's at tick 1 of the frame after the release");
      release_cycle = -1;
    end
  endtask

  always @(negedge clk) begin
    compare();
    if (rst_n && rst_n_before) begin
      check_rules();
      check_sequence();
    end else begin
      release_cycle = -1;
    end
    previous     = actual;
    rst_n_before = rst_n;
  end

  // Stop a bench that hangs.
  int elapsed = 0;

  always @(posedge clk) begin
    elapsed += 1;
    if (elapsed > CYCLE_LIMIT) $fatal(1, "hipsi_ctrl_tb: no end after %0d ticks", CYCLE_LIMIT);
  end

  // stimulus
  task automatic cycles(input int ticks);
    repeat (ticks) @(posedge clk);
    #(TICK / 4);
  endtask

  function automatic int limit(input int integrations);
    return 16 * integrations + 600;
  endfunction

  task automatic check_result();
    int integrations;

    integrations = 64 << (2 * len);
    if (pattern == ZEROS) check(code === 0, $sformatf("all-zero decisions gave D = %0d", code));
    if (pattern == ONES)
      check(code === integrations * (integrations + 1) / 2,
            $sformatf("all-one decisions gave D = %0d at N = %0d", code, integrations));
    check(g64 === gain, $sformatf("G64 is %b with GAIN %b", g64, gain));
    check(byp === (mode == 2'b10), $sformatf("BYP is %b in MODE %b", byp, mode));
    check(mon === (mode == 2'b11), $sformatf("MON is %b in MODE %b", mon, mode));
    if (mode == 2'b01) check(!inputs_touched, "input short or input switches opened in MODE 01");
  endtask

  task automatic await_results(input int wanted, input int ticks);
    int results;
    int waited;

    results = 0;
    waited  = 0;
    while (results < wanted && waited < ticks) begin
      @(negedge clk);
      waited += 1;
      if (drdy === 1'b1) begin
        results += 1;
        check_result();
      end
    end
    check(results == wanted, $sformatf("%0d of %0d results within %0d ticks", results, wanted, ticks));
  endtask

  task automatic await_release();
    logic was;
    int   waited;

    waited = 0;
    @(negedge clk);
    do begin
      was = orst_n;
      @(negedge clk);
      waited += 1;
    end while (!(orst_n === 1'b1 && was === 1'b0 && step == RELEASING) && waited < 400);
    check(waited < 400, "no release of the OTA reset within 400 ticks");
  endtask

  // Set a pin so that the controller sees it at the given tick, three edges later.
  task automatic await_tick(input int wanted);
    do cycles(1); while (tick != (wanted + 29) % 32);
  endtask

  task automatic change_during_conversion(input string name, input logic new_gain,
                                          input logic [1:0] new_mode, input logic [1:0] new_len,
                                          input pattern_t next, input int after_release);
    begin_case(name);
    set_pattern(next);
    await_release();
    cycles(after_release);
    gain = new_gain;
    mode = new_mode;
    len  = new_len;
    await_results(1, limit(64 << (2 * new_len)) + 200);
    end_case();
  endtask

  task automatic restart_enable(input string name, input int off_at, input int start_at,
                                input logic new_gain, input logic [1:0] new_len, input real threshold);
    begin_case(name);
    set_pattern(ONES);
    await_release();
    cycles(off_at);
    en = 1'b0;
    cycles(12);
    gain          = new_gain;
    len           = new_len;
    rrl_threshold = threshold;
    cycles(12);
    check(actual === '0 && code === '0 && dac_value() == 0,
          $sformatf("outputs %b, CODE %0d, ripple DAC %0d with EN low", actual, code, dac_value()));
    await_tick(start_at);
    en = 1'b1;
    await_results(1, limit(64 << (2 * len)) + 100);
    end_case();
  endtask

  // A new setting during the search after EN starts the search again from a cleared code.
  task automatic change_during_search(input string name, input logic new_gain, input logic [1:0] new_mode,
                                      input logic [1:0] new_len, input int frame, input real threshold);
    int waited;

    begin_case(name);
    set_pattern(ONES);
    await_release();
    cycles(32 + 100);
    en = 1'b0;
    cycles(24);
    rrl_threshold = threshold;
    en     = 1'b1;
    waited = 0;
    do begin
      cycles(1);
      waited += 1;
    end while (!(step == SEARCHING && search_frame == frame && tick == 20) && waited < 400);
    check(waited < 400, $sformatf("search frame %0d not reached within 400 ticks", frame));
    gain = new_gain;
    mode = new_mode;
    len  = new_len;
    await_results(1, limit(64 << (2 * new_len)) + 400);
    end_case();
  endtask

  initial begin
    $display("hipsi_ctrl_tb: hipsi_ctrl against its reference model");

    // release RST_N with EN high
    begin_case("power-up with EN high");
    cycles(8);
    rst_n = 1'b1;
    await_results(1, limit(64));
    end_case();

    // every length with every decision pattern
    for (int setting = 0; setting < 4; setting++) begin
      begin_case($sformatf("conversions at N = %0d", 64 << (2 * setting)));
      cycles(1);
      len = setting;
      for (int kind = ZEROS; kind <= RANDOM; kind++) begin
        set_pattern(pattern_t'(kind));
        await_results(1, limit(64 << (2 * setting)) + 100);
      end
      end_case();
    end

    // restart on a new setting in the middle of a conversion
    change_during_conversion("LEN 11 to 00 during a conversion", 1'b0, 2'b00, 2'b00, ONES, 3032);
    change_during_conversion("LEN 00 to 01 during a conversion", 1'b0, 2'b00, 2'b01, ONES, 432);
    change_during_conversion("LEN 01 to 00 during a conversion", 1'b0, 2'b00, 2'b00, RANDOM, 1532);
    change_during_conversion("GAIN 0 to 1 during a conversion", 1'b1, 2'b00, 2'b00, ALTERNATE, 532);
    change_during_conversion("GAIN 1 to 0 during a conversion", 1'b0, 2'b00, 2'b00, ONES, 365);
    change_during_conversion("MODE 00 to 10 during a conversion", 1'b0, 2'b10, 2'b00, RANDOM, 652);
    change_during_conversion("MODE 10 to 00 during a conversion", 1'b0, 2'b00, 2'b00, ONES, 49);
    change_during_conversion("MODE 00 to 11 at gain 64", 1'b1, 2'b11, 2'b00, ZEROS, 282);
    change_during_conversion("MODE 11 to 01 during a conversion", 1'b1, 2'b01, 2'b00, ONES, 832);
    change_during_conversion("MODE 01 to 00 during a conversion", 1'b0, 2'b00, 2'b00, ALTERNATE, 96);

    // restart on a new setting during the reset and the release frame
    change_during_conversion("LEN 00 to 01 in the release frame", 1'b0, 2'b00, 2'b01, ONES, 12);

    begin_case("GAIN 0 to 1 in the reset hold after a result");
    set_pattern(ONES);
    cycles(10);
    gain = 1'b1;
    await_results(1, limit(256) + 100);
    end_case();

    // second conversion of a setting after its reset of one frame
    begin_case("conversion after a result at gain 64, N = 256");
    set_pattern(RANDOM);
    await_results(1, limit(256));
    end_case();

    // disable and enable again, with the start at several ticks
    restart_enable("EN low during a conversion, start at tick 0", 32 + 3000, 0, 1'b0, 2'b00, -20.5);
    restart_enable("EN low during a conversion, start at tick 9", 32 + 700, 9, 1'b0, 2'b00, 40.0);
    restart_enable("EN low in the release frame, GAIN and LEN set while low", 5, 16, 1'b1, 2'b01, -0.5);
    restart_enable("EN low during a conversion, start at tick 21", 32 + 90, 21, 1'b0, 2'b00, 13.5);
    restart_enable("EN low during a conversion, below the DAC's range", 32 + 300, 3, 1'b0, 2'b00, -45.0);

    // restart during the search
    change_during_search("GAIN 0 to 1 in the third search frame", 1'b1, 2'b00, 2'b00, 2, 9.5);
    change_during_search("LEN 00 to 01 in the last search frame", 1'b1, 2'b00, 2'b01, 5, -3.5);
    change_during_search("MODE 00 to 01 in the first search frame", 1'b1, 2'b01, 2'b00, 0, 21.5);
    change_during_search("MODE 01 to 00 in the second search frame", 1'b0, 2'b00, 2'b00, 1, -12.5);

    // reset during a conversion
    begin_case("RST_N low during a conversion");
    set_pattern(ALTERNATE);
    await_release();
    cycles(32 + 450);
    rst_n         = 1'b0;
    rrl_threshold = -7.5;
    cycles(3);
    check(actual === '0 && code === '0 && dac_value() == 0,
          $sformatf("outputs %b, CODE %0d, ripple DAC %0d with RST_N low", actual, code, dac_value()));
    rst_n = 1'b1;
    await_results(1, limit(64 << (2 * len)) + 100);
    end_case();

    $display("checks = %0d failures = %0d", checks, failures);
    $display("end of hipsi_ctrl_tb");
    $finish;
  end

endmodule
