`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime CLOCK = 1000.0;

  // LATCH MODES
  localparam int NORMAL      = 0;
  localparam int NEVER_SET   = 1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       por_n = 1'b1;
  logic       start = 1'b0;
  logic [4:0] code = 5'd0;
  logic       latch_q = 1'b0;
  logic       clock_stopped = 1'b0;
  logic       insert_en = 1'b0;
  logic       above = 1'b0;
  logic       below = 1'b0;
  logic [4:0] code_q;
  logic       cathodic_on, anodic_set, anodic_stop, int_reset, busy, fault, heartbeat;
  logic       mon_en, insert_p, held;

  sequencer dut (
    .clk, .rst_n, .por_n, .start, .code, .latch_q, .clock_stopped, .insert_en, .above, .below,
    .code_q, .cathodic_on, .anodic_set, .anodic_stop, .int_reset, .busy, .fault, .heartbeat,
    .mon_en, .insert_p, .held
  );

  // CLOCK
  bit clock_running = 1'b0;
  always #(CLOCK / 2) if (clock_running) clk = ~clk;

  // WATCHDOG MODEL
  // The flag rises 8 us into a clock stop, the latest that the heartbeat allows, if the integrator
  // reset is open, and falls 50 ns after the reset closes, as the watchdog does through its level
  // shifters.
  localparam realtime WATCHDOG_DELAY = 8000.0;

  task automatic stop_clock(input realtime duration);
    clock_running = 1'b0;
    fork
      begin
        #(WATCHDOG_DELAY);
        if (int_reset === 1'b0) clock_stopped = 1'b1;
      end
    join_none
    #(duration);
    clock_running = 1'b1;
  endtask

  always @(posedge int_reset or negedge por_n) begin
    #50;
    clock_stopped = 1'b0;
  end

  // LATCH MODEL
  // The latch sets after the delays of level_up, latch and level_down. The comparator clears it
  // a chosen time later, and anodic_stop clears it at once.
  int      latch_mode = NORMAL;
  realtime latch_set_delay = 300.0;
  realtime latch_hold = 40000.0;
  realtime latch_stop_delay = 30.0;

  always @(posedge anodic_set)
    fork
      begin
        #(latch_set_delay);
        if (latch_mode != NEVER_SET && !anodic_stop) begin
          latch_q = 1'b1;
          #(latch_hold);
          latch_q = 1'b0;
        end
      end
    join_none

  always @(posedge anodic_stop) begin
    #(latch_stop_delay);
    latch_q = 1'b0;
  end

  // EDGE RECORDS
  realtime release_time, close_time, cathodic_rise, cathodic_fall, set_rise, set_fall;
  realtime stop_rise, stop_fall, busy_rise, busy_fall, fault_rise, fault_fall;
  realtime latch_rise, latch_fall, reset_fall, resume_time;
  int      cathodic_pulses, set_pulses, stop_pulses, release_count;
  logic [4:0] code_at_cathodic_end;

  realtime code_change = -1.0;
  int      code_late_releases = 0;
  always @(code_q) code_change = $realtime;
  always @(negedge int_reset) begin
    release_time = $realtime;
    release_count++;
    if (release_time - code_change < CLOCK) code_late_releases++;
  end
  always @(posedge int_reset) close_time = $realtime;
  always @(posedge cathodic_on) begin cathodic_rise = $realtime; cathodic_pulses++; end
  always @(negedge cathodic_on) begin cathodic_fall = $realtime; code_at_cathodic_end = code_q; end
  always @(posedge anodic_set) begin set_rise = $realtime; set_pulses++; end
  always @(negedge anodic_set) set_fall = $realtime;
  always @(posedge anodic_stop) begin stop_rise = $realtime; stop_pulses++; end
  always @(negedge anodic_stop) stop_fall = $realtime;
  always @(posedge busy) busy_rise = $realtime;
  always @(negedge busy) busy_fall = $realtime;
  always @(posedge fault) fault_rise = $realtime;
  always @(negedge fault) fault_fall = $realtime;
  always @(posedge latch_q) latch_rise = $realtime;
  always @(negedge latch_q) latch_fall = $realtime;
  always @(negedge rst_n) reset_fall = $realtime;

  realtime beat_last = -1.0;
  int      beat_edges = 0;
  int      beat_bad = 0;
  always @(heartbeat) begin
    if (beat_last >= 0.0 && $realtime - beat_last != 4 * CLOCK) beat_bad++;
    beat_last = $realtime;
    beat_edges++;
  end

  // ELECTRODE AND MONITOR MODEL
  // C_H moves by one step at the end of every pulse. The monitor shows both outputs high until it
  // has settled after mon_en, and after a pulse it shows the pulse's own R_S drop until it has
  // recovered, so a capture that comes too early is seen as both high or as a reversal.
  localparam realtime MONITOR_STEP = 20.0;
  localparam real     WINDOW_MV = 12.0;

  real     electrode_mv = 0.0;
  real     step_mv = 0.6;
  realtime settle_time = 11900.0;
  realtime recovery_time = 9900.0;
  bit      both_forced = 1'b0;
  realtime monitor_on = -1.0;
  realtime pulse_end = -1.0e9;
  bit      sinking = 1'b0;  // the pulse of cathodic_on under way belongs to HOLD

  task automatic update_monitor();
    if (mon_en !== 1'b1) begin
      above = 1'b0;
      below = 1'b0;
    end else if (both_forced || $realtime < monitor_on + settle_time) begin
      above = 1'b1;
      below = 1'b1;
    end else if (insert_p === 1'b1 || (!sinking && $realtime < pulse_end + recovery_time)) begin
      above = 1'b1;
      below = 1'b0;
    end else if (sinking && (cathodic_on === 1'b1 || $realtime < pulse_end + recovery_time)) begin
      above = 1'b0;
      below = 1'b1;
    end else begin
      above = electrode_mv > WINDOW_MV;
      below = electrode_mv < -WINDOW_MV;
    end
  endtask

  // The grid is offset from the clock edges, so an update never races a capture
  initial begin
    #7;
    forever begin
      update_monitor();
      #(MONITOR_STEP);
    end
  end

  // HOLD RECORDS
  // Widths and gaps are counted in clocks, so that a clock stop does not change them.
  int      clock_count = 0;
  int      mon_rises, held_rises, held_falls, busy_rises, busy_falls;
  int      source_pulses, sink_pulses, stray_pulses, width_errors, gaps, gap_errors;
  int      pulse_code_errors, hold_releases;
  int      mon_rise_clock, first_pulse_clock, pulse_rise_clock, pulse_fall_clock;
  realtime mon_rise, mon_fall, held_rise, held_fall, pulse_rise, pulse_fall;

  always @(posedge clk) clock_count++;

  always @(posedge mon_en) begin
    monitor_on = $realtime;
    pulse_end = -1.0e9;
    mon_rise = $realtime;
    mon_rise_clock = clock_count;
    first_pulse_clock = -1;
    pulse_fall_clock = -1;
    mon_rises++;
  end
  always @(negedge mon_en) mon_fall = $realtime;
  always @(posedge held) begin held_rise = $realtime; held_rises++; end
  always @(negedge held) begin held_fall = $realtime; held_falls++; end
  always @(posedge busy) busy_rises++;
  always @(negedge busy) busy_falls++;
  always @(negedge int_reset) if (mon_en === 1'b1) hold_releases++;

  task automatic pulse_rose();
    if (mon_en !== 1'b1) stray_pulses++;
    if (first_pulse_clock < 0) first_pulse_clock = clock_count;
    if (pulse_fall_clock >= 0) begin
      gaps++;
      if (clock_count - pulse_fall_clock != 12) gap_errors++;
    end
    if (code_q !== 5'd2) pulse_code_errors++;
    pulse_rise = $realtime;
    pulse_rise_clock = clock_count;
  endtask

  task automatic pulse_fell(input real direction);
    if (clock_count - pulse_rise_clock != 20) width_errors++;
    electrode_mv += direction * step_mv;
    pulse_end = $realtime;
    pulse_fall = $realtime;
    pulse_fall_clock = clock_count;
  endtask

  always @(posedge insert_p) begin
    sinking = 1'b0;
    source_pulses++;
    pulse_rose();
  end
  always @(negedge insert_p) pulse_fell(1.0);
  always @(posedge cathodic_on) begin
    sinking = mon_en === 1'b1;
    if (sinking) begin
      sink_pulses++;
      pulse_rose();
    end
  end
  always @(negedge cathodic_on) if (sinking) pulse_fell(-1.0);

  task automatic clear_hold_records();
    mon_rises = 0; held_rises = 0; held_falls = 0; busy_rises = 0; busy_falls = 0;
    source_pulses = 0; sink_pulses = 0; stray_pulses = 0; width_errors = 0; gaps = 0;
    gap_errors = 0; pulse_code_errors = 0; hold_releases = 0;
    mon_rise_clock = -1; first_pulse_clock = -1; pulse_rise_clock = -1; pulse_fall_clock = -1;
    mon_rise = -1.0; mon_fall = -1.0; held_rise = -1.0; held_fall = -1.0;
    pulse_rise = -1.0; pulse_fall = -1.0;
  endtask

  task automatic clear_records();
    release_time = -1.0; close_time = -1.0; cathodic_rise = -1.0; cathodic_fall = -1.0;
    set_rise = -1.0; set_fall = -1.0; stop_rise = -1.0; stop_fall = -1.0;
    busy_rise = -1.0; busy_fall = -1.0; fault_rise = -1.0; fault_fall = -1.0;
    latch_rise = -1.0; latch_fall = -1.0; reset_fall = -1.0;
    cathodic_pulses = 0; set_pulses = 0; stop_pulses = 0; release_count = 0;
  endtask

  // UNKNOWN OUTPUT MONITOR
  bit por_seen = 1'b0;
  int unknown_events = 0;
  wire [14:0] outputs = {code_q, cathodic_on, anodic_set, anodic_stop, int_reset, busy, fault,
                        heartbeat, mon_en, insert_p, held};

  always @(outputs or posedge clk or negedge clk)
    if (por_seen && $isunknown(outputs)) begin
      unknown_events++;
      $display("unknown output %b at %0t", outputs, $realtime);
    end

  // CHECKS
  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic finish();
    check("no unknown output after por", unknown_events == 0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

  // WATCHDOG
  // A missing output edge would otherwise leave the bench waiting forever.
  initial begin
    #40ms;
    check("bench finished in time", 1'b0);
    finish();
  end

  // STIMULUS HELPERS
  task automatic pulse_start(input logic [4:0] value);
    @(negedge clk);
    code = value;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_idle(input int limit);
    int i;
    for (i = 0; i < limit && busy !== 1'b0; i++) @(posedge clk);
    repeat (3) @(posedge clk);
  endtask

  function automatic bit in_window(input realtime value, input realtime low, input realtime high);
    return value > low && value <= high;
  endfunction

  function automatic bit idle_outputs();
    return busy === 1'b0 && int_reset === 1'b1 && cathodic_on === 1'b0 && anodic_set === 1'b0
      && anodic_stop === 1'b0 && mon_en === 1'b0 && insert_p === 1'b0;
  endfunction

  // Runs one HOLD stage alone from a code-0 START, with C_H starting at the given voltage
  task automatic run_hold(input real start_mv, input real step);
    electrode_mv = start_mv;
    step_mv = step;
    clear_records();
    clear_hold_records();
    pulse_start(5'd0);
    wait_idle(5000);
  endtask

  function automatic bit hold_clean();
    return width_errors == 0 && gap_errors == 0 && pulse_code_errors == 0 && hold_releases == 0
      && stray_pulses == 0 && set_pulses == 0 && stop_pulses == 0 && fault === 1'b0;
  endfunction

  initial begin
    clear_hold_records();

    // POWER-ON RESET WITHOUT CLOCK
    #2000;
    por_n = 1'b0;
    #1;
    por_seen = 1'b1;
    check("por: every output known with no clock", !$isunknown(outputs));
    check("por: safe levels (int_reset high, all else low)",
          idle_outputs() && fault === 1'b0 && code_q === 5'd0 && held === 1'b0);

    // START BEFORE RST_N HAS BEEN SEEN
    #1000;
    por_n = 1'b1;
    clock_running = 1'b1;
    clear_records();
    pulse_start(5'd3);
    repeat (5) @(posedge clk);
    check("por: START ignored until RST_N high has passed the synchroniser", busy_rise < 0.0);

    // NORMAL CYCLE
    clear_records();
    latch_mode = NORMAL;
    latch_set_delay = 300.0;
    latch_hold = 40000.0;
    pulse_start(5'b10110);
    code = 5'b01001;
    wait_idle(400);
    check("normal: busy rises with LOAD, 1 clock before the release",
          release_time - busy_rise == CLOCK && busy_rise > 0.0);
    check("normal: RELEASE lasts 1 clock", cathodic_rise - release_time == CLOCK);
    check("normal: CATHODIC lasts 100 clocks", cathodic_fall - cathodic_rise == 100 * CLOCK);
    check("normal: GAP lasts 10 clocks", set_rise - cathodic_fall == 10 * CLOCK);
    check("normal: anodic_set lasts 1 clock", set_fall - set_rise == CLOCK);
    check("normal: ANODIC ends 2 to 3 clocks after the latch clears",
          in_window(close_time - latch_fall, 2 * CLOCK, 3 * CLOCK));
    check("normal: DONE lasts 2 clocks", busy_fall - close_time == 2 * CLOCK);
    check("R14: code_q set 1 clock before int_reset falls", release_time - code_change == CLOCK);
    check("normal: one pulse of each, no anodic_stop",
          cathodic_pulses == 1 && set_pulses == 1 && stop_pulses == 0 && release_count == 1);
    check("normal: no fault", fault === 1'b0);
    check("code latched at START", code_at_cathodic_end === 5'b10110 && code_q === 5'b10110);

    // HEARTBEAT
    beat_edges = 0;
    beat_bad = 0;
    repeat (64) @(posedge clk);
    check("heartbeat: one edge every 4 clocks", beat_edges == 16 && beat_bad == 0);

    // R1: STALE SYNCHRONISER OUTPUT
    clear_records();
    latch_set_delay = 1700.0;
    latch_hold = 5000.0;
    pulse_start(5'd7);
    wait_idle(400);
    check("R1: late latch (1.7 us) still accepted, no fault", fault === 1'b0 && stop_pulses == 0);
    check("R1: ANODIC does not end before the latch has cleared",
          close_time > latch_fall && latch_fall > 0.0);

    clear_records();
    latch_set_delay = 300.0;
    latch_hold = 1500.0;
    pulse_start(5'd7);
    wait_idle(400);
    check("R1: short anodic phase (1.5 us) ends on the comparator",
          fault === 1'b0 && in_window(close_time - latch_fall, 2 * CLOCK, 3 * CLOCK));

    // LATCH NEVER SET
    clear_records();
    latch_mode = NEVER_SET;
    pulse_start(5'd9);
    wait_idle(400);
    check("never set: FAULT 3 clocks after the anodic_set clock", fault_rise - set_rise == 4 * CLOCK);
    check("never set: one clock of anodic_stop, then DONE",
          stop_pulses == 1 && stop_fall - stop_rise == CLOCK && close_time == stop_fall);
    check("never set: FAULT held in IDLE", fault === 1'b1 && idle_outputs());

    clear_records();
    latch_mode = NORMAL;
    latch_set_delay = 2500.0;
    latch_hold = 20000.0;
    pulse_start(5'd9);
    wait_idle(400);
    check("late latch (2.5 us): FAULT and anodic_stop clears the latch",
          fault === 1'b1 && stop_rise - set_rise == 4 * CLOCK && latch_fall - stop_rise == latch_stop_delay);
    check("late latch (2.5 us): anodic_stop held until the latch is seen low",
          in_window(stop_fall - latch_fall, 2 * CLOCK, 3 * CLOCK) && idle_outputs());
    latch_set_delay = 300.0;

    // RST_N IN DONE
    // A one-clock pulse reaches the state machine only in the first clock of DONE.
    clear_records();
    latch_mode = NEVER_SET;
    pulse_start(5'd2);
    @(posedge anodic_set);
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    wait_idle(400);
    check("reset in DONE: FAULT cleared in DONE",
          fault === 1'b0 && fault_rise > 0.0 && fault_fall - close_time == CLOCK
          && busy_fall - close_time == 2 * CLOCK);
    check("reset in DONE: IDLE afterwards", idle_outputs() && code_q === 5'd0);
    latch_mode = NORMAL;

    // POWER-ON RESET IN CATHODIC WITH THE CLOCK STOPPED
    clear_records();
    pulse_start(5'd11);
    @(posedge cathodic_on);
    repeat (10) @(negedge clk);
    clock_running = 1'b0;
    #3000;
    por_n = 1'b0;
    #1;
    check("por in CATHODIC: outputs safe at once with no clock",
          idle_outputs() && fault === 1'b0 && code_q === 5'd0 && !$isunknown(outputs));
    #2000;
    por_n = 1'b1;
    clock_running = 1'b1;
    repeat (5) @(posedge clk);

    clear_records();
    pulse_start(5'd11);
    wait_idle(400);
    check("after por: next cycle runs normally",
          cathodic_fall - cathodic_rise == 100 * CLOCK && fault === 1'b0 && stop_pulses == 0);

    // CLOCK STOPPED AS THE LATCH CLEAR PASSES THE SYNCHRONISER
    // The latch falls two edges before the stop, so DONE begins on the first edge after it and
    // the reset closes before the flag has passed the synchroniser.
    clear_records();
    latch_hold = 30000.0;
    pulse_start(5'd12);
    @(negedge latch_q);
    repeat (2) @(posedge clk);
    #100;
    stop_clock(20000.0);
    resume_time = $realtime;
    wait_idle(400);
    check("stop with DONE on the next edge: FAULT", fault === 1'b1 && close_time > resume_time);


    // INSERT_EN LOW
    check("insert_en low: no mon_en, insert_p or held in any cycle above",
          mon_rises == 0 && source_pulses == 0 && sink_pulses == 0 && held_rises == 0);
    clear_records();
    clear_hold_records();
    pulse_start(5'd0);
    repeat (20) @(posedge clk);
    check("code 0 with insert_en low: ignored", busy_rise < 0.0 && mon_rises == 0);

    // HOLD AFTER A CYCLE, INSIDE THE WINDOW
    insert_en = 1'b1;
    electrode_mv = 3.0;
    latch_mode = NORMAL;
    latch_hold = 40000.0;
    clear_records();
    clear_hold_records();
    pulse_start(5'd17);
    wait_idle(800);
    check("cycle with insert_en: HOLD follows DONE, mon_en 2 clocks after the reset closes",
          mon_rise - close_time == 2 * CLOCK && code_at_cathodic_end === 5'd17);
    check("cycle with insert_en: busy high from START to the end of HOLD",
          busy_rises == 1 && busy_falls == 1 && busy_fall == mon_fall);
    check("inside the window: no pulse, HOLD lasts 14 clocks, held high at its end",
          source_pulses == 0 && sink_pulses == 0 && mon_fall - mon_rise == 14 * CLOCK
          && held === 1'b1 && held_rise == mon_fall);
    check("HOLD: int_reset stays closed, code_q 2", hold_releases == 0 && code_q === 5'd2
          && int_reset === 1'b1);
    check("cycle with insert_en: no fault", fault === 1'b0 && stop_pulses == 0);

    // SOURCE PULSES
    run_hold(-14.0, 0.6);
    check("below: 4 source pulses, no sink pulse, then held high",
          source_pulses == 4 && sink_pulses == 0 && cathodic_pulses == 0 && held === 1'b1
          && held_rise == mon_fall);
    check("source pulses: insert_p 20 clocks at code 2, 10 clocks of recovery before the capture",
          hold_clean() && gaps == 3);
    check("code-0 HOLD: first pulse 14 clocks after mon_en",
          first_pulse_clock - mon_rise_clock == 14);
    check("code-0 HOLD: held cleared as HOLD starts", held_fall == mon_rise && held_falls == 1);
    check("code-0 HOLD: busy and mon_en together, no release of the integrator",
          busy_rise == mon_rise && busy_fall == mon_fall && release_count == 0);
    check("code-0 HOLD: ends after the sample that finds the window",
          mon_fall - pulse_fall == 12 * CLOCK);

    // SINK PULSES
    run_hold(14.0, 0.6);
    check("above: 4 sink pulses on cathodic_on, no insert_p, then held high",
          sink_pulses == 4 && source_pulses == 0 && held === 1'b1);
    check("sink pulses: 20 clocks at code 2, 10 clocks of recovery", hold_clean() && gaps == 3);

    // CAPTURE EDGES
    // The monitor settles 100 ns before or after the capture, 12 clocks after mon_en.
    settle_time = 12 * CLOCK + 100.0;
    run_hold(0.0, 0.6);
    check("settled 100 ns after the 12th clock: seen as both high, held low",
          source_pulses == 0 && sink_pulses == 0 && held === 1'b0
          && mon_fall - mon_rise == 14 * CLOCK);
    settle_time = 12 * CLOCK - 100.0;
    run_hold(0.0, 0.6);
    check("settled 100 ns before the 12th clock: held high", held === 1'b1 && source_pulses == 0);

    recovery_time = 10 * CLOCK + 100.0;
    run_hold(-14.0, 0.6);
    check("recovered 100 ns after the 10th clock: stale ABOVE is a reversal, held low",
          source_pulses == 1 && sink_pulses == 0 && held === 1'b0
          && mon_fall - pulse_fall == 12 * CLOCK);
    recovery_time = 10 * CLOCK - 100.0;
    run_hold(-14.0, 0.6);
    check("recovered 100 ns before the 10th clock: 4 pulses, held high",
          source_pulses == 4 && held === 1'b1);

    // BOTH OUTPUTS HIGH
    both_forced = 1'b1;
    run_hold(-14.0, 0.6);
    check("both high: no pulse, HOLD ends at the first sample, held low",
          source_pulses == 0 && sink_pulses == 0 && held === 1'b0 && held_falls == 1
          && mon_fall - mon_rise == 14 * CLOCK);
    both_forced = 1'b0;

    // REVERSAL
    run_hold(-14.0, 30.0);
    check("reversal after a source pulse: one pulse, held low",
          source_pulses == 1 && sink_pulses == 0 && held === 1'b0 && hold_clean());
    run_hold(14.0, 30.0);
    check("reversal after a sink pulse: one pulse, held low",
          sink_pulses == 1 && source_pulses == 0 && held === 1'b0 && hold_clean());

    // 128 PULSES
    run_hold(-89.1, 0.6);
    check("128 pulses without the window: held low, no 129th pulse",
          source_pulses == 128 && held === 1'b0 && hold_clean() && gaps == 127);
    check("128 pulses: HOLD lasts 14 + 128 x 32 clocks",
          mon_fall - mon_rise == (14 + 128 * 32) * CLOCK);
    run_hold(-88.5, 0.6);
    check("window reached by the 128th pulse: held high", source_pulses == 128 && held === 1'b1);

    // INSERT_EN FALLING
    electrode_mv = -200.0;
    clear_records();
    clear_hold_records();
    pulse_start(5'd0);
    repeat (3) @(posedge insert_p);
    @(negedge clk);
    insert_en = 1'b0;
    wait_idle(5000);
    check("insert_en falling in the third pulse: the pulse runs out, HOLD ends at the next sample",
          source_pulses == 3 && width_errors == 0 && held === 1'b0
          && mon_fall - pulse_rise == 32 * CLOCK);
    insert_en = 1'b1;
    repeat (3) @(posedge clk);
    clear_records();
    clear_hold_records();
    pulse_start(5'd0);
    repeat (3) @(negedge clk);
    insert_en = 1'b0;
    wait_idle(5000);
    check("insert_en falling in MON_ON: no pulse, held low",
          source_pulses == 0 && held === 1'b0 && mon_fall - mon_rise == 14 * CLOCK);
    clear_records();
    clear_hold_records();
    pulse_start(5'd5);
    wait_idle(800);
    check("insert_en low again: the cycle ends in IDLE", mon_rises == 0 && cathodic_pulses == 1);
    insert_en = 1'b1;
    repeat (3) @(posedge clk);

    // HELD CLEARED
    run_hold(-13.0, 0.6);
    check("held high after a HOLD stage", held === 1'b1);
    clear_records();
    clear_hold_records();
    electrode_mv = 0.0;
    pulse_start(5'd4);
    wait_idle(800);
    check("held cleared when a cycle starts, set again by its HOLD",
          held_fall == busy_rise && held_rise == mon_fall && held === 1'b1);
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    check("held cleared by RST_N",
          held === 1'b0 && in_window(held_fall - reset_fall, 2 * CLOCK, 3 * CLOCK));

    // RST_N IN HOLD
    run_hold(-13.0, 0.6);
    clear_records();
    clear_hold_records();
    electrode_mv = -200.0;
    pulse_start(5'd0);
    @(posedge insert_p);
    repeat (5) @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    wait_idle(5000);
    check("RST_N in a pulse: HOLD ends 2 to 3 clocks later",
          in_window(mon_fall - reset_fall, 2 * CLOCK, 3 * CLOCK) && pulse_fall == mon_fall
          && busy_fall == mon_fall);
    check("RST_N in a pulse: held low, code_q 0, IDLE",
          held === 1'b0 && code_q === 5'd0 && idle_outputs() && source_pulses == 1
          && fault === 1'b0);

    // CLOCK STOP IN HOLD
    // The integrator reset is closed, so the watchdog raises no flag.
    clear_records();
    clear_hold_records();
    electrode_mv = -14.0;
    pulse_start(5'd0);
    @(posedge insert_p);
    repeat (5) @(negedge clk);
    #100;
    stop_clock(20000.0);
    wait_idle(5000);
    check("clock stop in a pulse: HOLD goes on, pulses still 20 clocks, held high",
          source_pulses == 4 && hold_clean() && held === 1'b1
          && pulse_fall - pulse_rise == 20 * CLOCK);
    check("clock stop in a pulse: no flag, no fault", clock_stopped === 1'b0 && fault === 1'b0);

    // FAULT THROUGH HOLD
    clear_records();
    clear_hold_records();
    latch_mode = NEVER_SET;
    electrode_mv = 0.0;
    pulse_start(5'd9);
    wait_idle(800);
    check("FAULT from the cycle kept through its HOLD", fault === 1'b1 && held === 1'b1
          && mon_rises == 1 && fault_rise < mon_rise);
    latch_mode = NORMAL;
    run_hold(-13.0, 0.6);
    check("FAULT kept through a code-0 HOLD", fault === 1'b1 && fault_fall < 0.0 && held === 1'b1);
    clear_records();
    pulse_start(5'd9);
    wait_idle(800);
    check("next cycle clears FAULT", fault === 1'b0 && fault_fall > 0.0);

    // POWER-ON RESET IN HOLD WITH THE CLOCK STOPPED
    clear_records();
    clear_hold_records();
    electrode_mv = -200.0;
    pulse_start(5'd0);
    @(posedge insert_p);
    repeat (3) @(negedge clk);
    clock_running = 1'b0;
    #3000;
    por_n = 1'b0;
    #1;
    check("por in a pulse: outputs safe at once with no clock",
          idle_outputs() && held === 1'b0 && code_q === 5'd0 && !$isunknown(outputs));
    #2000;
    por_n = 1'b1;
    clock_running = 1'b1;
    insert_en = 1'b0;
    repeat (5) @(posedge clk);

    check("R14: code_q never changed within 1 clock of a release", code_late_releases == 0);

    finish();
  end

endmodule
