// Phase sequencer of the stimulator channel.
`timescale 1ns / 1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       por_n,
  input  logic       start,
  input  logic [4:0] code,
  input  logic       latch_q,
  input  logic       clock_stopped,
  input  logic       insert_en,
  input  logic       above,      // electrode monitor, ELEC above the window
  input  logic       below,      // electrode monitor, ELEC below the window
  output logic [4:0] code_q,
  output logic       cathodic_on,
  output logic       anodic_set,
  output logic       anodic_stop,
  output logic       int_reset,
  output logic       busy,
  output logic       fault,
  output logic       heartbeat,  // CLK divided by 8, for the clock watchdog
  output logic       mon_en,     // electrode monitor power
  output logic       insert_p,   // source pulse of the hold stage
  output logic       held        // last hold stage ended inside the window
);

  // PHASE LENGTHS IN CLOCKS
  localparam logic [7:0] CATHODIC_CLOCKS = 8'd100;
  localparam logic [7:0] GAP_CLOCKS      = 8'd10;
  localparam logic [7:0] ARM_CLOCKS      = 8'd3;    // after the anodic_set clock
  localparam logic [7:0] TIMEOUT_CLOCKS  = 8'd150;  // from the rise of anodic_set
  localparam logic [7:0] DONE_CLOCKS     = 8'd2;
  localparam logic [7:0] MONITOR_CLOCKS  = 8'd12;   // mon_en rise to the first capture
  localparam logic [7:0] PULSE_CLOCKS    = 8'd20;
  localparam logic [7:0] RECOVERY_CLOCKS = 8'd10;   // pulse end to the next capture
  localparam logic [7:0] PULSE_LIMIT     = 8'd128;
  localparam logic [4:0] PULSE_CODE      = 5'd2;

  // STATES
  localparam logic [3:0] IDLE     = 4'd0;
  localparam logic [3:0] LOAD     = 4'd1;  // code applied, integrator still in reset
  localparam logic [3:0] RELEASE  = 4'd2;
  localparam logic [3:0] CATHODIC = 4'd3;
  localparam logic [3:0] GAP      = 4'd4;
  localparam logic [3:0] SET      = 4'd5;  // anodic_set pulse
  localparam logic [3:0] ARM      = 4'd6;  // wait for the latch to be seen high
  localparam logic [3:0] WATCH    = 4'd7;  // wait for the latch to be seen low
  localparam logic [3:0] STOP     = 4'd8;  // anodic_stop held
  localparam logic [3:0] DONE     = 4'd9;
  localparam logic [3:0] MON_ON   = 4'd10;  // electrode monitor settling
  localparam logic [3:0] SAMPLE   = 4'd11;
  localparam logic [3:0] SINK     = 4'd12;  // cathodic_on pulse
  localparam logic [3:0] SOURCE   = 4'd13;  // insert_p pulse
  localparam logic [3:0] RECOVER  = 4'd14;

  logic [1:0] reset_sync;  // rst_n, low while reset is requested
  logic [1:0] latch_sync;
  logic [1:0] stop_sync;   // clock_stopped from the watchdog
  logic [1:0] insert_sync;
  logic [1:0] above_sync;
  logic [1:0] below_sync;
  logic       start_last;
  logic [2:0] beat;
  // Keep the binary encoding, so that por_n clears the state register to IDLE and synthesis
  // needs no flop with an asynchronous set.
  (* fsm_encoding = "none" *) logic [3:0] state;
  logic [3:0] state_next;
  logic [7:0] count, count_next;
  logic [4:0] code_next;
  logic       fault_next;
  logic [7:0] pulses, pulses_next;  // pulses of this HOLD stage
  logic       last_sink, last_sink_next;
  logic       held_next;
  logic       int_release;  // int_reset inverted, so that por_n leaves the integrator in reset

  // The HOLD states are listed because Icarus has no inside operator
  function automatic logic in_hold(input logic [3:0] value);
    return value == MON_ON || value == SAMPLE || value == SINK || value == SOURCE
      || value == RECOVER;
  endfunction

  logic reset_request, latch_seen, stop_seen, start_accepted, cycle_start;
  logic insert_seen, above_seen, below_seen, hold_requested, holding_next, reversal;

  assign reset_request  = ~reset_sync[1];
  assign latch_seen     = latch_sync[1];
  assign stop_seen      = stop_sync[1];
  assign insert_seen    = insert_sync[1];
  assign above_seen     = above_sync[1];
  assign below_seen     = below_sync[1];
  assign start_accepted = start & ~start_last & (code != 5'd0) & ~reset_request;
  assign cycle_start    = state == IDLE && start_accepted;
  assign hold_requested = start & ~start_last & (code == 5'd0) & insert_seen & ~reset_request;
  assign holding_next   = in_hold(state_next);
  assign reversal       = pulses != 8'd0 && above_seen != last_sink;
  assign int_reset      = ~int_release;
  assign heartbeat      = beat[2];

  // NEXT STATE
  always_comb begin
    state_next     = state;
    count_next     = count + 8'd1;
    code_next      = code_q;
    fault_next     = fault;
    pulses_next    = pulses;
    last_sink_next = last_sink;
    held_next      = held;

    case (state)
      IDLE: begin
        count_next = 8'd0;
        if (reset_request) begin
          code_next  = 5'd0;
          fault_next = 1'b0;
        end else if (start_accepted) begin
          state_next = LOAD;
          code_next  = code;
          fault_next = 1'b0;
          held_next  = 1'b0;
        end else if (hold_requested) begin
          state_next  = MON_ON;
          code_next   = PULSE_CODE;
          pulses_next = 8'd0;
          held_next   = 1'b0;
        end
      end

      LOAD: begin
        count_next = 8'd0;
        if (reset_request) begin
          state_next = IDLE;
          code_next  = 5'd0;
        end else begin
          state_next = RELEASE;
        end
      end

      RELEASE: begin
        count_next = 8'd0;
        if (reset_request) begin
          state_next = IDLE;
          code_next  = 5'd0;
        end else begin
          state_next = CATHODIC;
        end
      end

      // A reset ends the cathodic phase early but the anodic phase still runs, because the
      // integrator holds the only record of the charge already delivered.
      CATHODIC:
        if (reset_request || count == CATHODIC_CLOCKS - 8'd1) begin
          state_next = GAP;
          count_next = 8'd0;
        end

      GAP:
        if (count == GAP_CLOCKS - 8'd1) begin
          state_next = SET;
          count_next = 8'd0;
        end

      SET:
        state_next = ARM;

      // The synchroniser still shows the old low level for two clocks after anodic_set, so the
      // end of the phase is looked for only once the latch has been seen high.
      ARM:
        if (latch_seen) begin
          state_next = WATCH;
        end else if (count == ARM_CLOCKS) begin
          state_next = STOP;
          fault_next = 1'b1;
        end

      WATCH:
        if (!latch_seen) begin
          state_next = DONE;
          count_next = 8'd0;
        end else if (count == TIMEOUT_CLOCKS - 8'd1) begin
          state_next = STOP;
          fault_next = 1'b1;
        end

      STOP:
        if (!latch_seen) begin
          state_next = DONE;
          count_next = 8'd0;
        end

      // DONE lasts two clocks. The watchdog clears its flag when the integrator reset closes, and a
      // flag caught on that edge needs the second clock to pass the synchroniser.
      DONE: begin
        if (count == DONE_CLOCKS - 8'd1) begin
          count_next = 8'd0;
          if (insert_seen && !reset_request) begin
            state_next  = MON_ON;
            code_next   = PULSE_CODE;
            pulses_next = 8'd0;
          end else begin
            state_next = IDLE;
          end
        end
        if (reset_request) begin
          code_next  = 5'd0;
          fault_next = 1'b0;
        end
      end

      // HOLD
      // The synchroniser output read in SAMPLE was captured one clock earlier, so MON_ON and
      // RECOVER run one clock past their capture edge.
      MON_ON:
        if (count == MONITOR_CLOCKS) state_next = SAMPLE;

      RECOVER:
        if (count == RECOVERY_CLOCKS) state_next = SAMPLE;

      SAMPLE: begin
        state_next = IDLE;
        count_next = 8'd0;
        if (!insert_seen || (above_seen && below_seen)) begin
          held_next = 1'b0;
        end else if (!above_seen && !below_seen) begin
          held_next = 1'b1;
        end else if (pulses == PULSE_LIMIT || reversal) begin
          // One pulse cannot carry the electrode across the window, so a reversal is a stale
          // reading and is not answered.
          held_next = 1'b0;
        end else begin
          state_next     = above_seen ? SINK : SOURCE;
          pulses_next    = pulses + 8'd1;
          last_sink_next = above_seen;
        end
      end

      SINK, SOURCE:
        if (count == PULSE_CLOCKS - 8'd1) begin
          state_next = RECOVER;
          count_next = 8'd0;
        end

      default: begin
        state_next = IDLE;
        count_next = 8'd0;
      end
    endcase

    // A reset ends HOLD at once, because the integrator holds no record there
    if (reset_request && in_hold(state)) begin
      state_next = IDLE;
      count_next = 8'd0;
      code_next  = 5'd0;
      fault_next = 1'b0;
    end
    if (reset_request) held_next = 1'b0;

    // A clock stop while the integrator reset was open may have moved its record
    if (stop_seen && state != IDLE) fault_next = 1'b1;
  end

  // REGISTERS
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      reset_sync  <= 2'b00;
      latch_sync  <= 2'b00;
      stop_sync   <= 2'b00;
      insert_sync <= 2'b00;
      above_sync  <= 2'b00;
      below_sync  <= 2'b00;
      start_last  <= 1'b0;
      beat        <= 3'd0;
      state       <= IDLE;
      count       <= 8'd0;
      code_q      <= 5'd0;
      fault       <= 1'b0;
      pulses      <= 8'd0;
      last_sink   <= 1'b0;
      cathodic_on <= 1'b0;
      anodic_set  <= 1'b0;
      anodic_stop <= 1'b0;
      int_release <= 1'b0;
      busy        <= 1'b0;
      mon_en      <= 1'b0;
      insert_p    <= 1'b0;
      held        <= 1'b0;
    end else begin
      reset_sync  <= {reset_sync[0], rst_n};
      latch_sync  <= {latch_sync[0], latch_q};
      stop_sync   <= {stop_sync[0], clock_stopped};
      insert_sync <= {insert_sync[0], insert_en};
      above_sync  <= {above_sync[0], above};
      below_sync  <= {below_sync[0], below};
      start_last  <= start;
      // The heartbeat is also cleared while a reset is held in IDLE, so it starts from a known count
      // even where por_n has not reached the flops. It toggles on the edge that takes START, so the
      // watchdog has seen an edge one clock before the integrator reset opens, however long a reset
      // held it or the clock stopped in IDLE; its count restarts there.
      beat        <= (state == IDLE && reset_request) ? 3'd0
                     : cycle_start ? {~beat[2], 2'b00} : beat + 3'd1;
      state       <= state_next;
      count       <= count_next;
      code_q      <= code_next;
      fault       <= fault_next;
      pulses      <= pulses_next;
      last_sink   <= last_sink_next;
      cathodic_on <= state_next == CATHODIC || state_next == SINK;
      anodic_set  <= state_next == SET;
      anodic_stop <= state_next == STOP;
      int_release <= state_next != IDLE && state_next != LOAD && state_next != DONE
                     && !holding_next;
      busy        <= state_next != IDLE;
      mon_en      <= holding_next;
      insert_p    <= state_next == SOURCE;
      held        <= held_next;
    end
  end

endmodule
