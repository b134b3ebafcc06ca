// Real-number model of the stimulator channel around its own sequencer.
`timescale 1ns / 1ps

module stim_channel
  import figures::*;
#(
  parameter real REFRESH_NS = 100.0  // step of the visible analog state, 0 for none
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       por_n,  // supply monitor release, low holds the safe state
  input  logic [4:0] code,
  input  logic       insert_en,
  output logic       fault,
  output logic       busy,
  output logic       held
);

  localparam int SINK   = 0;  // cathodic polarity, DAC_N
  localparam int SOURCE = 1;  // anodic polarity, DAC_P

  // PARAMETERS
  // Each code-dependent figure is a straight line through its values at codes 1 and 31.
  real dac_1[2], dac_31[2];          // DAC current
  real share[2];                     // tap share of the DAC current
  real offset_current[2];            // booster offset as a fixed current into the tap
  real booster_1[2], booster_31[2];  // booster offset voltage
  real edge_tap_on_1[2], edge_tap_on_31[2];
  real edge_elec_on_1[2], edge_elec_on_31[2];
  real edge_tap_off_1[2], edge_tap_off_31[2];
  real edge_elec_off_1[2], edge_elec_off_31[2];
  real cap_1, cap_31;
  real injection_1, injection_31;
  real lag_1, lag_31;                // source tap charge held off the feedback capacitance
  real comparator_offset, comparator_delay;
  real above_on, above_off, below_on, below_off;  // V from VREF, positive on the edge's own side
  bit  monitor_given = 1'b0;
  real rs, ch, rf;
  bit  loaded = 1'b0;

  function automatic real through_codes(input real at_1, input real at_31, input int level);
    return at_1 + (at_31 - at_1) * (level - 1) / 30.0;
  endfunction

  function automatic real dac_current(input int polarity, input int level);
    return through_codes(dac_1[polarity], dac_31[polarity], level);
  endfunction

  function automatic real tap_current(input int polarity, input int level);
    return share[polarity] * dac_current(polarity, level) + offset_current[polarity];
  endfunction

  function automatic real electrode_current(input int polarity, input int level);
    return dac_current(polarity, level) - tap_current(polarity, level);
  endfunction

  function automatic real tap_share(input int polarity, input int level);
    return tap_current(polarity, level) / dac_current(polarity, level);
  endfunction

  function automatic real booster_offset(input int polarity, input int level);
    return through_codes(booster_1[polarity], booster_31[polarity], level);
  endfunction

  function automatic real capacitance(input int level);
    return through_codes(cap_1, cap_31, level);
  endfunction

  // The clock watchdog's own block test (tests/clock_watchdog_tt.sp, tt) turns the enables off
  // 8.08 us after the last heartbeat edge with the heartbeat stopped low and 8.09 us with it
  // stopped high. The later value is used for both.
  localparam real WATCHDOG_NS = 8090.0;

  // ELECTRODE OF THE SPECIFICATION
  localparam real RS_DEFAULT = 8e3;
  localparam real CH_DEFAULT = 200e-9;
  localparam real RF_DEFAULT = 100e6;

  // VISIBLE STATE
  logic latch_q       = 1'b0;
  logic clock_stopped = 1'b0;
  real  i_elec = 0.0;  // A, out of the channel into the electrode
  real  v_ch   = 0.0;  // V across C_H, electrode side less VREF
  real  v_elec = 0.0;  // ELEC less VREF
  real  v_int  = 0.0;  // OUT less SUM
  real  q_elec = 0.0;  // C delivered to the electrode

  // SEQUENCER
  logic [4:0] code_q;
  logic       cathodic_on, anodic_set, anodic_stop, int_reset, heartbeat;
  logic       window_above = 1'b0, window_below = 1'b0;
  logic       mon_en, insert_p;

  sequencer u_sequencer (
    .clk, .rst_n, .por_n, .start, .code, .latch_q, .clock_stopped, .insert_en, .above(window_above), .below(window_below),
    .code_q, .cathodic_on, .anodic_set, .anodic_stop, .int_reset, .busy, .fault, .heartbeat,
    .mon_en, .insert_p, .held
  );

  // FIGURE FILE
  task automatic load_figures(input string path);
    string side;
    read(path);
    check_presence();

    // DAC AND SPLIT
    for (int polarity = 0; polarity < 2; polarity++) begin
      real tap_1, tap_31;
      side = polarity == SINK ? "n" : "p";
      tap_1  = positive_figure({"tap_", side, "_1"});
      tap_31 = positive_figure({"tap_", side, "_31"});
      dac_1[polarity]  = tap_1 + positive_figure({"elec_", side, "_1"});
      dac_31[polarity] = tap_31 + positive_figure({"elec_", side, "_31"});
      if (dac_31[polarity] == dac_1[polarity])
        $fatal(1, "figures: the %s currents at codes 1 and 31 are equal", side);
      share[polarity] = (tap_31 - tap_1) / (dac_31[polarity] - dac_1[polarity]);
      offset_current[polarity] = tap_31 - share[polarity] * dac_31[polarity];
      booster_1[polarity]  = figure({"offset_", side, "_1"});
      booster_31[polarity] = figure({"offset_", side, "_31"});

      // EDGE CHARGES
      edge_tap_on_1[polarity]    = figure({"edge_tap_", side, "_on_1"});
      edge_tap_on_31[polarity]   = figure({"edge_tap_", side, "_on_31"});
      edge_elec_on_1[polarity]   = figure({"edge_elec_", side, "_on_1"});
      edge_elec_on_31[polarity]  = figure({"edge_elec_", side, "_on_31"});
      edge_tap_off_1[polarity]   = figure({"edge_tap_", side, "_off_1"});
      edge_tap_off_31[polarity]  = figure({"edge_tap_", side, "_off_31"});
      edge_elec_off_1[polarity]  = figure({"edge_elec_", side, "_off_1"});
      edge_elec_off_31[polarity] = figure({"edge_elec_", side, "_off_31"});
    end

    // INTEGRATOR AND COMPARATOR
    cap_1  = positive_figure("cap_1");
    cap_31 = positive_figure("cap_31");
    injection_1  = given("injection_1") ? figure("injection_1") : 0.0;
    injection_31 = given("injection_31") ? figure("injection_31") : 0.0;
    lag_1  = given("lag_1") ? figure("lag_1") : 0.0;
    lag_31 = given("lag_31") ? figure("lag_31") : 0.0;
    comparator_offset = figure("comparator_offset");
    comparator_delay  = figure("comparator_delay");
    if (comparator_delay < 0.0) $fatal(1, "figures: comparator_delay is negative: %g", comparator_delay);

    // ELECTRODE MONITOR
    monitor_given = given("above_on_mv");
    if (monitor_given) begin
      above_on  = figure("above_on_mv") * 1e-3;
      above_off = figure("above_off_mv") * 1e-3;
      below_on  = figure("below_on_mv") * 1e-3;
      below_off = figure("below_off_mv") * 1e-3;
    end

    // ELECTRODE
    rs = given("rs") ? positive_figure("rs") : RS_DEFAULT;
    ch = given("ch") ? positive_figure("ch") : CH_DEFAULT;
    rf = given("rf") ? positive_figure("rf") : RF_DEFAULT;
    loaded = 1'b1;
  endtask

  // ENABLES AND SAFE STATE
  // Both DAC enables pass through the clock watchdog, which leaves the latch set, so the anodic
  // phase resumes with the clock. The source pulses of HOLD join the latch output in the same
  // gate and never pass through the latch.
  logic watchdog_stop = 1'b0;
  logic comparator_trip = 1'b0;
  logic sink_enable, source_enable, integrator_reset;

  assign sink_enable      = por_n === 1'b1 && cathodic_on === 1'b1 && !watchdog_stop;
  assign source_enable    = por_n === 1'b1 && (latch_q || insert_p === 1'b1) && !watchdog_stop;
  assign integrator_reset = por_n !== 1'b1 || int_reset !== 1'b0;

  // LATCH
  // Reset-dominant, so a comparator already tripped when anodic_set arrives keeps it clear.
  always @* begin
    if (por_n !== 1'b1 || comparator_trip || anodic_stop === 1'b1) latch_q = 1'b0;
    else if (anodic_set === 1'b1) latch_q = 1'b1;
  end

  // CLOCK WATCHDOG
  always @(heartbeat) disable watchdog_timer.watchdog_wait;

  always begin : watchdog_timer
    begin : watchdog_wait
      watchdog_stop = 1'b0;
      #(WATCHDOG_NS);
      watchdog_stop = 1'b1;
      @(heartbeat);
    end
  end

  // The flag is held clear while the integrator reset is closed
  always @* begin
    if (integrator_reset) clock_stopped = 1'b0;
    else if (watchdog_stop) clock_stopped = 1'b1;
  end

  // ANALOG STATE
  // Between events every current is constant, so the record is linear in time and C_H follows
  // R_F in closed form. Edge charges enter as steps at the enable edges.
  real     q_int = 0.0;        // record on the feedback capacitance, raising OUT - SUM
  real     record_rate = 0.0;  // A into the record
  real     lag_held = 0.0;     // C of the source tap held off the record while it runs
  bit      sink_on = 1'b0, source_on = 1'b0, record_open = 1'b0;
  int      level = 0;          // code_q as applied to DAC and array
  realtime last_update = 0.0;

  // C_H over one interval, with (1 - exp(-x)) / x from its series where x is small, so that a
  // very large R_F (the closed-form tests use 1e30 ohm) loses no precision.
  task automatic advance();
    real span = ($realtime - last_update) * 1.0e-9;
    real x, decay, charging;
    if (span > 0.0) begin
      x = span / (rf * ch);
      if (x < 1.0e-4) begin
        charging = 1.0 - x / 2.0 + x * x / 6.0;
        decay = 1.0 - x * charging;
      end else begin
        decay = $exp(-x);
        charging = (1.0 - decay) / x;
      end
      v_ch = v_ch * decay + i_elec * span / ch * charging;
      q_elec += i_elec * span;
      if (record_open) q_int += record_rate * span;
    end
    last_update = $realtime;
  endtask

  task automatic electrode_step(input real charge);
    q_elec += charge;
    v_ch += charge / ch;
  endtask

  function automatic real at_level(input real at_1, input real at_31);
    return through_codes(at_1, at_31, level);
  endfunction

  task automatic update();
    bit sink_next, source_next, open_next;
    if (!loaded) return;
    advance();
    sink_next   = sink_enable;
    source_next = source_enable;
    open_next   = !integrator_reset;
    if (!sink_on && !source_on && !$isunknown(code_q)) level = code_q;

    // INTEGRATOR RESET
    if (!open_next) begin
      q_int = 0.0;
      lag_held = 0.0;
    end
    else if (!record_open) q_int = at_level(injection_1, injection_31);
    record_open = open_next;

    // PHASE EDGES
    if (sink_next && !sink_on) begin
      if (record_open) q_int += at_level(edge_tap_on_1[SINK], edge_tap_on_31[SINK]);
      electrode_step(-at_level(edge_elec_on_1[SINK], edge_elec_on_31[SINK]));
    end
    if (!sink_next && sink_on) begin
      if (record_open) q_int += at_level(edge_tap_off_1[SINK], edge_tap_off_31[SINK]);
      electrode_step(-at_level(edge_elec_off_1[SINK], edge_elec_off_31[SINK]));
    end
    if (source_next && !source_on) begin
      if (record_open) begin
        q_int -= at_level(edge_tap_on_1[SOURCE], edge_tap_on_31[SOURCE]);
        lag_held = at_level(lag_1, lag_31);
        q_int += lag_held;
      end
      electrode_step(at_level(edge_elec_on_1[SOURCE], edge_elec_on_31[SOURCE]));
    end
    if (!source_next && source_on) begin
      if (record_open) q_int -= at_level(edge_tap_off_1[SOURCE], edge_tap_off_31[SOURCE]) + lag_held;
      lag_held = 0.0;
      electrode_step(at_level(edge_elec_off_1[SOURCE], edge_elec_off_31[SOURCE]));
    end
    sink_on   = sink_next;
    source_on = source_next;

    // CURRENTS
    i_elec = 0.0;
    record_rate = 0.0;
    if (sink_on) begin
      i_elec -= electrode_current(SINK, level);
      record_rate += tap_current(SINK, level);
    end
    if (source_on) begin
      i_elec += electrode_current(SOURCE, level);
      record_rate -= tap_current(SOURCE, level);
    end

    // COMPARATOR
    v_int = record_open && level > 0 ? q_int / capacitance(level) : 0.0;
    v_elec = v_ch + rs * i_elec;
    compare();
    monitor();
  endtask

  // ELECTRODE MONITOR
  // A window comparator on ELEC less VREF, with each output switching at its on edge and
  // returning at its off edge. Where an off edge lies beyond its on edge (no hysteresis, read
  // a sweep step apart) the on edge alone decides, so the output cannot chatter.
  task automatic monitor();
    if (mon_en !== 1'b1) begin
      window_above = 1'b0;
      window_below = 1'b0;
      return;
    end
    if (!monitor_given)
      $fatal(1, "figures: missing above_on_mv, above_off_mv, below_on_mv, below_off_mv (HOLD runs the monitor)");
    if (v_elec >= above_on) window_above = 1'b1;
    else if (v_elec < above_off) window_above = 1'b0;
    if (v_elec <= -below_on) window_below = 1'b1;
    else if (v_elec > -below_off) window_below = 1'b0;
  endtask

  // COMPARATOR TIMING
  // The fall of the record through the offset is planned from its slope. The latch clears
  // comparator_delay after the crossing, and the comparator releases at once when OUT - SUM
  // is back above its offset.
  event    crossing_plan, trip_plan;
  realtime crossing_at = -1.0;
  realtime trip_at = -1.0;
  bit      below = 1'b0;

  task automatic compare();
    bit      below_next;
    realtime crossing_next = -1.0;
    if (record_open && level > 0) below_next = q_int <= capacitance(level) * comparator_offset;
    else below_next = comparator_offset > 0.0;
    if (!below_next && record_open && record_rate < 0.0 && level > 0)
      crossing_next = $realtime
                      + (q_int - capacitance(level) * comparator_offset) / -record_rate * 1.0e9;
    if (crossing_next != crossing_at) begin
      crossing_at = crossing_next;
      -> crossing_plan;
    end
    if (below_next && !below) begin
      trip_at = $realtime + comparator_delay * 1.0e9;
      -> trip_plan;
    end
    if (!below_next && below) begin
      trip_at = -1.0;
      comparator_trip = 1'b0;
      -> trip_plan;
    end
    below = below_next;
  endtask

  // The planned time is rounded to the simulator's step, so the record is set onto the threshold
  task automatic record_crosses();
    advance();
    if (record_open && level > 0 && q_int > capacitance(level) * comparator_offset)
      q_int = capacitance(level) * comparator_offset;
    update();
  endtask

  always @(crossing_plan) disable crossing_timer.crossing_wait;

  always begin : crossing_timer
    begin : crossing_wait
      if (crossing_at >= $realtime) begin
        #(crossing_at - $realtime);
        crossing_at = -1.0;
        record_crosses();
      end else @(crossing_plan);
    end
  end

  always @(trip_plan) disable trip_timer.trip_wait;

  always begin : trip_timer
    begin : trip_wait
      if (trip_at >= $realtime) begin
        #(trip_at - $realtime);
        trip_at = -1.0;
        update();
        comparator_trip = 1'b1;
      end else @(trip_plan);
    end
  end

  // EVENTS
  always @(sink_enable, source_enable, integrator_reset, code_q, mon_en) update();

  // The monitor's outputs are brought up to date half a clock before each capture
  always @(negedge clk) if (mon_en === 1'b1) update();

  // A step of 0 leaves the state to the events alone
  initial if (REFRESH_NS > 0.0) forever #(REFRESH_NS) update();

  // IDLE IN CLOSED FORM
  // C_H discharges through R_F without advancing simulation time, so the sequencer's clock and
  // the watchdog see nothing of it.
  task automatic skip_idle(input real seconds);
    update();
    if (sink_on || source_on) $fatal(1, "skip_idle: a DAC is on");
    if (seconds < 0.0) $fatal(1, "skip_idle: negative time %g", seconds);
    v_ch *= $exp(-seconds / (rf * ch));
    v_elec = v_ch;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("figures=%s", path)) $fatal(1, "figures: no +figures=PATH given");
    load_figures(path);
  end

endmodule
