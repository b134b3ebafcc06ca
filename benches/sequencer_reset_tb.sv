// Unknown outputs of the sequencer after por_n and RST_N, with and without a clock.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam realtime CLOCK = 1000.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       por_n = 1'b1;
  logic       start = 1'b0;
  logic [4:0] code = 5'd9;
  logic       latch_q = 1'b0;
  logic       clock_stopped = 1'b0;
  logic       insert_en = 1'b0;
  logic       above = 1'b0;
  logic       below = 1'b0;

  // Both instances power up with every register unknown. The first is cleared by por_n, the
  // second never sees por_n and relies on RST_N with the clock running.
  logic [14:0] por_outputs, reset_outputs;

  sequencer u_por (
    .clk, .rst_n, .por_n, .start, .code, .latch_q, .clock_stopped, .insert_en, .above, .below,
    .code_q(por_outputs[14:10]), .cathodic_on(por_outputs[9]), .anodic_set(por_outputs[8]),
    .anodic_stop(por_outputs[7]), .int_reset(por_outputs[6]), .busy(por_outputs[5]),
    .fault(por_outputs[4]), .heartbeat(por_outputs[3]), .mon_en(por_outputs[2]),
    .insert_p(por_outputs[1]), .held(por_outputs[0])
  );

  sequencer u_reset (
    .clk, .rst_n, .por_n(1'b1), .start, .code, .latch_q, .clock_stopped, .insert_en, .above, .below,
    .code_q(reset_outputs[14:10]), .cathodic_on(reset_outputs[9]), .anodic_set(reset_outputs[8]),
    .anodic_stop(reset_outputs[7]), .int_reset(reset_outputs[6]), .busy(reset_outputs[5]),
    .fault(reset_outputs[4]), .heartbeat(reset_outputs[3]), .mon_en(reset_outputs[2]),
    .insert_p(reset_outputs[1]), .held(reset_outputs[0])
  );

  // CLOCK
  bit clock_running = 1'b0;
  always #(CLOCK / 2) if (clock_running) clk = ~clk;

  // COUNTING
  int unknown_outputs = 0;
  int failures = 0;

  function automatic int unknown_bits(input logic [14:0] outputs);
    int count = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  task automatic count_unknown(input string name, input logic [14:0] outputs);
    int count = unknown_bits(outputs);
    unknown_outputs += count;
    if (count == 0) begin
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s: %0d unknown (%b)", name, count, outputs);
    end
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic pulse_start(input logic [4:0] value = 5'd9);
    @(negedge clk);
    code = value;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // A cycle that no latch ever answers would end in the 3-clock fault; the latch follows
  // anodic_set and clears after 20 us.
  always @(posedge por_outputs[8]) begin
    #300 latch_q = 1'b1;
    #20000 latch_q = 1'b0;
  end

  initial begin
    // POR WITHOUT CLOCK
    #3000;
    por_n = 1'b0;
    #2000;
    count_unknown("por_n low, no clock", por_outputs);
    por_n = 1'b1;
    #2000;
    count_unknown("por_n released, no clock", por_outputs);

    // RST_N WITH CLOCK, NO POR
    clock_running = 1'b1;
    @(negedge clk);
    rst_n = 1'b0;
    clocks(4);
    count_unknown("RST_N low, clock running, no por_n", reset_outputs);
    @(negedge clk);
    rst_n = 1'b1;
    clocks(4);
    count_unknown("RST_N released, clock running, no por_n", reset_outputs);

    // POR WITH CLOCK, MID-CYCLE
    pulse_start();
    clocks(40);
    @(negedge clk);
    por_n = 1'b0;
    clocks(3);
    count_unknown("por_n low in CATHODIC, clock running", por_outputs);
    @(negedge clk);
    por_n = 1'b1;
    clocks(5);
    count_unknown("por_n released, clock running", por_outputs);

    // RST_N WITH CLOCK, MID-CYCLE
    pulse_start();
    clocks(20);
    @(negedge clk);
    rst_n = 1'b0;
    clocks(200);
    count_unknown("RST_N held through a cycle, clock running", por_outputs);
    count_unknown("RST_N held through a cycle, no por_n", reset_outputs);
    @(negedge clk);
    rst_n = 1'b1;
    clocks(5);

    // RST_N WITHOUT CLOCK, THEN POR WITHOUT CLOCK, MID-CYCLE
    pulse_start();
    clocks(30);
    #100;
    clock_running = 1'b0;
    #2000;
    rst_n = 1'b0;
    #5000;
    count_unknown("RST_N low, clock stopped", por_outputs);
    rst_n = 1'b1;
    #2000;
    por_n = 1'b0;
    #2000;
    count_unknown("por_n low, clock stopped", por_outputs);
    por_n = 1'b1;
    #2000;
    clock_running = 1'b1;
    clocks(300);
    count_unknown("clock returned after both resets", por_outputs);
    count_unknown("clock returned, no por_n", reset_outputs);

    // POR AND RST_N IN HOLD, CLOCK RUNNING
    // BELOW stays high, so HOLD runs source pulses until it is reset.
    insert_en = 1'b1;
    below = 1'b1;
    clocks(3);
    pulse_start(5'd0);
    clocks(30);
    count_unknown("in a source pulse of HOLD", por_outputs);
    count_unknown("in a source pulse of HOLD, no por_n", reset_outputs);
    @(negedge clk);
    por_n = 1'b0;
    clocks(3);
    count_unknown("por_n low in HOLD, clock running", por_outputs);
    @(negedge clk);
    por_n = 1'b1;
    clocks(5);
    pulse_start(5'd0);
    clocks(30);
    @(negedge clk);
    rst_n = 1'b0;
    clocks(5);
    count_unknown("RST_N low in HOLD", por_outputs);
    count_unknown("RST_N low in HOLD, no por_n", reset_outputs);
    @(negedge clk);
    rst_n = 1'b1;
    insert_en = 1'b0;
    below = 1'b0;
    clocks(5);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test: %0d checks failed", failures);
    $finish;
  end

endmodule
