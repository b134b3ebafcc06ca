// Clock stops in the anodic phase and in idle, run on the channel model.
`timescale 1ns / 1ps

module model_watchdog_tb;

  localparam realtime CLOCK = 1000.0;
  localparam realtime STOP = 20000.0;
  localparam realtime EXACT = 0.002;  // two simulator steps

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       por_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] code = 5'd31;
  logic       insert_en = 1'b0;
  logic       fault, busy;
  logic       held;

  stim_channel u_channel (.clk, .rst_n, .start, .por_n, .code, .insert_en, .fault, .busy, .held);

  bit clock_running = 1'b1;
  always #(CLOCK / 2) if (clock_running) clk = ~clk;

  // EDGES
  realtime beat_at = 0.0, source_off_at = -1.0, source_on_at = -1.0, flag_at = -1.0;
  realtime source_time = 0.0;
  int      source_starts = 0;

  always @(u_channel.heartbeat) beat_at = $realtime;
  always @(posedge u_channel.clock_stopped) flag_at = $realtime;

  always @(posedge u_channel.source_on) begin
    source_on_at = $realtime;
    source_starts++;
  end

  always @(negedge u_channel.source_on) begin
    source_off_at = $realtime;
    source_time += $realtime - source_on_at;
  end

  // CHECKS
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL model watchdog: %s", what);
    end
  endtask

  // Residual and anodic width of the equal-share case without edges or R_F:
  // -131 x 77.5 pF x 3 mV + 92.30 uA x 40 ns, and 100 us less 0.33 us plus 40 ns
  localparam real RESIDUAL = -26.7656818e-12;
  localparam real ANODIC = 99.7100e3;

  real     v_before, residual;
  realtime last_beat, stopped_at;

  task automatic begin_cycle();
    @(negedge clk);
    u_channel.update();
    v_before = u_channel.v_ch;
    source_time = 0.0;
    source_starts = 0;
    start = 1'b1;
    #(2 * CLOCK) start = 1'b0;
  endtask

  task automatic end_cycle();
    wait (busy === 1'b0);
    #(20000.0);
    u_channel.update();
    residual = u_channel.ch * (u_channel.v_ch - v_before);
  endtask

  initial begin
    #(2 * CLOCK) por_n = 1'b1;
    #(5 * CLOCK) rst_n = 1'b1;
    #(10 * CLOCK);

    // STOP IN THE ANODIC PHASE
    begin_cycle();
    wait (u_channel.source_on);
    #(50000.0);
    @(negedge clk);
    clock_running = 1'b0;
    stopped_at = $realtime;
    last_beat = beat_at;
    flag_at = -1.0;
    #(STOP);
    check(!u_channel.source_on && !u_channel.sink_on, "a DAC is on in the stop");
    check(u_channel.latch_q, "the latch was cleared in the stop");
    check(source_off_at - last_beat > 8090.0 - EXACT && source_off_at - last_beat < 8090.0 + EXACT,
          $sformatf("DAC_P off %0.3f ns after the last heartbeat edge", source_off_at - last_beat));
    check(flag_at == source_off_at, "clock_stopped not set with the DAC turn-off");
    clock_running = 1'b1;
    wait (u_channel.source_on);
    #(1.0);
    check(source_on_at == beat_at && beat_at > stopped_at, $sformatf("DAC_P back at %0.3f ns, heartbeat edge at %0.3f ns, stop at %0.3f ns", source_on_at, beat_at, stopped_at));
    end_cycle();
    check(source_starts == 2, $sformatf("DAC_P started %0d times", source_starts));
    check(source_time > ANODIC - EXACT && source_time < ANODIC + EXACT,
          $sformatf("DAC_P on for %0.3f ns", source_time));
    check(residual > RESIDUAL - 1e-15 && residual < RESIDUAL + 1e-15,
          $sformatf("residual %g C", residual));
    check(fault === 1'b1, "FAULT low after a stop in the anodic phase");
    check(u_channel.clock_stopped === 1'b0, "clock_stopped held after the integrator reset closed");

    // STOP IN IDLE
    // With the integrator reset closed the stop is not flagged, and the next cycle is clean.
    flag_at = -1.0;
    @(negedge clk);
    clock_running = 1'b0;
    #(STOP);
    check(flag_at < 0.0, "clock_stopped set in idle");
    clock_running = 1'b1;
    #(10 * CLOCK);
    begin_cycle();
    end_cycle();
    check(fault === 1'b0, "FAULT after a clean cycle");
    check(source_time > ANODIC - EXACT && source_time < ANODIC + EXACT,
          $sformatf("clean cycle: DAC_P on for %0.3f ns", source_time));
    check(residual > RESIDUAL - 1e-15 && residual < RESIDUAL + 1e-15,
          $sformatf("clean cycle: residual %g C", residual));

    if (failures == 0) $display("PASS model watchdog: DACs off 8.09 us after the last heartbeat edge, back with the next, flag only with the reset open");
    else $fatal(1, "model watchdog: %0d checks failed", failures);
    $finish;
  end

endmodule
