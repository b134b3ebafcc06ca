.subckt stim_channel VDD VSS VDDD IREF VREF ELEC CLK RST_N START
+ CODE0 CODE1 CODE2 CODE3 CODE4
+ TRIM_N0 TRIM_N1 TRIM_N2 TRIM_N3 TRIM_N4
+ TRIM_P0 TRIM_P1 TRIM_P2 TRIM_P3 TRIM_P4
+ FAULT BUSY INSERT_EN HELD

* BIAS
xbias VDD VSS IREF idacn idacp ibstn ibstp iint icmp imon irepn irepp bias

* LOGIC INPUTS
* CLK, RST_N, START, CODE and INSERT_EN go to the sequencer alone, so they
* enter it through its input bridges with only their wire load.
xwclk CLK VSS cparasitic c=20f
xwrst RST_N VSS cparasitic c=20f
xwstart START VSS cparasitic c=20f
xwc0 CODE0 VSS cparasitic c=20f
xwc1 CODE1 VSS cparasitic c=20f
xwc2 CODE2 VSS cparasitic c=20f
xwc3 CODE3 VSS cparasitic c=20f
xwc4 CODE4 VSS cparasitic c=20f
xwins INSERT_EN VSS cparasitic c=20f

* SEQUENCER
* The d_cosim model (stim_sequencer) is defined by the deck, because the
* compiled sequencer's path is only known there.
aadc [CLK RST_N por_lv START CODE0 CODE1 CODE2 CODE3 CODE4 latch_lv stop_lv INSERT_EN above_lv below_lv]
+ [d_clk d_rst_n d_por_n d_start d_code0 d_code1 d_code2 d_code3 d_code4 d_latch d_stop d_insert d_above d_below]
+ stim_adc
aseq [d_clk d_rst_n d_por_n d_start d_code4 d_code3 d_code2 d_code1 d_code0 d_latch d_stop d_insert d_above d_below]
+ [d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_cath d_aset d_astop d_intr d_busy d_fault d_beat d_mon d_insp d_held]
+ stim_sequencer
adac [d_cq0 d_cq1 d_cq2 d_cq3 d_cq4 d_cath d_aset d_astop d_intr d_busy d_fault d_beat d_mon d_insp d_held]
+ [sq0 sq1 sq2 sq3 sq4 scath saset sastop sintr sbusy sfault sbeat smon sinsp sheld] stim_dac

* A single threshold: a band between in_low and in_high passes each clock edge
* through an unknown level, which Icarus takes as two rising edges.
.model stim_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model stim_dac dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)

* OUTPUT BUFFERS AT VDDD
xoq0 lq0 sq0 VDDD VSS sg13g2_buf_1
xoq1 lq1 sq1 VDDD VSS sg13g2_buf_1
xoq2 lq2 sq2 VDDD VSS sg13g2_buf_1
xoq3 lq3 sq3 VDDD VSS sg13g2_buf_1
xoq4 lq4 sq4 VDDD VSS sg13g2_buf_1
xocath lcath scath VDDD VSS sg13g2_buf_1
xoaset laset saset VDDD VSS sg13g2_buf_1
xoastop lastop sastop VDDD VSS sg13g2_buf_1
xointr lintr sintr VDDD VSS sg13g2_buf_1
xobusy BUSY sbusy VDDD VSS sg13g2_buf_1
xofault FAULT sfault VDDD VSS sg13g2_buf_1
xobeat lbeat sbeat VDDD VSS sg13g2_buf_1
xomon lmon smon VDDD VSS sg13g2_buf_1
xoinsp linsp sinsp VDDD VSS sg13g2_buf_1
xoheld HELD sheld VDDD VSS sg13g2_buf_1

* LEVEL SHIFTERS UP
xlu0 VDD VDDD VSS lq0 cq0 cq0_n level_up
xlu1 VDD VDDD VSS lq1 cq1 cq1_n level_up
xlu2 VDD VDDD VSS lq2 cq2 cq2_n level_up
xlu3 VDD VDDD VSS lq3 cq3 cq3_n level_up
xlu4 VDD VDDD VSS lq4 cq4 cq4_n level_up
xlucath VDD VDDD VSS lcath cath cath_n level_up
xluaset VDD VDDD VSS laset aset aset_n level_up
xluastop VDD VDDD VSS lastop astop astop_n level_up
xluintr VDD VDDD VSS lintr intr intr_n level_up
xlurst VDD VDDD VSS RST_N rstn_hv rstn_hv_n level_up
xlubeat VDD VDDD VSS lbeat beat beat_n level_up
xlumon VDD VDDD VSS lmon mon_en mon_en_n level_up
xluinsp VDD VDDD VSS linsp insp insp_n level_up

* SUPPLY MONITOR AND LEVEL SHIFTERS DOWN
xmon VDD VSS VDDD imon rstn_hv cath intr rdy en_mon intrst mon_pb supply_monitor
xldlatch VDD VDDD VSS anodic_q latch_lv level_down
xldrdy VDD VDDD VSS rdy por_lv level_down

* CLOCK WATCHDOG
* Both enables pass through the watchdog, which holds them off while the
* sequencer's heartbeat (CLK divided by 8) is stopped and leaves the latch set,
* so the anodic phase resumes with the clock. The sequencer reads the latch
* itself, not the gated enable. A source pulse of the hold stage (insp_n low)
* enters the anodic enable in the watchdog's gate and never passes the latch.
xwd VDD VSS beat beat_n mon_pb intrst en_mon anodic_off insp_n rdy en_n anodic_on stop_flag clock_watchdog
xldstop VDD VDDD VSS stop_flag stop_lv level_down

* ELECTRODE MONITOR
* Powered by the sequencer in the hold stage only
xelmon VDD VSS ELEC VREF mon_pb mon_en mon_en_n above below electrode_monitor
xldabove VDD VDDD VSS above above_lv level_down
xldbelow VDD VDDD VSS below below_lv level_down

* CATHODIC PATH
xdacn VDD VSS com_n idacn en_n cq0 cq1 cq2 cq3 cq4 dac_n
xsplitn VDD VSS com_n tap_n main_n SUM en_n irepn TRIM_N0 TRIM_N1 TRIM_N2 TRIM_N3 TRIM_N4 splitter_n
xboostn VDD VSS tap_n main_n ELEC en_n ibstn booster_n

* ANODIC PATH
xdacp VDD VSS com_p idacp anodic_on cq0 cq1 cq2 cq3 cq4 dac_p
xsplitp VDD VSS com_p tap_p main_p SUM anodic_on irepp TRIM_P0 TRIM_P1 TRIM_P2 TRIM_P3 TRIM_P4 splitter_p
xboostp VDD VSS tap_p main_p ELEC anodic_on ibstp booster_p

* CHARGE DETECTOR
xint VDD VSS VREF SUM OUT intrst cq0 cq1 cq2 cq3 cq4 iint integrator
xcmp VDD VSS SUM OUT trip icmp comparator
xlatch VDD VSS aset trip astop rdy anodic_q anodic_off latch

* ESTIMATED WIRE LOADS
* The electrode pad route is the long net; the logic nets cross the channel once.
* The drawn splitter cores carry their own com, tap and main wiring, and the drawn
* integrator, whose array the comparator sits beside, carries SUM and OUT.
xwelec ELEC VSS cparasitic c=400f
xwvref VREF VSS cparasitic c=150f
xwan anodic_on VSS cparasitic c=120f
xwenn en_n VSS cparasitic c=120f
xwtrip trip VSS cparasitic c=20f
xwq0 cq0 VSS cparasitic c=100f
xwq1 cq1 VSS cparasitic c=100f
xwq2 cq2 VSS cparasitic c=100f
xwq3 cq3 VSS cparasitic c=100f
xwq4 cq4 VSS cparasitic c=100f
xwanq anodic_q VSS cparasitic c=20f
xwanoff anodic_off VSS cparasitic c=20f
xwenm en_mon VSS cparasitic c=20f
xwbeat beat VSS cparasitic c=20f
xwbeatn beat_n VSS cparasitic c=20f
xwmon mon_en VSS cparasitic c=20f
xwmonn mon_en_n VSS cparasitic c=20f
xwinsp insp_n VSS cparasitic c=20f
xwabove above VSS cparasitic c=20f
xwbelow below VSS cparasitic c=20f
.ends stim_channel
