// Self-checking bench of the sequencer inside the real-number model of the channel.
`timescale 1ns / 1ps

module sequencer_channel_tb;

  localparam realtime CLOCK = 1000.0;
  localparam real     LSB_A = 3.0e-6;
  localparam real     BALANCE_C = 100.0e-12;  // residual_typical
  localparam realtime SETTLE = 2000.0;        // from the end of BUSY to the charge reading

  // SEQUENCER STATES
  localparam logic [3:0] LOAD     = 4'd1;
  localparam logic [3:0] CATHODIC = 4'd3;
  localparam logic [3:0] GAP      = 4'd4;
  localparam logic [3:0] WATCH    = 4'd7;
  localparam logic [3:0] DONE     = 4'd9;

  // HOLD
  localparam real     WINDOW_V = 12.0e-3;      // edges of tests/cases/figures_tt.txt
  localparam realtime PULSE = 20.0 * CLOCK;
  localparam realtime MONITOR_SETTLE = 12.0 * CLOCK;   // mon_en to the first capture
  localparam realtime RECOVERY = 10.0 * CLOCK;         // pulse end to the next capture
  localparam int      PULSE_LIMIT = 128;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       por_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] code = 5'd0;
  logic       insert_en = 1'b0;
  logic       fault, busy;
  logic       held;

  stim_channel u_channel (.clk, .rst_n, .start, .por_n, .code, .insert_en, .fault, .busy, .held);

  // CLOCK
  bit      clock_running = 1'b1;
  realtime last_clock_edge = 0.0;
  always #(CLOCK / 2) if (clock_running) clk = ~clk;
  always @(clk) last_clock_edge = $realtime;

  // ELECTRODE CURRENT RECORD
  // Times and pulses of sink (cathodic) and source (anodic) current at the electrode
  realtime stop_edge, dac_off_at;  // last edge before a clock stop, DACs off during it
  int      current_sign = 0;
  realtime sign_since = 0.0;
  real     sink_ns, source_ns, sink_peak, source_peak;
  int      sink_pulses, source_pulses;
  realtime sink_on_at, sink_off_at, source_on_at, source_off_at;

  always @(u_channel.i_elec) begin
    real current;
    int  sign;
    current = u_channel.i_elec;
    sign = current > 0.0 ? 1 : current < 0.0 ? -1 : 0;
    if (sign != current_sign) begin
      if (current_sign < 0) begin
        sink_ns += $realtime - sign_since;
        sink_off_at = $realtime;
      end
      if (current_sign > 0) begin
        source_ns += $realtime - sign_since;
        source_off_at = $realtime;
      end
      if (sign < 0) begin
        sink_pulses++;
        if (sink_on_at < 0.0) sink_on_at = $realtime;
      end
      if (sign > 0) begin
        source_pulses++;
        if (source_on_at < 0.0) source_on_at = $realtime;
      end
      if (sign == 0 && !clock_running && dac_off_at < 0.0) dac_off_at = $realtime;
      current_sign = sign;
      sign_since = $realtime;
    end
    if (-current > sink_peak) sink_peak = -current;
    if (current > source_peak) source_peak = current;
  end

  // SEQUENCER RECORD
  realtime busy_rise, busy_fall, release_at, close_at, set_at, stop_at, fault_rise;
  realtime stop_flag_at, code_change_at;
  int      set_pulses, stop_pulses, releases, comparator_ends, late_code_releases;
  bit      load_seen;
  logic [4:0] code_at_release;

  always @(posedge busy) busy_rise = $realtime;
  always @(negedge busy) busy_fall = $realtime;
  always @(posedge fault) fault_rise = $realtime;
  always @(posedge u_channel.u_sequencer.anodic_set) begin set_at = $realtime; set_pulses++; end
  always @(posedge u_channel.u_sequencer.anodic_stop) begin stop_at = $realtime; stop_pulses++; end
  always @(posedge u_channel.clock_stopped) stop_flag_at = $realtime;
  always @(posedge u_channel.u_sequencer.int_reset) close_at = $realtime;
  always @(u_channel.u_sequencer.code_q) code_change_at = $realtime;
  always @(negedge u_channel.latch_q)
    if (u_channel.u_sequencer.anodic_stop !== 1'b1) comparator_ends++;
  always @(posedge clk) if (u_channel.u_sequencer.state == LOAD) load_seen = 1'b1;

  // The code must reach the DACs and the array at least one clock before the reset opens
  always @(negedge u_channel.u_sequencer.int_reset) begin
    release_at = $realtime;
    releases++;
    code_at_release = u_channel.u_sequencer.code_q;
    if ($realtime - code_change_at < CLOCK) late_code_releases++;
  end


  // HOLD RECORD
  // Pulses of the HOLD stage: count, widths, gaps and the code at each
  int      hold_sink, hold_source, wrong_widths, short_gaps, wrong_codes, mon_rises, releases_in_hold;
  realtime mon_rise, mon_fall, pulse_rise, pulse_fall, first_pulse_at, held_rise, held_fall;
  logic    held_at_mon_rise;

  always @(posedge u_channel.mon_en) begin
    mon_rise = $realtime;
    mon_rises++;
    #(CLOCK / 2) held_at_mon_rise = held;
  end
  always @(negedge u_channel.mon_en) mon_fall = $realtime;
  always @(posedge held) held_rise = $realtime;
  always @(negedge held) held_fall = $realtime;

  task automatic pulse_begins(input bit sink);
    if (sink) hold_sink++;
    else hold_source++;
    if (pulse_fall > 0.0 && $realtime - pulse_fall < RECOVERY + 2.0 * CLOCK - 1.0) short_gaps++;
    if (first_pulse_at < 0.0) first_pulse_at = $realtime;
    if (u_channel.u_sequencer.code_q !== 5'd2) wrong_codes++;
    pulse_rise = $realtime;
  endtask

  task automatic pulse_ends();
    if (!near($realtime - pulse_rise, PULSE, 1.0)) wrong_widths++;
    pulse_fall = $realtime;
  endtask

  always @(posedge u_channel.insert_p) pulse_begins(1'b0);
  always @(negedge u_channel.insert_p) pulse_ends();
  always @(posedge u_channel.cathodic_on) if (u_channel.mon_en === 1'b1) pulse_begins(1'b1);
  always @(negedge u_channel.cathodic_on) if (u_channel.mon_en === 1'b1) pulse_ends();
  always @(negedge u_channel.u_sequencer.int_reset) if (u_channel.mon_en === 1'b1) releases_in_hold++;

  task automatic clear_hold_records();
    hold_sink = 0; hold_source = 0; wrong_widths = 0; short_gaps = 0; wrong_codes = 0;
    mon_rises = 0; releases_in_hold = 0;
    mon_rise = -1.0; mon_fall = -1.0; pulse_rise = -1.0; pulse_fall = -1.0; first_pulse_at = -1.0;
    held_rise = -1.0; held_fall = -1.0;
  endtask

  real q_start;

  task automatic clear_records();
    u_channel.update();
    q_start = u_channel.q_elec;
    sink_ns = 0.0; source_ns = 0.0; sink_peak = 0.0; source_peak = 0.0;
    sink_pulses = 0; source_pulses = 0;
    sink_on_at = -1.0; sink_off_at = -1.0; source_on_at = -1.0; source_off_at = -1.0;
    busy_rise = -1.0; busy_fall = -1.0; release_at = -1.0; close_at = -1.0;
    set_at = -1.0; stop_at = -1.0; fault_rise = -1.0; stop_flag_at = -1.0;
    set_pulses = 0; stop_pulses = 0; releases = 0; comparator_ends = 0; load_seen = 1'b0;
  endtask

  real q_now;

  task automatic read_charge();
    u_channel.update();
    q_now = u_channel.q_elec - q_start;
  endtask

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok);
    checks++;
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  function automatic bit near(input real value, input real target, input real tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  function automatic bit idle_channel();
    return busy === 1'b0 && u_channel.u_sequencer.int_reset === 1'b1 && u_channel.i_elec == 0.0
      && u_channel.latch_q === 1'b0;
  endfunction

  // STIMULUS
  task automatic pulse_start(input logic [4:0] value);
    @(negedge clk);
    code = value;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_idle();
    int i;
    for (i = 0; i < 2000 && busy !== 1'b0; i++) @(posedge clk);
    #(SETTLE);
  endtask

  task automatic wait_state(input logic [3:0] state);
    int i;
    for (i = 0; i < 400 && u_channel.u_sequencer.state !== state; i++) @(posedge clk);
  endtask

  task automatic stop_clock(input realtime duration);
    stop_edge = last_clock_edge;
    dac_off_at = -1.0;
    clock_running = 1'b0;
    #(duration);
    clock_running = 1'b1;
  endtask

  // A missing edge would otherwise leave the bench waiting forever
  initial begin
    #40ms;
    check("bench finished in time", 1'b0);
    finish();
  end

  task automatic finish();
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // NORMAL CYCLE
  real anodic_ns_16;

  task automatic normal_cycle(input logic [4:0] level);
    string name = $sformatf("code %0d", level);
    real   expected = level * LSB_A;
    clear_records();
    pulse_start(level);
    code = ~level;
    wait_idle();
    check({name, ": BUSY over one cycle, code latched at START"},
          busy_rise > 0.0 && busy_fall > busy_rise && code_at_release === level);
    check({name, ": one cathodic pulse of 100 us"},
          sink_pulses == 1 && near(sink_ns, 100.0 * CLOCK, 1.0));
    check({name, ": cathodic current of the code, 3 uA a step"},
          near(sink_peak, expected, 0.03 * expected));
    check({name, ": anodic pulse 10 clocks after the cathodic one"},
          source_pulses == 1 && near(source_on_at - sink_off_at, 10.0 * CLOCK, 100.0));
    check({name, ": anodic current of the code"}, near(source_peak, expected, 0.03 * expected));
    check({name, ": anodic phase ended by the comparator, no FAULT"},
          comparator_ends == 1 && stop_pulses == 0 && fault === 1'b0
          && near(source_ns, 100.0 * CLOCK, 5.0 * CLOCK));
    read_charge();
    check({name, ": residual within 100 pC"}, near(q_now, 0.0, BALANCE_C));
    check({name, ": integrator reset closed 2 to 3 clocks after the anodic current, then idle"},
          close_at - source_off_at > 2.0 * CLOCK && close_at - source_off_at <= 3.0 * CLOCK + 100.0
          && near(busy_fall - close_at, 2.0 * CLOCK, 1.0) && idle_channel());
    read_charge();
    $display("%s: cathodic %.3f us, anodic %.3f us, residual %.2f pC", name, sink_ns / 1000.0,
             source_ns / 1000.0, q_now * 1e12);
    if (level == 5'd16) anodic_ns_16 = source_ns;
  endtask

  // CYCLE SCENARIOS
  task automatic cycle_scenarios();
    // POWER-UP
    clear_records();
    #(3 * CLOCK);
    por_n = 1'b1;
    #(5 * CLOCK);
    @(negedge clk);
    rst_n = 1'b1;
    #(5 * CLOCK);
    check("power-up: channel idle, no FAULT, no current", idle_channel() && fault === 1'b0
          && sink_pulses == 0 && source_pulses == 0);

    // NORMAL CYCLES
    normal_cycle(5'd31);
    normal_cycle(5'd1);
    normal_cycle(5'd2);
    normal_cycle(5'd16);
    normal_cycle(5'd21);

    // LOAD BEFORE RELEASE
    clear_records();
    pulse_start(5'd5);
    wait (u_channel.u_sequencer.int_reset === 1'b0);
    check("LOAD: code 5 at the DACs while the integrator is still in reset",
          load_seen && code_at_release === 5'd5 && release_at - code_change_at >= CLOCK);
    check("LOAD: no current before the integrator reset opens", sink_pulses == 0
          && source_pulses == 0);
    wait_idle();
    check("LOAD: cathodic current starts after the release",
          sink_on_at > release_at && near(sink_on_at - release_at, CLOCK, 100.0));

    // CODE 0
    clear_records();
    pulse_start(5'd0);
    #(10 * CLOCK);
    read_charge();
    check("code 0: START ignored, no current, no charge", busy_rise < 0.0 && releases == 0
          && sink_pulses == 0 && source_pulses == 0 && q_now == 0.0 && idle_channel());

    // START WHILE BUSY
    // An edge in CATHODIC, GAP and ANODIC, then START held past the end of the cycle
    clear_records();
    pulse_start(5'd6);
    wait_state(CATHODIC);
    repeat (20) @(negedge clk);
    pulse_start(5'd25);
    wait_state(GAP);
    repeat (3) @(negedge clk);
    pulse_start(5'd25);
    wait_state(WATCH);
    repeat (8) @(negedge clk);
    pulse_start(5'd25);
    @(negedge clk);
    start = 1'b1;
    wait_idle();
    #(5 * CLOCK);
    check("START while busy: one cycle at the first code",
          releases == 1 && sink_pulses == 1 && source_pulses == 1 && near(sink_ns, 100.0 * CLOCK, 1.0)
          && near(sink_peak, 6 * LSB_A, 0.18 * LSB_A));
    check("START held past the cycle: no new cycle", idle_channel() && releases == 1);
    @(negedge clk);
    start = 1'b0;

    // RST_N IN LOAD
    clear_records();
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    code = 5'd5;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    #(10 * CLOCK);
    read_charge();
    check("RST_N in LOAD: one clock of BUSY, reset never opened, no charge",
          load_seen && near(busy_fall - busy_rise, CLOCK, 1.0) && releases == 0
          && sink_pulses == 0 && q_now == 0.0 && idle_channel());

    // RST_N IN RELEASE
    clear_records();
    @(negedge clk);
    code = 5'd5;
    start = 1'b1;
    rst_n = 1'b0;
    @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    #(10 * CLOCK);
    check("RST_N in RELEASE: back to IDLE after one clock, no cathodic phase",
          releases == 1 && near(close_at - release_at, CLOCK, 1.0) && sink_pulses == 0
          && idle_channel() && u_channel.u_sequencer.code_q === 5'd0);
    read_charge();
    check("RST_N in RELEASE: no charge", near(q_now, 0.0, BALANCE_C));

    // RST_N IN CATHODIC, HELD TO THE END OF THE CYCLE
    // The anodic phase still balances the shortened cathodic one
    clear_records();
    pulse_start(5'd20);
    wait_state(CATHODIC);
    repeat (40) @(negedge clk);
    rst_n = 1'b0;
    wait_idle();
    check("RST_N in CATHODIC: cathodic phase cut short",
          sink_pulses == 1 && sink_ns > 40.0 * CLOCK && sink_ns < 45.0 * CLOCK);
    check("RST_N in CATHODIC: anodic phase still ends on the comparator",
          source_pulses == 1 && comparator_ends == 1 && stop_pulses == 0 && fault === 1'b0
          && near(source_ns, sink_ns, 5.0 * CLOCK));
    read_charge();
    check("RST_N in CATHODIC: residual within 100 pC", near(q_now, 0.0, BALANCE_C));
    check("RST_N in CATHODIC: idle with code_q cleared",
          idle_channel() && u_channel.u_sequencer.code_q === 5'd0);
    clear_records();
    pulse_start(5'd4);
    #(10 * CLOCK);
    check("RST_N held: START ignored", busy_rise < 0.0 && idle_channel());
    @(negedge clk);
    rst_n = 1'b1;
    #(5 * CLOCK);

    // RST_N IN GAP
    clear_records();
    pulse_start(5'd20);
    wait_state(GAP);
    repeat (2) @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_idle();
    check("RST_N in GAP: full phases, anodic phase on the comparator",
          near(sink_ns, 100.0 * CLOCK, 1.0) && source_pulses == 1 && comparator_ends == 1
          && stop_pulses == 0 && fault === 1'b0);
    read_charge();
    check("RST_N in GAP: residual within 100 pC", near(q_now, 0.0, BALANCE_C));

    // RST_N IN ANODIC
    clear_records();
    pulse_start(5'd20);
    wait_state(WATCH);
    repeat (10) @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_idle();
    check("RST_N in ANODIC: anodic phase ends on the comparator",
          source_pulses == 1 && comparator_ends == 1 && stop_pulses == 0 && fault === 1'b0);
    read_charge();
    check("RST_N in ANODIC: residual within 100 pC", near(q_now, 0.0, BALANCE_C));

    // CLOCK STOPPED IN CATHODIC
    // Both DACs are off within 10 us of the last edge and the cycle finishes with FAULT
    clear_records();
    pulse_start(5'd12);
    wait_state(CATHODIC);
    repeat (30) @(negedge clk);
    stop_clock(20.0 * CLOCK);
    wait_idle();
    check("clock stop in CATHODIC: DACs off within 10 us of the last edge",
          sink_pulses == 2 && dac_off_at > stop_edge && dac_off_at - stop_edge <= 10.0 * CLOCK);
    check("clock stop in CATHODIC: cathodic charge of 100 clocks",
          near(sink_ns, 100.0 * CLOCK, 10.0 * CLOCK));
    check("clock stop in CATHODIC: FAULT, anodic phase on the comparator",
          fault === 1'b1 && comparator_ends == 1 && stop_pulses == 0 && idle_channel());
    read_charge();
    check("clock stop in CATHODIC: residual within 100 pC", near(q_now, 0.0, BALANCE_C));
    check("clock stop in CATHODIC: FAULT held in IDLE", fault === 1'b1);

    // RST_N IN IDLE
    clear_records();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    code = 5'd12;
    start = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b0;
    rst_n = 1'b1;
    #(5 * CLOCK);
    check("RST_N in IDLE: FAULT cleared, START during reset ignored",
          fault === 1'b0 && busy_rise < 0.0 && idle_channel());

    // CLOCK STOPPED IN ANODIC, LATCH CLEARED DURING THE STOP
    // The stop begins 4 us before the comparator would trip, so the source DAC runs on until
    // the latch clears and the watchdog flag still raises FAULT.
    clear_records();
    pulse_start(5'd16);
    wait (source_on_at > 0.0);
    #(anodic_ns_16 - 4.0 * CLOCK);
    @(negedge clk);
    stop_clock(20.0 * CLOCK);
    wait_idle();
    check("clock stop in ANODIC: latch cleared by the comparator during the stop",
          comparator_ends == 1 && source_off_at < close_at && source_pulses == 1);
    check("clock stop in ANODIC: FAULT raised for the cycle", fault === 1'b1 && stop_flag_at > 0.0);
    read_charge();
    check("clock stop in ANODIC: residual within 100 pC", near(q_now, 0.0, BALANCE_C));

    // CLOCK STOPPED 2 MS IN CATHODIC
    clear_records();
    pulse_start(5'd8);
    wait_state(CATHODIC);
    repeat (50) @(negedge clk);
    stop_clock(2.0e6);
    wait_idle();
    check("clock stop of 2 ms: DAC off during the stop, cycle finishes with FAULT",
          dac_off_at > stop_edge && dac_off_at - stop_edge <= 10.0 * CLOCK && near(sink_ns, 100.0 * CLOCK, 10.0 * CLOCK) && fault === 1'b1 && comparator_ends == 1
          && idle_channel());

    // RST_N IN DONE
    // The cycle before left FAULT high, and a reset that reaches DONE clears it there
    clear_records();
    pulse_start(5'd10);
    @(negedge u_channel.latch_q);
    rst_n = 1'b0;
    wait_state(DONE);
    @(negedge clk);
    check("RST_N in DONE: FAULT cleared before IDLE", fault === 1'b0 && busy === 1'b1);
    @(negedge clk);
    rst_n = 1'b1;
    wait_idle();
    read_charge();
    check("RST_N in DONE: idle with code_q cleared",
          idle_channel() && u_channel.u_sequencer.code_q === 5'd0 && near(q_now, 0.0, BALANCE_C));

    // CLOCK STOPPED AFTER THE RESET HAS CLOSED
    clear_records();
    pulse_start(5'd12);
    @(posedge u_channel.u_sequencer.int_reset);
    #100;
    stop_clock(20.0 * CLOCK);
    wait_idle();
    check("clock stop in DONE after the reset closed: no FAULT", fault === 1'b0 && stop_flag_at < 0.0);

    // CLOCK STOPPED IN IDLE
    clear_records();
    repeat (3) @(negedge clk);
    stop_clock(20.0 * CLOCK);
    normal_cycle(5'd12);

    // CLOCK STOPPED IN IDLE AT EVERY PHASE OF THE HEARTBEAT
    // START is taken on the second edge after the clock returns, up to three clocks before the
    // heartbeat's own next edge would clear the watchdog's stop.
    for (int phase = 0; phase < 8; phase++) begin
      @(posedge clk);
      while (u_channel.u_sequencer.beat !== phase[2:0]) @(posedge clk);
      @(negedge clk);
      stop_clock(20.0 * CLOCK);
      normal_cycle(5'd9);
    end

    check("code_q never changed within one clock of a release", late_code_releases == 0);
  endtask

  // HOLD STIMULUS
  // A monitor that has not settled, or not recovered from a pulse's R_S drop, is played by
  // forcing its outputs to the wrong reading until just before the capture that the
  // sequencer may first trust.
  bit unsettled_monitor = 1'b0, slow_recovery = 1'b0;

  task automatic stale_monitor(input logic above, input realtime duration);
    if (above) begin
      force u_channel.window_above = 1'b1;
      force u_channel.window_below = 1'b0;
    end else begin
      force u_channel.window_above = 1'b0;
      force u_channel.window_below = 1'b1;
    end
    #(duration);
    release u_channel.window_above;
    release u_channel.window_below;
    u_channel.update();
  endtask

  always @(posedge u_channel.mon_en) if (unsettled_monitor) stale_monitor(1'b1, MONITOR_SETTLE - 0.6 * CLOCK);
  always @(negedge u_channel.insert_p) if (slow_recovery) stale_monitor(1'b1, RECOVERY - 0.6 * CLOCK);
  always @(negedge u_channel.cathodic_on)
    if (slow_recovery && u_channel.mon_en === 1'b1) stale_monitor(1'b0, RECOVERY - 0.6 * CLOCK);

  // One pulse's step on C_H at code 2
  function automatic real pulse_step(input int polarity);
    return u_channel.electrode_current(polarity, 2) * PULSE * 1.0e-9 / u_channel.ch;
  endfunction

  task automatic set_electrode(input real volts);
    u_channel.update();
    u_channel.v_ch = volts;
    u_channel.update();
  endtask

  task automatic set_insert(input logic value);
    @(negedge clk);
    insert_en = value;
    repeat (3) @(negedge clk);
  endtask

  task automatic wait_hold_end();
    int i;
    for (i = 0; i < 6000 && busy !== 1'b0; i++) @(posedge clk);
    #(SETTLE);
    u_channel.update();
  endtask

  task automatic hold_alone(input real start_v);
    clear_records();
    clear_hold_records();
    set_electrode(start_v);
    pulse_start(5'd0);
    wait_hold_end();
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // A HOLD stage that ran to the window: pulses of one polarity, 20 clocks each at code 2,
  // the first after the monitor's 12 clocks, each after 10 clocks of recovery, and no pulse
  // more or fewer than the window needs.
  task automatic check_held(input string name, input bit sink);
    int  pulses = sink ? hold_sink : hold_source;
    real rest = u_channel.v_elec;
    real step = pulse_step(sink ? u_channel.SINK : u_channel.SOURCE);
    check({name, ": pulses of one polarity, each 20 clocks at code 2"},
          pulses > 0 && (sink ? hold_source : hold_sink) == 0 && wrong_widths == 0 && wrong_codes == 0
          && (sink ? sink_pulses == pulses && source_pulses == 0 : source_pulses == pulses && sink_pulses == 0));
    check({name, ": first pulse after the monitor's 12 clocks, 10 clocks of recovery after each"},
          first_pulse_at - mon_rise >= MONITOR_SETTLE + 2.0 * CLOCK - 1.0 && short_gaps == 0);
    check({name, ": ends inside the window after the last pulse it needs"},
          magnitude(rest) < WINDOW_V && magnitude(rest) + step >= WINDOW_V
          && (sink ? rest > 0.0 : rest < 0.0));
    check({name, ": HELD low from the start of HOLD, high at its end"},
          held_at_mon_rise === 1'b0 && held === 1'b1 && held_rise > first_pulse_at);
    check({name, ": BUSY throughout, integrator reset closed, monitor off at the end, no FAULT"},
          busy_rise > 0.0 && busy_fall > busy_rise && near(mon_fall, busy_fall, CLOCK)
          && releases_in_hold == 0 && fault === 1'b0 && idle_channel());
    $display("%s: %0d pulses, rest %.3f mV, HOLD %.1f us", name, pulses, rest * 1e3,
             (busy_fall - busy_rise) / 1000.0);
  endtask

  // HOLD SCENARIOS
  task automatic hold_scenarios();
    real saved_ch;
    realtime insert_fall, reset_at;
    int pulses_then;

    // POWER-UP
    clear_records();
    #(3 * CLOCK);
    por_n = 1'b1;
    #(5 * CLOCK);
    @(negedge clk);
    rst_n = 1'b1;
    #(5 * CLOCK);

    // INSERT_EN LOW
    clear_records();
    clear_hold_records();
    set_electrode(-20.0e-3);
    pulse_start(5'd0);
    #(40 * CLOCK);
    check("code 0 with INSERT_EN low: ignored, monitor off, no pulse",
          busy_rise < 0.0 && mon_rises == 0 && sink_pulses == 0 && source_pulses == 0
          && held === 1'b0 && idle_channel());
    normal_cycle(5'd31);
    check("INSERT_EN low: no HOLD after the cycle", mon_rises == 0 && held === 1'b0);

    // ELEC BELOW THE WINDOW
    set_insert(1'b1);
    unsettled_monitor = 1'b1;
    slow_recovery = 1'b1;
    hold_alone(-20.0e-3);
    check_held("HOLD from 20 mV below VREF", 1'b0);

    // ELEC ABOVE THE WINDOW
    hold_alone(15.0e-3);
    check_held("HOLD from 15 mV above VREF", 1'b1);
    unsettled_monitor = 1'b0;
    slow_recovery = 1'b0;

    // INSIDE THE WINDOW
    hold_alone(5.0e-3);
    check("HOLD inside the window: no pulse, HELD high after the first sample",
          hold_sink == 0 && hold_source == 0 && held === 1'b1 && near(u_channel.v_elec, 5.0e-3, 1.0e-6)
          && near(busy_fall - mon_rise, MONITOR_SETTLE, 3.0 * CLOCK) && idle_channel());

    // HELD CLEARED BY RST_N
    @(negedge clk);
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    check("RST_N in IDLE: HELD cleared", held === 1'b0);
    rst_n = 1'b1;
    #(5 * CLOCK);

    // BOTH OUTPUTS HIGH
    clear_records();
    clear_hold_records();
    set_electrode(-20.0e-3);
    force u_channel.window_above = 1'b1;
    force u_channel.window_below = 1'b1;
    pulse_start(5'd0);
    wait_hold_end();
    release u_channel.window_above;
    release u_channel.window_below;
    check("both monitor outputs high: no pulse, HELD low",
          busy_rise > 0.0 && hold_sink == 0 && hold_source == 0 && sink_pulses == 0
          && source_pulses == 0 && held === 1'b0 && fault === 1'b0 && idle_channel());

    // REVERSAL
    // On 4 nF one pulse is about 30 mV, so it carries ELEC across the 24 mV window
    saved_ch = u_channel.ch;
    u_channel.ch = 4.0e-9;
    hold_alone(-14.0e-3);
    check("reversal: one source pulse jumps the window, HOLD ends with HELD low",
          hold_source == 1 && hold_sink == 0 && u_channel.v_elec > WINDOW_V && held === 1'b0
          && fault === 1'b0 && idle_channel());
    u_channel.ch = saved_ch;
    set_electrode(0.0);

    // 128 PULSES
    hold_alone(-100.0e-3);
    check("128 pulses without reaching the window: HOLD ends with HELD low, no FAULT",
          hold_source == PULSE_LIMIT && hold_sink == 0 && wrong_widths == 0 && short_gaps == 0
          && u_channel.v_elec < -WINDOW_V && held === 1'b0 && fault === 1'b0 && idle_channel());
    set_electrode(0.0);

    // INSERT_EN FALLING IN HOLD
    clear_records();
    clear_hold_records();
    set_electrode(-50.0e-3);
    pulse_start(5'd0);
    wait (hold_source + hold_sink == 3);
    @(negedge clk);
    insert_en = 1'b0;
    insert_fall = $realtime;
    pulses_then = hold_source;
    wait_hold_end();
    check("INSERT_EN falling in HOLD: ends at the next sample with HELD low",
          hold_source == pulses_then && busy_fall - insert_fall <= PULSE + RECOVERY + 4.0 * CLOCK
          && held === 1'b0 && idle_channel());
    set_insert(1'b1);

    // RST_N IN HOLD
    clear_records();
    clear_hold_records();
    set_electrode(-50.0e-3);
    pulse_start(5'd0);
    wait (hold_source + hold_sink == 2);
    repeat (5) @(negedge clk);
    rst_n = 1'b0;
    reset_at = $realtime;
    repeat (4) @(negedge clk);
    check("RST_N in HOLD: pulse, monitor and BUSY off within 3 clocks, HELD low",
          pulse_fall > reset_at && pulse_fall - reset_at <= 3.0 * CLOCK && mon_fall > reset_at
          && mon_fall - reset_at <= 3.0 * CLOCK && busy === 1'b0 && held === 1'b0 && fault === 1'b0
          && u_channel.i_elec == 0.0);
    rst_n = 1'b1;
    #(5 * CLOCK);
    check("RST_N in HOLD: idle, no pulse afterwards", hold_source == 2 && idle_channel());

    // CLOCK STOPPED IN HOLD
    // The integrator reset stays closed, so the watchdog flag and FAULT stay low
    clear_records();
    clear_hold_records();
    set_electrode(-16.0e-3);
    pulse_start(5'd0);
    wait (hold_source + hold_sink == 2);
    repeat (5) @(negedge clk);
    stop_clock(20.0 * CLOCK);
    wait_hold_end();
    check("clock stop in HOLD: source DAC off within 10 us of the last edge",
          dac_off_at > stop_edge && dac_off_at - stop_edge <= 10.0 * CLOCK);
    check("clock stop in HOLD: HOLD finishes inside the window with HELD high, no FAULT",
          magnitude(u_channel.v_elec) < WINDOW_V && held === 1'b1 && fault === 1'b0
          && stop_flag_at < 0.0 && idle_channel());

    // CYCLE, THEN HOLD
    clear_records();
    clear_hold_records();
    set_electrode(-14.0e-3);
    pulse_start(5'd31);
    wait_hold_end();
    check("cycle with INSERT_EN high: one cathodic and one anodic phase, ended by the comparator",
          near(sink_ns, 100.0 * CLOCK, 1.0) && comparator_ends == 1 && stop_pulses == 0
          && releases == 1 && set_pulses == 1);
    check("cycle with INSERT_EN high: HELD cleared at START, HOLD follows DONE with the reset closed",
          held_fall >= busy_rise && held_fall < mon_rise && mon_rise > close_at && releases_in_hold == 0
          && hold_source > 0 && hold_sink == 0);
    check("cycle with INSERT_EN high: BUSY to the end of HOLD, HELD high, no FAULT",
          busy_fall > pulse_fall && near(mon_fall, busy_fall, CLOCK) && held === 1'b1
          && fault === 1'b0 && magnitude(u_channel.v_elec) < WINDOW_V && idle_channel());
    set_insert(1'b0);
  endtask

  // TIMEOUT SCENARIOS
  // Run with figures whose comparator never trips
  task automatic timeout_cycle(input string name, input logic [4:0] level, input bit reset);
    clear_records();
    pulse_start(level);
    if (reset) begin
      wait_state(WATCH);
      repeat (10) @(negedge clk);
      rst_n = 1'b0;
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
    end
    wait_idle();
    check({name, ": anodic_stop 150 clocks after anodic_set"},
          set_pulses == 1 && stop_pulses == 1 && near(stop_at - set_at, 150.0 * CLOCK, 1.0));
    check({name, ": anodic current cut by anodic_stop"},
          source_pulses == 1 && comparator_ends == 0 && near(source_off_at, stop_at, 100.0)
          && near(source_ns, 150.0 * CLOCK, CLOCK));
    check({name, ": FAULT raised, then idle"}, fault === 1'b1 && near(fault_rise, stop_at, 1.0) && idle_channel());
    read_charge();
    check({name, ": surplus anodic charge of 50 clocks"},
          near(q_now, 50.0 * CLOCK * 1e-9 * level * LSB_A, 0.1 * 50.0e-6 * level * LSB_A));
  endtask

  task automatic timeout_scenarios();
    #(3 * CLOCK);
    por_n = 1'b1;
    #(5 * CLOCK);
    @(negedge clk);
    rst_n = 1'b1;
    #(5 * CLOCK);

    timeout_cycle("timeout at code 16", 5'd16, 1'b0);
    clear_records();
    pulse_start(5'd3);
    wait (release_at > 0.0);
    check("timeout: FAULT cleared by the next START", fault === 1'b0);
    wait_idle();
    timeout_cycle("timeout with RST_N in ANODIC", 5'd31, 1'b1);

    // FAULT THROUGH HOLD
    set_insert(1'b1);
    clear_records();
    clear_hold_records();
    pulse_start(5'd16);
    wait (u_channel.mon_en === 1'b1);
    check("timeout with INSERT_EN high: FAULT raised before HOLD", fault === 1'b1);
    wait_hold_end();
    check("timeout with INSERT_EN high: FAULT still high after HOLD", fault === 1'b1
          && mon_rises == 1 && idle_channel());
    set_insert(1'b0);
  endtask

  // START AFTER A LONG RESET
  // A reset held in IDLE holds the heartbeat, so the watchdog's timer runs out under any reset
  // longer than its 8.09 us. RST_N and START change 100 ns after a rising edge, as the pin timing
  // allows, and START is taken from the second rising edge after RST_N rises.
  localparam realtime PIN_DELAY = 100.0;
  realtime watchdog_trip_at;
  logic    stop_at_release;

  always @(posedge u_channel.watchdog_stop) watchdog_trip_at = $realtime;
  always @(negedge u_channel.u_sequencer.int_reset) stop_at_release = u_channel.watchdog_stop;

  task automatic pin_change_after_edge();
    @(posedge clk);
    #(PIN_DELAY);
  endtask

  // Releases RST_N and raises START for two clocks with code 31 the given number of rising
  // edges later
  task automatic release_then_start(input int clocks, output realtime reset_rise);
    pin_change_after_edge();
    rst_n = 1'b1;
    reset_rise = $realtime;
    repeat (clocks) @(posedge clk);
    #(PIN_DELAY);
    code = 5'd31;
    start = 1'b1;
    repeat (2) @(posedge clk);
    #(PIN_DELAY);
    start = 1'b0;
    code = 5'd0;
  endtask

  task automatic reset_then_start(input realtime reset_ns, input int clocks, output realtime reset_fall,
                                  output realtime reset_rise);
    pin_change_after_edge();
    rst_n = 1'b0;
    reset_fall = $realtime;
    #(reset_ns - PIN_DELAY);
    release_then_start(clocks, reset_rise);
  endtask

  task automatic check_reset_start(input string name, input realtime reset_fall, input realtime reset_rise,
                                   input int clocks);
    check({name, ": the watchdog's timer ran out under the reset"},
          watchdog_trip_at > reset_fall && watchdog_trip_at < reset_rise);
    check({name, ": one cycle at code 31, cathodic pulse of 100 us"},
          releases == 1 && sink_pulses == 1 && near(sink_ns, 100.0 * CLOCK, 1.0)
          && near(sink_peak, 31 * LSB_A, 0.03 * 31 * LSB_A) && code_at_release === 5'd31);
    check({name, ": integrator reset opened after the watchdog saw the heartbeat"},
          stop_at_release === 1'b0);
    check({name, ": START taken on the next edge, LOAD of one clock, cathodic current 3 edges after START"},
          near(busy_rise - reset_rise, (clocks + 1) * CLOCK - PIN_DELAY, 100.0)
          && near(sink_on_at - busy_rise, 2.0 * CLOCK, 100.0));
    check({name, ": anodic phase ended by the comparator, FAULT low"},
          source_pulses == 1 && comparator_ends == 1 && stop_pulses == 0 && fault === 1'b0
          && stop_flag_at < 0.0 && idle_channel());
    read_charge();
    check({name, ": residual within 100 pC"}, near(q_now, 0.0, BALANCE_C));
  endtask

  task automatic clear_reset_records();
    clear_records();
    watchdog_trip_at = -1.0;
    stop_at_release = 1'bx;
  endtask

  task automatic reset_start_cycle(input realtime reset_ns, input int clocks);
    realtime reset_fall, reset_rise;
    clear_reset_records();
    reset_then_start(reset_ns, clocks, reset_fall, reset_rise);
    wait_idle();
    check_reset_start($sformatf("START %0d clocks after a reset of %0.0f us", clocks, reset_ns / 1000.0),
                      reset_fall, reset_rise, clocks);
  endtask

  task automatic reset_start_scenarios();
    realtime reset_fall, reset_rise;

    // POWER-ON RESET OF 52 US
    // por_n rises with the rails and RST_N is released 52 us later
    clear_reset_records();
    #(3 * CLOCK);
    por_n = 1'b1;
    #(52.0 * CLOCK - PIN_DELAY);
    release_then_start(3, reset_rise);
    wait_idle();
    check_reset_start("START 3 clocks after a power-on reset of 52 us", 0.0, reset_rise, 3);

    // RESETS IN IDLE
    reset_start_cycle(20.0 * CLOCK, 2);
    reset_start_cycle(20.0 * CLOCK, 3);
    reset_start_cycle(20.0 * CLOCK, 4);
    reset_start_cycle(52.0 * CLOCK, 2);

    // START INSIDE THE SYNCHRONISER
    // RST_N reaches the state machine two rising edges after it rises, and a START seen before
    // then is seen under reset
    clear_records();
    reset_then_start(20.0 * CLOCK, 1, reset_fall, reset_rise);
    #(20 * CLOCK);
    check("START 1 clock after a reset of 20 us: ignored under the synchronised reset, no current, FAULT low",
          busy_rise < 0.0 && releases == 0 && sink_pulses == 0 && source_pulses == 0 && fault === 1'b0
          && idle_channel());

    // A CLOCK STOP STILL RAISES FAULT
    clear_records();
    reset_then_start(20.0 * CLOCK, 2, reset_fall, reset_rise);
    wait_state(CATHODIC);
    repeat (30) @(negedge clk);
    stop_clock(20.0 * CLOCK);
    wait_idle();
    check("clock stop in CATHODIC after START 2 clocks after a reset: FAULT, anodic phase on the comparator",
          fault === 1'b1 && stop_flag_at > 0.0 && comparator_ends == 1 && stop_pulses == 0
          && idle_channel());
    read_charge();
    check("clock stop in CATHODIC after START 2 clocks after a reset: residual within 100 pC",
          near(q_now, 0.0, BALANCE_C));
  endtask

  initial begin
    string scenarios;
    if (!$value$plusargs("scenarios=%s", scenarios)) scenarios = "cycle";
    if (scenarios == "cycle") cycle_scenarios();
    else if (scenarios == "timeout") timeout_scenarios();
    else if (scenarios == "hold") hold_scenarios();
    else if (scenarios == "reset_start") reset_start_scenarios();
    else check({"known scenarios ", scenarios}, 1'b0);
    finish();
  end

endmodule
