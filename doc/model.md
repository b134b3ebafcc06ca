# Channel model

The real-number model (module stim_channel in model/stim_channel.sv) runs one channel around the sequencer's own RTL in Icarus. It carries the records that are too long for the transistor channel, such as the 5 Hz electrode offset, and its residual stands beside the transistor cycle in the channel bench. Every parameter comes from the block runs at the corner in question (the paths deck, the comparator deck, the electrode monitor deck and, in `make model-codes`, the lag deck), and the electrode is the specification's. The model is event-driven. Between two events every current is constant, so the integrator's record is linear in time and C_H follows R_F in closed form. A full-scale cycle costs about 0.1 CPU seconds.

## Equations

Each code-dependent figure is a straight line through its values at codes 1 and 31, so the model meets the block runs exactly at both codes.

- The DAC current of each polarity is D(k), the sum of the tap and electrode currents of the block run.
- The tap current is I_tap(k) = s D(k) + I_b. The share s and the fixed current I_b are fitted exactly through codes 1 and 31. I_b stands for the booster offset, which moves a fixed current between the main branch and the tap at every code. The electrode current is D(k) - I_tap(k).
- The record is a charge q on the feedback capacitance C(k), so OUT - SUM = q / C(k). The N tap raises it and the P tap lowers it. While the integrator reset is closed, q is 0, and when it opens q starts from the injection charge.
- While the source path runs with the integrator open, SUM lags the ramp by a millivolt or two, so the unselected units and SUM's own capacitance hold part of the P tap's charge (the lag, L(k), about 90 fC at code 1). L(k) is added to q at the anodic turn-on and taken off again at the turn-off, so the comparator trips L(k) / I_tap later. The sink phase has the opposite lag, which returns to the record in the gap and leaves nothing at the trip, so it is left out.

The lag pair comes from the lag deck (benches/mismatch_lag.sp), which runs the source path alone into the open integrator at code 31 and then at code 1, with the sink path off. It reads the held charge 2, 3 and 4 steps into each window (steps of 1 us at code 31 and 4 us at code 1) and carries it to its settled value by Aitken's rule. The deck costs about 40 CPU seconds at tt, at 3.3 V as at 2.9 V, against 55 for the paths deck. `make model-codes` runs it.

The mismatch command, the channel bench and the model_blocks test leave the lag deck out, and their model takes the lag pair as zero. Mismatch moves the integrator's dynamics little, the deck would add about 20 CPU minutes over 30 samples, and at code 31, where the channel bench compares the model with the transistors, the lag moves the residual by 0.15 pC to 0.7 pC (table below). CI stays within its CPU allowance that way. At tt, 2.9 V without mismatch the deck gives lag_31 = -2.4 fC and lag_1 = 89 fC. Without them the residual at code 31 is 0.3 pC less negative (-0.0107 nC against -0.0111 nC), and at code 1 the residual is 11.7 pC lower and the anodic phase 3.84 us shorter (99.15 us against 102.99 us).
- The comparator trips when q falls to C V_os. The crossing is planned from the slope of q, and the latch clears comparator_delay later, which turns DAC_P off at once.
- The edge charges enter as steps at each enable edge. A cathodic edge takes its electrode charge from the electrode and adds its tap charge to the record. An anodic edge gives its electrode charge to the electrode and takes its tap charge from the record. The step at the anodic turn-on (design review, R17) is in edge_elec_p_on and edge_tap_p_on.
- Over an interval Δ with current i, v_ch goes to v_ch e^(-x) + i R_F (1 - e^(-x)), with x = Δ / (R_F C_H). v_elec = v_ch + R_S i.

With equal shares and no edges the residual of a cycle reduces to the comparator terms of the charge balance, -(I_el / I_tap) C V_os + I_el,P t_d, plus the leakage through R_F during the cycle (about +0.05 pC at full scale).

With INSERT_EN high the sequencer adds its HOLD stage (see Hold stage below).

The latch is reset-dominant. anodic_set sets it, and the comparator, anodic_stop and the supply monitor (por_n low) clear it. por_n low also turns both DACs off and closes the integrator reset. The source pulses of HOLD (insert_p) join the latch output ahead of the watchdog's gate, so the source DAC is on while por_n is high, the latch is set or insert_p is high, and the watchdog has not stopped. The clock watchdog turns both DACs off 8.09 us after the last heartbeat edge and leaves the latch set, so the anodic phase resumes with the next heartbeat edge. Its flag (clock_stopped) is set by the stop and held clear while the integrator reset is closed. The 8.09 us is the later of the two trip times in the watchdog's own block test at tt (8.08 us with the heartbeat stopped low, 8.09 us stopped high) and is the only value in the model not read from the figure file.

## Hold stage

The electrode monitor is a window comparator on v_elec, powered by mon_en. ABOVE rises when v_elec reaches above_on_mv and falls when it drops below above_off_mv, and BELOW likewise on the negative side. Both are low while mon_en is low. Where an off edge lies beyond its on edge (a comparator without hysteresis whose edges the sweep reads a step apart) the on edge alone decides, so the output cannot chatter. The outputs are brought up to date at every falling clock edge while mon_en is high, half a clock ahead of the sequencer's capture.

A HOLD pulse is a cathodic or anodic phase at code_q = 2 with the integrator reset closed. Its current and edge charges come from the same straight lines through codes 1 and 31 as the phases, so no figure of its own is needed, and its tap current goes into the closed reset and leaves the record at zero. During a pulse v_elec sits R_S times the pulse current off C_H, and the model's monitor sees that drop as the real one does.

The model leaves out the following:

- The monitor's settling after mon_en and its recovery after a pulse. The outputs follow v_elec at once. The sequencer waits 12 clocks from mon_en and 10 clocks after every pulse before it captures, and the monitor bench holds settling and recovery to 8 us at every corner, so a reading in the model is the one the monitor gives by then. The sequencer bench plays a slow monitor by forcing stale outputs until just before each capture.
- The monitor's own enable edges, which move less than 1 pC into ELEC.
- Any current of the monitor into ELEC, which touches only gates.

The monitor figures are optional in the file, as a set of four, and are read whenever the file has them. A HOLD stage run on a file without them stops at the rise of mon_en with a message, so a cycle or a train with INSERT_EN low still runs from the paths and comparator figures alone (model-codes and the model_blocks test).

## Figure file

The file is given by +figures=PATH. Lines of the form `name = value` are figures and all other lines are ignored, so the block-run logs can simply be concatenated. CODE is 31 or 1.

| Figure | Meaning | Unit |
|---|---|---|
| tap_n_CODE, tap_p_CODE | settled tap current | A |
| elec_n_CODE, elec_p_CODE | settled electrode current | A |
| offset_n_CODE, offset_p_CODE | booster offset, printed only | V |
| cap_CODE | feedback capacitance at the code | F |
| edge_tap_n_on_CODE and the like | charge beyond the settled current at each enable edge | C |
| comparator_offset | OUT - SUM at the trip, positive when it trips early | V |
| comparator_delay | from the crossing to the latch output falling | s |
| lag_CODE (optional, both or neither) | source tap charge held off the feedback capacitance on a settled ramp, positive when the record falls less than the tap charge (the lag deck) | C |
| injection_CODE (optional, both or neither) | charge left on the feedback capacitance when the reset opens, positive in the direction of the cathodic record | C |
| above_on_mv, above_off_mv, below_on_mv, below_off_mv (optional, all four or none) | monitor edges as distances from VREF, positive on the edge's own side (the monitor deck) | mV |
| rs, ch, rf (optional) | electrode, 8 kOhm, 200 nF and 100 MOhm when absent | Ohm, F |

The reader is the package in model/figures.sv. A missing, repeated, non-numeric or non-finite figure stops the run with a message and exit status 1, and so does a current, capacitance or electrode value that is not positive, or a negative delay.

## Interface

| Port | Direction | Notes |
|---|---|---|
| clk, rst_n, start | in | as on the channel |
| por_n | in | the supply monitor's release, low holds the safe state |
| code[4:0] | in | latched at START by the sequencer |
| insert_en | in | electrode hold by short-pulse insertion |
| fault, busy, held | out | from the sequencer |

| State | Unit | Meaning |
|---|---|---|
| latch_q, clock_stopped | | latch output and watchdog flag |
| window_above, window_below | | monitor outputs, the sequencer's above and below |
| i_elec | A | electrode current, positive out of the channel |
| v_ch | V | across C_H, electrode side less VREF |
| v_elec | V | ELEC less VREF |
| v_int | V | OUT less SUM |
| q_elec | C | charge delivered so far |

The state is brought up to date at every event and every REFRESH_NS (100 ns by default, 0 for events only). A bench that reads it at another moment calls update() first. skip_idle(seconds) steps C_H through an idle time in closed form without advancing simulation time, so the sequencer's clock and the watchdog see nothing of it. It stops the run if a DAC is on.

## Testbenches

`make model` builds build/model/cycle_tb.vvp, build/model/train_tb.vvp and build/model/hold_tb.vvp.

The cycle testbench applies por_n and RST_N, then START at +code=N (31 when absent), and runs one cycle to 20 us after the latch clears. It prints residual_nc (C_H times the change of v_ch from START to that moment), anodic_us (from DAC_P on to the latch clearing), cathodic_nc (up to 2 us after DAC_N is off), comparator_ended (1 when the latch cleared with anodic_stop low), fault, and the parameters at the code (tap_share_n, tap_share_p, booster_offset_n_mv, booster_offset_p_mv, comparator_offset_mv, comparator_delay_ns). +trace=PATH writes t_us, i_elec_ua, v_ch_mv and v_int_mv every 0.2 us. The exit status is 1 when the cycle does not end within 400 us of START.

The train testbench runs full-scale cycles at 5 Hz, stepping each idle time with skip_idle, until the offset just after a cycle changes by less than 10 nV from one cycle to the next (about 1 uV from its steady value). It prints offset_5hz_mv and cycles, and stops with status 1 after 3,000 cycles. +trace=PATH writes the offset after each cycle.

With +insert_en=1 every cycle ends in a HOLD stage, and the offset is the rest voltage (v_elec) 2 us after BUSY falls. The rest voltage does not settle to one value once pulses come every few cycles, so the train then works in blocks of 100 cycles (about R_F C_H / T) and stops when the rest voltage farthest from VREF in a block moves by less than 50 uV from the block before, both blocks with pulses. Without pulses in the last block it stops on the 10 nV rule above. It prints hold_5hz_mv (the farthest rest voltage of the last 100 cycles), pulses and held_low (pulses and HOLD stages that ended with HELD low in those cycles) and cycles. A HOLD that has not ended 5 ms after START stops the run.

The hold testbench sets C_H to +start_mv=V, raises INSERT_EN and runs one HOLD stage alone (a START with code 0). It prints rest_mv, held, fault, sink_pulses, source_pulses, charge_pc (the electrode charge of all pulses, positive for source pulses) and hold_us.

## Results

The channel bench runs the block runs at its corner, feeds them to the model and prints the model's residual beside the transistors'. These figures are from `signoff run` in the clean-clone CI at commit d547c8d, with the splitter cores extracted and every other block from its schematic.

| Corner | Transistors (nC) | Model (nC) | model_error_nc | offset_5hz_mv |
|---|---|---|---|---|
| tt | -0.0115 | -0.0079 | +0.0036 | -3.98 |
| ss_cold | -0.0147 | -0.0147 | -0.0001 | -7.40 |
| ff_hot | -0.0091 | -0.0033 | +0.0058 | -1.68 |

The limit of model_agreement is 0.05 nC. These rows are from before the lag figures. The block runs with the lag deck were then run at each corner by `signoff sim` (the channel bench's cells and settings, extracted splitter cores), and the model's cycle at code 31 on their figures gives the following.

| Corner | lag_31 (fC) | lag_1 (fC) | Transistors (nC) | Model (nC) | Model without the lag (nC) | Model less transistors (nC) |
|---|---|---|---|---|---|---|
| tt | -1.1 | 87.5 | -0.0115 | -0.0081 | -0.0079 | +0.0034 |
| ss_cold | -5.5 | 92.9 | -0.0147 | -0.0154 | -0.0147 | -0.0007 |
| ff_hot | 0.0 | 84.7 | -0.0091 | -0.0033 | -0.0033 | +0.0058 |

The model has no block run of the integrator's reset injection yet, so it takes that charge as zero, and the differences above bound what it leaves out together with the edges that the block runs take from a 1 kOhm enable rather than from the latch.

The figures below come from the model at commit ad235c6 on figure files copied from the block-run logs, beside the closed-form charge balance that the mismatch command used before the model took it over, on the same files. The nominal file is from the paths and comparator decks at tt, 3.3 V, 27 C without mismatch, and the sample file is from sample 1 of the 300-sample mismatch run at tt, 2.9 V.

| Figure | Nominal tt, model | Nominal tt, charge balance | Sample 1, model | Sample 1, charge balance |
|---|---|---|---|---|
| residual_nc at code 31 | -0.00792 | -0.00798 | -0.04407 | -0.04412 |
| anodic width at code 31 | 98.597 us | 98.597 us | 97.073 us | 97.073 us |
| anodic width at code 1 | 99.090 us | 99.090 us | 94.786 us | 94.786 us |
| residual_nc at code 1 | -0.00459 | -0.00459 | -0.01402 | -0.01402 |
| offset_5hz_mv | -3.98 (830 cycles) | | -22.15 (1,002 cycles) | |

The model and the charge balance differ by the leakage through R_F during the cycle, +0.05 pC at code 31. One cycle run takes 0.06 to 0.11 CPU seconds and one train run 1.4 to 2.0 CPU seconds.

With insertion and the nominal window of 12 mV at each edge, the nominal tt file (tests/cases/figures_tt.txt, the block runs at tt, 3.3 V) gives hold_5hz_mv = -3.98 mV after 830 cycles, the same as offset_5hz_mv, because the steady offset lies inside the window and no pulse is needed. The sample-1 file gives -12.00 mV with 18 pulses in the last 100 cycles (-22.15 mV without insertion), in 200 cycles and 0.8 CPU seconds.

## Own tests

tests/model_test.py runs the testbenches on the equal-share case (tests/cases/model_equal.txt) and its variants, and compares each figure with its closed form. Most cases set R_F to 1e30 ohm, so the leakage drops out and the residual meets the closed form to 1 fC.

- The lag pair (0.2 pC at code 31, 0.1 pC at code 1), each code on its own, lengthens the anodic phase by L / I_tap and adds 131 L to the residual. A half-given pair and a garbled lag stop the run.
- Equal shares, the comparator offset of either sign, a P share twice too high (-4.65 nC), an N share twice too high (ended by anodic_stop at 150 us, comparator_ended 0, FAULT), each kind of edge charge, the injection charge, and code 16 between the fitted codes.
- The train's steady offset against q / C_H / (1 - exp(-T / (R_F C_H))) within 1 % for the closed-form q, and within 0.2 % for the cycle's own residual with another electrode (100 nF, 50 MOhm).
- Agreement with the charge balance on the nominal and the sample file at codes 31 and 1.
- A missing, empty, repeated, garbled, NaN or infinite figure, a half-given injection pair, non-positive currents, capacitances and electrode values, a missing file, and a latch held clear by the comparator, each of which must stop the run with its message.
- Both traces.

- One HOLD stage on the equal-share case with edges at 12 mV: one pulse carries 6 uA x 131/132 x 20 us = 119.09 pC (0.595 mV on 200 nF), and from 20 mV below VREF it takes 14 source pulses to -11.66 mV, from 15 mV above 6 sink pulses to 11.43 mV, and none from inside the window. Edges of 8 mV and 16 mV check that each side reads its own figure.
- Both outputs high (edges that overlap), a reversal (one pulse of 29.8 mV on 4 nF jumps the window) and the 128-pulse limit (2 uF), each ending with HELD low.
- The train with insertion and edges at 8 mV: the farthest rest voltage lies within one cycle's drift (q / C_H plus the R_F discharge, 0.057 mV) inside the edge, with 9.6 +- 1.5 pulses a block, and with edges at 20 mV, beyond the steady offset, it gives the offset without insertion and no pulse.
- A HOLD stage or a train with insertion on a file without monitor figures, three of the four, and a garbled edge, each of which must stop the run.

tests/model_watchdog_tb.sv stops the clock for 20 us in the anodic phase and checks that DAC_P turns off 8.09 us after the last heartbeat edge, comes back with the next one, that the cycle still balances and ends with FAULT, and that a stop in idle is not flagged.

tests/model_blocks.sh runs the paths and comparator decks as they stand (tt, 2.9 V, 27 C, schematic splitters, no mismatch), the centre of the mismatch row, and the model at codes 31 and 1. Untrimmed, the cycle must end by the comparator with a residual within 0.1 nC, code 1 must last 90 us to 110 us, and both boosters must hold their systematic offsets within 0.5 mV. It gives -0.011 nC, 99.15 us and offsets under 3 uV. The planted fault booster_p_load_length (one degeneration resistor of booster_p's load at 690 um instead of 960 um) moves booster_offset_p_mv to -10.6 mV, the residual to -0.58 nC and code 1 to 35 us, and this test fails on all three.

`make model-codes` runs the same block decks at 3.3 V and the model at every code, beside the transistor runs (note "Model residual at every code").
