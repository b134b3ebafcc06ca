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
  logic [4:0] code_q;
  logic       cathodic_on, anodic_set, anodic_stop, int_reset, busy, fault, heartbeat;

  sequencer dut (
    .clk, .rst_n, .por_n, .start, .code, .latch_q, .clock_stopped,
    .code_q, .cathodic_on, .anodic_set, .anodic_stop, .int_reset, .busy, .fault, .heartbeat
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
  wire [11:0] outputs = {code_q, cathodic_on, anodic_set, anodic_stop, int_reset, busy, fault, heartbeat};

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
    #20ms;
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
      && anodic_stop === 1'b0;
  endfunction

  initial begin
    // POWER-ON RESET WITHOUT CLOCK
    #2000;
    por_n = 1'b0;
    #1;
    por_seen = 1'b1;
    check("por: every output known with no clock", !$isunknown(outputs));
    check("por: safe levels (int_reset high, all else low)",
          idle_outputs() && fault === 1'b0 && code_q === 5'd0);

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

    check("R14: code_q never changed within 1 clock of a release", code_late_releases == 0);

    finish();
  end

endmodule
