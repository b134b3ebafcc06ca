# Sequencer through the stock flow

The sequencer is taken through the kit's stock OpenROAD flow by flow/run.sh, which the flow bench runs. The configuration is flow/config.mk with the constraints of flow/constraint.sdc (1 MHz on clk, 5 % derate, input delays of 300 ns and 10 ns, output delays of 200 ns and 0 ns). The flow repairs both Liberty corners (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C) with a hold margin of 0.3 ns. por_n is a false path, because the supply monitor asserts and releases it with no relation to the clock. The sequencer holds no state that leaves IDLE until RST_N has passed its synchroniser.

## Results

From `signoff sim signoff/stim.toml flow --corner tt` on the routed and extracted layout:

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 698.31 ns | 0.680 ns |
| fast | 699.32 ns | 0.284 ns |

The worst hold path runs from the heartbeat register to its output port, which has an output delay of 0 ns. Detailed routing ends with no DRC violation, no antenna violation and no global routing overflow. The design is 3,843 um2 at 39 % utilisation.

The flow takes about 200 CPU seconds on one thread (184 s user, 17 s system, 196 s elapsed).

## Reading the reports

The OpenSTA of this flow has no `-corner` on `report_worst_slack`, so the flow's final report gives only the worst of both corners. A final-report hook (flow/corner_slack.tcl) writes `report_checks -scenes CORNER -format slack_only` for each corner and check into 6_corner_slack.rpt. flow/read_reports.py takes the worst of the two corners and requires it to agree with the finish metrics within 2 ps. It counts violations from the metrics of detailed and global routing and requires the DRC report to list as many markers as the metrics count.

`make lvs` is not run, because it fails as installed.
