// Full-scale pulse train of the channel model at 5 Hz, run until the electrode offset settles.
`timescale 1ns / 1ps

module train_tb;

  localparam realtime CLOCK = 1000.0;
  localparam real     PERIOD = 0.2;                // s, 5 Hz
  localparam realtime SETTLE_AFTER = 20000.0;      // from the anodic current off to the reading
  localparam realtime CYCLE_LIMIT = 400000.0;      // from START to the anodic current off
  localparam real     SETTLED = 1e-8;              // V of offset change per cycle, about 1 uV from steady
  localparam int      MOST_CYCLES = 3000;
  localparam realtime HOLD_LIMIT = 5.0e6;          // from START to the end of HOLD, 3.9 ms at most
  localparam realtime REST_AFTER = 2000.0;         // from the end of HOLD to the reading
  localparam int      BLOCK = 100;                 // cycles, about R_F C_H / PERIOD
  localparam real     BLOCK_SETTLED = 5e-5;        // V of change of the block's extreme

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

  // HOLD PULSES
  int pulses = 0;

  always @(posedge u_channel.insert_p) pulses++;
  always @(posedge u_channel.cathodic_on) if (u_channel.mon_en === 1'b1) pulses++;

  // REST VOLTAGES OF THE LAST BLOCK
  // With insertion the rest voltage does not settle to a single value, because a pulse comes
  // every few cycles. The figure is then the rest voltage farthest from VREF in the last block
  // of cycles, and the train ends once that changes by less than BLOCK_SETTLED from one block
  // to the next with pulses in both.
  real rests[$];
  int  block_pulses[$];
  int  block_held_low[$];
  real extreme = 0.0, extreme_last = 0.0;
  bit  pulsed_last = 1'b0;

  function automatic real farthest();
    real result = 0.0;
    foreach (rests[i])
      if ((rests[i] < 0.0 ? -rests[i] : rests[i]) > (result < 0.0 ? -result : result))
        result = rests[i];
    return result;
  endfunction

  function automatic int block_total(input bit held_low);
    int total = 0;
    foreach (block_pulses[i]) total += held_low ? block_held_low[i] : block_pulses[i];
    return total;
  endfunction

  // CYCLES
  int      trace = 0;
  string   trace_path;
  int      cycles = 0;
  int      pulses_before;
  int      insertion = 0;
  real     offset = 0.0, offset_last = 0.0;
  realtime started_at, anodic_off_at = -1.0;
  bit      settled = 1'b0;

  always @(negedge u_channel.source_on) if (u_channel.mon_en !== 1'b1) anodic_off_at = $realtime;

  initial begin
    void'($value$plusargs("insert_en=%d", insertion));
    if (insertion != 0 && insertion != 1) $fatal(1, "train_tb: insert_en is %0d, not 0 or 1", insertion);
    insert_en = insertion[0];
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
      pulses_before = pulses;
      @(negedge clk);
      started_at = $realtime;
      start = 1'b1;
      #(2 * CLOCK) start = 1'b0;

      // END OF THE ANODIC PHASE
      anodic_off_at = -1.0;
      while (anodic_off_at < 0.0 && $realtime - started_at < CYCLE_LIMIT) @(posedge clk);
      if (anodic_off_at < 0.0) $fatal(1, "train_tb: cycle %0d did not end", cycles + 1);

      if (!insert_en) begin
        // OFFSET JUST AFTER THE CYCLE
        #(anodic_off_at + SETTLE_AFTER - $realtime);
        if (busy !== 1'b0) $fatal(1, "train_tb: cycle %0d still busy", cycles + 1);
        u_channel.update();
        offset = u_channel.v_ch;
        cycles++;
        settled = cycles > 1 && (offset - offset_last < SETTLED && offset_last - offset < SETTLED);
      end else begin
        // REST VOLTAGE AFTER HOLD
        while (busy !== 1'b0 && $realtime - started_at < HOLD_LIMIT) @(posedge clk);
        if (busy !== 1'b0) $fatal(1, "train_tb: HOLD after cycle %0d did not end", cycles + 1);
        #(REST_AFTER);
        u_channel.update();
        offset = u_channel.v_elec;
        cycles++;
        rests.push_back(offset);
        block_pulses.push_back(pulses - pulses_before);
        block_held_low.push_back(held !== 1'b1);
        if (rests.size() > BLOCK) begin
          void'(rests.pop_front());
          void'(block_pulses.pop_front());
          void'(block_held_low.pop_front());
        end
        if (block_total(1'b0) == 0) begin
          settled = cycles > 1 && (offset - offset_last < SETTLED && offset_last - offset < SETTLED);
        end else if (cycles % BLOCK == 0) begin
          extreme = farthest();
          settled = pulsed_last && (extreme - extreme_last < BLOCK_SETTLED
                                    && extreme_last - extreme < BLOCK_SETTLED);
          extreme_last = extreme;
          pulsed_last = 1'b1;
        end
      end
      if (trace != 0) $fdisplay(trace, "%0d,%g", cycles, offset * 1e3);
      offset_last = offset;

      // IDLE TO THE NEXT START
      u_channel.skip_idle(PERIOD - ($realtime - started_at) * 1e-9);
    end
    if (!settled) $fatal(1, "train_tb: offset still moving after %0d cycles", cycles);

    if (!insert_en) begin
      $display("offset_5hz_mv = %g", offset * 1e3);
    end else begin
      $display("hold_5hz_mv = %g", farthest() * 1e3);
      $display("pulses = %0d", block_total(1'b0));
      $display("held_low = %0d", block_total(1'b1));
    end
    $display("cycles = %0d", cycles);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
