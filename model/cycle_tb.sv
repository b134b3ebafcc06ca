// One stimulation cycle of the channel model, with its charge figures.
`timescale 1ns / 1ps

module cycle_tb;

  localparam realtime CLOCK = 1000.0;
  localparam realtime SETTLE_AFTER = 20000.0;  // from the anodic current off to the reading
  localparam realtime CYCLE_LIMIT = 400000.0;  // from START to the anodic current off

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       por_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] code = 5'd0;
  logic       insert_en = 1'b0;
  logic       fault, busy;
  logic       held;

  stim_channel u_channel (.clk, .rst_n, .start, .por_n, .code, .insert_en, .fault, .busy, .held);

  always #(CLOCK / 2) clk = ~clk;

  // TRACE
  int      trace = 0;
  string   trace_path;
  localparam realtime TRACE_STEP = 200.0;

  initial begin
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "cycle_tb: cannot write %s", trace_path);
      $fdisplay(trace, "t_us,i_elec_ua,v_ch_mv,v_int_mv");
    end
  end

  always #(TRACE_STEP) if (trace != 0) begin
    u_channel.update();
    $fdisplay(trace, "%g,%g,%g,%g", $realtime / 1000.0, u_channel.i_elec * 1e6,
              u_channel.v_ch * 1e3, u_channel.v_int * 1e3);
  end

  // PHASE EDGES
  realtime anodic_on_at = -1.0, anodic_off_at = -1.0;
  bit      comparator_ended = 1'b0;
  real     q_gap = 0.0;

  always @(posedge u_channel.source_on) if (anodic_on_at < 0.0) anodic_on_at = $realtime;

  always @(negedge u_channel.latch_q) if (anodic_off_at < 0.0 && anodic_on_at >= 0.0) begin
    anodic_off_at = $realtime;
    comparator_ended = u_channel.anodic_stop !== 1'b1 && u_channel.comparator_trip;
  end

  // The cathodic charge includes the turn-off edge, 2 us after DAC_N is off
  always @(negedge u_channel.sink_on) begin
    #(2000.0);
    u_channel.update();
    q_gap = u_channel.q_elec;
  end

  // CYCLE
  int      level = 31;
  real     v_before, v_after, q_before;
  realtime started_at;

  initial begin
    void'($value$plusargs("code=%d", level));
    if (level < 1 || level > 31) $fatal(1, "cycle_tb: code %0d is outside 1 to 31", level);

    // POWER-UP AND RESET
    #(2 * CLOCK) por_n = 1'b1;
    #(5 * CLOCK) rst_n = 1'b1;
    #(10 * CLOCK);

    // START
    @(negedge clk);
    code = level[4:0];
    u_channel.update();
    v_before = u_channel.v_ch;
    q_before = u_channel.q_elec;
    started_at = $realtime;
    start = 1'b1;
    #(2 * CLOCK) start = 1'b0;

    // END OF THE ANODIC PHASE
    while (anodic_off_at < 0.0 && $realtime - started_at < CYCLE_LIMIT) @(posedge clk);
    if (anodic_off_at < 0.0) $fatal(1, "cycle_tb: the cycle did not end");
    #(anodic_off_at + SETTLE_AFTER - $realtime);
    u_channel.update();
    v_after = u_channel.v_ch;

    // FIGURES
    $display("residual_nc = %g", u_channel.ch * (v_after - v_before) * 1e9);
    $display("anodic_us = %g", (anodic_off_at - anodic_on_at) / 1000.0);
    $display("cathodic_nc = %g", (q_before - q_gap) * 1e9);
    $display("comparator_ended = %0d", comparator_ended);
    $display("fault = %0d", fault);
    $display("tap_share_n = %g", u_channel.tap_share(u_channel.SINK, level));
    $display("tap_share_p = %g", u_channel.tap_share(u_channel.SOURCE, level));
    $display("booster_offset_n_mv = %g", u_channel.booster_offset(u_channel.SINK, level) * 1e3);
    $display("booster_offset_p_mv = %g", u_channel.booster_offset(u_channel.SOURCE, level) * 1e3);
    $display("comparator_offset_mv = %g", u_channel.comparator_offset * 1e3);
    $display("comparator_delay_ns = %g", u_channel.comparator_delay * 1e9);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
