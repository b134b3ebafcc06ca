// Full-scale pulse train of the channel model at 5 Hz, run until the electrode offset settles.
`timescale 1ns / 1ps

module train_tb;

  localparam realtime CLOCK = 1000.0;
  localparam real     PERIOD = 0.2;                // s, 5 Hz
  localparam realtime SETTLE_AFTER = 20000.0;      // from the anodic current off to the reading
  localparam realtime CYCLE_LIMIT = 400000.0;      // from START to the anodic current off
  localparam real     SETTLED = 1e-8;              // V of offset change per cycle, about 1 uV from steady
  localparam int      MOST_CYCLES = 3000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       por_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] code = 5'd31;
  logic       insert_en = 1'b0;
  logic       fault, busy;
  logic       held;

  stim_channel #(.REFRESH_NS(0.0)) u_channel (.clk, .rst_n, .start, .por_n, .code, .insert_en, .fault, .busy, .held);

  always #(CLOCK / 2) clk = ~clk;

  // CYCLES
  int      trace = 0;
  string   trace_path;
  int      cycles = 0;
  real     offset = 0.0, offset_last = 0.0;
  realtime started_at, anodic_off_at = -1.0;
  bit      settled = 1'b0;

  always @(negedge u_channel.source_on) anodic_off_at = $realtime;

  initial begin
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "train_tb: cannot write %s", trace_path);
      $fdisplay(trace, "cycle,offset_mv");
    end

    // POWER-UP AND RESET
    #(2 * CLOCK) por_n = 1'b1;
    #(5 * CLOCK) rst_n = 1'b1;
    #(10 * CLOCK);

    while (!settled && cycles < MOST_CYCLES) begin
      @(negedge clk);
      started_at = $realtime;
      start = 1'b1;
      #(2 * CLOCK) start = 1'b0;

      // END OF THE ANODIC PHASE
      anodic_off_at = -1.0;
      while (anodic_off_at < 0.0 && $realtime - started_at < CYCLE_LIMIT) @(posedge clk);
      if (anodic_off_at < 0.0) $fatal(1, "train_tb: cycle %0d did not end", cycles + 1);
      #(anodic_off_at + SETTLE_AFTER - $realtime);
      if (busy !== 1'b0) $fatal(1, "train_tb: cycle %0d still busy", cycles + 1);

      // OFFSET JUST AFTER THE CYCLE
      u_channel.update();
      offset = u_channel.v_ch;
      cycles++;
      if (trace != 0) $fdisplay(trace, "%0d,%g", cycles, offset * 1e3);
      settled = cycles > 1 && (offset - offset_last < SETTLED && offset_last - offset < SETTLED);
      offset_last = offset;

      // IDLE TO THE NEXT START
      u_channel.skip_idle(PERIOD - ($realtime - started_at) * 1e-9);
    end
    if (!settled) $fatal(1, "train_tb: offset still moving after %0d cycles", cycles);

    $display("offset_5hz_mv = %g", offset * 1e3);
    $display("cycles = %0d", cycles);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
