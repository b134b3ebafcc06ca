// One HOLD stage of the channel model, run alone from a given electrode voltage.
`timescale 1ns / 1ps

module hold_tb;

  localparam realtime CLOCK = 1000.0;
  localparam realtime HOLD_LIMIT = 5.0e6;  // from START to the end of HOLD, 3.9 ms at most
  localparam realtime REST_AFTER = 2000.0;  // from the end of HOLD to the reading

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       por_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] code = 5'd0;
  logic       insert_en = 1'b1;
  logic       fault, busy;
  logic       held;

  stim_channel u_channel (.clk, .rst_n, .start, .por_n, .code, .insert_en, .fault, .busy, .held);

  always #(CLOCK / 2) clk = ~clk;

  // PULSES
  int      sink_pulses = 0, source_pulses = 0;
  realtime busy_rise = -1.0, busy_fall = -1.0;

  always @(posedge u_channel.insert_p) source_pulses++;
  always @(posedge u_channel.cathodic_on) sink_pulses++;
  always @(posedge busy) busy_rise = $realtime;
  always @(negedge busy) busy_fall = $realtime;

  // HOLD
  real start_mv = 0.0;
  real q_before;

  initial begin
    if (!$value$plusargs("start_mv=%f", start_mv)) $fatal(1, "hold_tb: no +start_mv=VALUE given");

    // POWER-UP AND RESET
    #(2 * CLOCK) por_n = 1'b1;
    #(5 * CLOCK) rst_n = 1'b1;
    #(10 * CLOCK);

    // ELECTRODE AT ITS START VOLTAGE
    @(negedge clk);
    u_channel.update();
    u_channel.v_ch = start_mv * 1e-3;
    u_channel.update();
    q_before = u_channel.q_elec;

    // START WITH CODE 0
    code = 5'd0;
    start = 1'b1;
    #(2 * CLOCK) start = 1'b0;
    while (busy !== 1'b0 && $realtime < HOLD_LIMIT) @(posedge clk);
    if (busy !== 1'b0 || busy_rise < 0.0) $fatal(1, "hold_tb: HOLD did not run to its end");
    #(REST_AFTER);
    u_channel.update();

    // FIGURES
    $display("rest_mv = %g", u_channel.v_elec * 1e3);
    $display("held = %0d", held);
    $display("fault = %0d", fault);
    $display("sink_pulses = %0d", sink_pulses);
    $display("source_pulses = %0d", source_pulses);
    $display("charge_pc = %g", (u_channel.q_elec - q_before) * 1e12);
    $display("hold_us = %g", (busy_fall - busy_rise) / 1000.0);
    $finish;
  end

endmodule
