# khova-stim datasheet

khova-stim is a charge-balanced biphasic stimulator channel for one electrode, built as IP on
IHP SG13G2 with sg13_hv devices. It delivers up to 93 uA in steps of 3 uA. Each polarity's
current passes through a MOS splitter that sends 1/132 of it to an integrator, and a comparator
ends the anodic phase when the integrator returns to its start level. The charge returned
therefore follows the charge taken, whatever the mismatch of the two DACs, and only the ratio of
the two splitters matters. That ratio is set by static trim pins.

```
                 VDD
                  |
    CODE ---> DAC_P (31 x 3 uA) <------------------------------+ anodic_on
                  |                                            |
              SPLIT_P  1 tap : 127 main + trim                 |
               |tap          |main                             |
          tap cascode    main cascode <- booster_p             |
               |             |                                 |
    SUM <------+             +--> ELEC -- R_S -- C_H || R_F -- VREF
    (VREF)     |             |                                 |
          tap cascode    main cascode <- booster_n             |
               |tap          |main                             |
              SPLIT_N  1 tap : 127 main + trim                 |
                  |                                            |
    CODE ---> DAC_N (31 x 3 uA) <-- cathodic_on                |
                  |                                            |
                 VSS                                           |
                                                               |
    SUM --[31 x Cu, switched by CODE]-- OUT, reset switch       |
    OUT, SUM --> comparator --> latch (reset) ------------------+
    sequencer (1 MHz, VDDD) --> level_up --> code, cathodic_on,
        anodic_set, anodic_stop, int_reset
    supply monitor --> DAC enables, latch reset, integrator reset,
        and the sequencer's asynchronous clear
    clock watchdog (sequencer heartbeat) --> DAC enables off when the
        clock stops, and a flag that raises FAULT for that cycle
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | | Analog supply, the battery rail |
| VSS | supply | | Ground of both domains |
| VDDD | supply | | Logic supply of the sequencer |
| IREF | input | VDD | Reference current, 3 uA sunk by the pin's source |
| VREF | input | VDD | Electrode reference and integrator virtual ground, VDD/2 |
| ELEC | inout | VDD | Electrode |
| CLK | input | VDDD | 1 MHz clock |
| RST_N | input | VDDD | Reset, active low, synchronised |
| START | input | VDDD | Cycle request, acted on at its rising edge in IDLE |
| CODE0 to CODE4 | input | VDDD | Amplitude, 3 uA per LSB, CODE4 the MSB, latched at START |
| TRIM_N0 to TRIM_N4 | input | VDD | Static trim of the sinking splitter, TRIM_N4 the MSB |
| TRIM_P0 to TRIM_P4 | input | VDD | Static trim of the sourcing splitter, TRIM_P4 the MSB |
| FAULT | output | VDDD | High when the last cycle was not ended by the comparator or saw a clock stop |
| BUSY | output | VDDD | High while a cycle or a hold stage is in progress |
| INSERT_EN | input | VDDD | Hold mode, synchronised; high makes every cycle end in a hold stage |
| HELD | output | VDDD | High when the last hold stage ended with ELEC inside the window |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VDD | 2.9 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| IREF, sunk | | 3 | | uA |
| VREF | | VDD/2 | | V |
| CLK frequency | | 1 | | MHz |
| RST_N low after VDD is in range | 50 | | | us |
| Electrode model, C_H parallel to R_F, in series with R_S | | 200 nF, 100 MOhm, 8 kOhm | | |

The characteristics below hold into that electrode model. At full scale the electrode swings
from about VDD/2 - 0.79 V to VDD/2 + 0.75 V.

RST_N must be held low for at least 50 us after VDD is in range, because the supply monitor
ignores a reset during its power-on delay. Until VDDD is valid and RST_N has been applied, the
monitor holds both DACs off, so the rails may come up in either order (`make powerup` at c406f86,
schematic at tt, 0.0006 nC into the electrode with either rail first).

### Gate exposure

Every gate that is switched between the rails sees the whole of VDD. Above 3.3 V this exceeds
the largest VGS of 3.3 V that the process specification's HV-MOS sections give, and the PDK's
safe-operating-area warning is set at 3.0 V. The specification of the
channel sets both the rail and the device family, so the circuit carries no fix and the exposure
is stated here. We have not assessed the lifetime at 3.6 V.

The channel bench prints the largest |VGS| that it sees as vgs_max_v. It is the rail at every
corner, 3.3 V at tt, 2.9 V at ss_cold and 3.6 V at ff_hot (clean-clone CI at commit d547c8d).
The splitter units also see the whole rail between phases, when their common node sits at the far
rail. During a phase their gates sit inside the rails, at most 3.04 V (splitter_n) and 3.09 V
(splitter_p) at tt and 3.32 V and 3.39 V at ff_hot, the latter at the anodic turn-on (the channel
bench's vgs_split_n and vgs_split_p measures in the same CI run).

### Logic timing

The logic pins are timed against the rising edge of CLK. These are the figures that the
sequencer's flow constrains.

| Pin | Timing against the rising CLK edge |
|---|---|
| START, CODE0 to CODE4, RST_N, INSERT_EN | may change from 10 ns to 300 ns after the edge |
| FAULT, BUSY, HELD | valid from 200 ns before the next rising edge |

## Electrical characteristics

Every row of the specification is listed with its locked limit. The source says what was
simulated. "Extracted" means the seven drawn blocks (both splitter cores, both boosters, the
comparator, the integrator and the electrode monitor) as extracted layouts (capacitance only) with
every other block from its transistor schematic, "schematic" means every block from its
schematic, and "model" means the real-number model. Unless stated otherwise, the figures come from
`signoff run` in the clean-clone CI at commit 15b86a9 (the same figures at 00465b4 and 3a6745b, but for the sequencer's slack), and the three corners are tt (tt, 3.3 V,
27 C), ss_cold (ss, 2.9 V, 0 C, passives wcs) and ff_hot (ff, 3.6 V, 70 C, passives bcs). Every
figure is at trim 16 on both splitters unless the row says untrimmed.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| residual_typical, residual charge at full scale after trim | -0.1 to 0.1 nC | -0.011 nC | tt | extracted | channel bench |
| residual_corners, the same with the typical trim held | -0.3 to 0.3 nC | -0.011 / -0.015 / -0.008 nC | tt / ss_cold / ff_hot | extracted | channel bench |
| residual_mismatch, untrimmed at full scale, mean +- 3 sigma | -0.6 to 0.6 nC | -0.140 to +0.128 nC | tt, 2.9 V, 30 samples | model from extracted block runs | mismatch command |
| compliance, current within 2 % of its value at VDD/2, sinking to 0.62 V and sourcing to VDD - 0.68 V | 2 % or less | 2.7e-5 % | ss_cold | extracted | compliance bench |
| trip_delay, comparator trip to DAC off at 10 mV overdrive | 200 ns or less | 40.3 / 39.8 / 41.8 ns | tt / ss_cold / ff_hot | extracted | trip bench |
| quiescent, excluding delivered current | 120 uA or less | 96 uA (92 / 99 uA at ss_cold / ff_hot) | tt | extracted | channel bench |
| function_typical, anodic phase ended by the comparator | 1 | 1 | tt | extracted | channel bench |
| function_corners, the same at every corner | 1 | 1 at every corner | tt / ss_cold / ff_hot | extracted | channel bench |
| integrator_stability, phase margin at codes 1 and 31 | 60 deg or more | 82 / 82 / 73 deg | tt / ss_cold / ff_hot | extracted | stability command |
| booster_stability, both polarities at full scale and LSB | 45 deg or more | 80 / 96 / 62 deg | tt / ss_cold / ff_hot | extracted | stability command |
| tap_share of splitter_n, one full-scale sinking phase against 1/132 | -1 to 1 % | -0.25 / -0.29 / -0.15 % | tt / ss_cold / ff_hot | extracted | split bench |
| tap_share of splitter_p, one full-scale sourcing phase against 1/132 | -1 to 1 % | -0.10 / -0.10 / -0.04 % | tt / ss_cold / ff_hot | extracted | split bench |
| model_agreement, model residual less the transistors' at full scale | -0.05 to 0.05 nC | +0.0019 / -0.0013 / +0.0034 nC | tt / ss_cold / ff_hot | model and extracted | channel bench |
| offset_5hz (stretch), steady electrode offset at a 5 Hz pulse rate | -50 to 50 mV | -4.82 mV | tt | model | channel bench |
| logic_bench, failures of the sequencer's self-checking bench | 0 | 0 | | sequencer RTL in the model | sequencer bench |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | | sequencer RTL | sequencer bench |
| logic_setup_slack, slow and fast corners with 5 % derate | 0 ns or more | 697.7 ns (worst of slow and fast) | slow / fast | routed sequencer | flow command |
| logic_hold_slack, slow and fast corners with 5 % derate | 0 ns or more | 0.282 ns (worst of slow and fast) | slow / fast | routed sequencer | flow command |
| logic_route, routing and DRC violations | 0 | 0 | | routed sequencer | flow command |

The compliance figure is below the simulator's relative tolerance (1e-4), so it says only that
the current moves by less than about 0.01 % over the range. The 300-sample run of the mismatch
command (`make mismatch-code1` at commit 5b86a59) gives -0.124 to +0.096 nC for the
residual_mismatch row.

Further figures, each with its run:

| Figure | Value | Corner | Source | Run |
|---|---|---|---|---|
| Anodic phase width at full scale | 98.6 / 98.2 / 98.9 us | tt / ss_cold / ff_hot | extracted | channel bench |
| Cathodic charge at full scale | 9.26 / 9.12 / 9.38 nC | tt / ss_cold / ff_hot | extracted | channel bench |
| Trip to DAC off on the 9.1 mV/us ramp | 75 / 70 / 81 ns | tt / ss_cold / ff_hot | extracted | trip bench |
| Booster offset sigma | 0.179 mV (N), 0.254 mV (P) | tt, 2.9 V, 30 samples | extracted | mismatch command |
| Code-1 anodic width, mean +- sigma | 99.2 +- 6.4 us | tt, 2.9 V, 300 samples | model from extracted block runs | `make mismatch-code1` at 5b86a59 |
| Electrode range with the current within 2 % of its value at VDD/2 | 0.377 V to VDD - 0.354 V (tt), 0.368 V to VDD - 0.355 V (ss_cold) | tt, ss_cold | extracted | `make datasheet` at 0a74bcc |
| logic_start_after_reset (a row of the project's own), failures of the sequencer bench's cycles started 2 to 4 clocks after a reset longer than the watchdog's timer | 0 | | sequencer RTL in the model | sequencer bench |
| Residual at codes 1, 2, 4, 8 and 16 | +0.0069, +0.0056, +0.0028, -0.0024, -0.0082 nC | tt | schematic with the splitter bus wiring | `make codes` at b0c6fd4 (same figures at c406f86) |

The four crossings of the ranges (ss at 3.6 V and 0 C, ff at 2.9 V and 70 C, ss with bcs passives
and ff with wcs passives) were run once by `make -j4 crossings` at commit 715f10d. The residual
lay between -0.014 and -0.009 nC, and every other figure of those runs met its row.

## Cycle timing

A rising edge of START in IDLE with a nonzero CODE starts one cycle. The code is latched then, so
a later change of CODE never splits a cycle. Code 0 with INSERT_EN low and a START while BUSY is
high are ignored. RST_N passes a two-flop synchroniser, so START is acted on from the second
rising CLK edge after RST_N rises, and needs no longer wait after a reset or a clock stop in IDLE,
because the sequencer's heartbeat to the clock watchdog toggles on the edge that takes START.

| State | Length | Action |
|---|---|---|
| LOAD | 1 clock | The code reaches the DAC and the capacitor array, with the integrator still in reset |
| RELEASE | 1 clock | The integrator reset opens |
| CATHODIC | 100 clocks | DAC_N sinks the coded current |
| GAP | 10 clocks | Interphase gap, both DACs off |
| ANODIC | until the comparator ends it, 98 to 99 us at full scale | The latch is set and DAC_P sources the coded current until the comparator clears the latch |
| DONE | 2 clocks | The integrator reset closes again |

BUSY is high from LOAD to the end of DONE. At 1 MHz a full-scale cycle lasts about 215 us.

The sequencer sees the latch through a two-flop synchroniser. If it has not seen the latch high
within 3 clocks of anodic_set, or the latch is still set 150 clocks after anodic_set, anodic_stop
clears the latch and FAULT is raised. A cycle counts as ended by the comparator only when the
latch cleared while anodic_stop was low. FAULT stays high until the next accepted START, or until
RST_N is applied in IDLE or DONE.

A reset applied once the cathodic phase has begun ends that phase and lets the anodic phase run
to its end before the sequencer idles, because the integrator holds the only record of the
charge delivered.

The clock watchdog holds both DACs off from 4 to 8 us after the last CLK edge until the clock runs
again. When the clock returns the cycle finishes and FAULT is raised, because leakage may have
moved the integrator's record during the stop. With CLK held for 2 ms in mid-anodic
(`make clock-stop-anodic` at commit 715f10d) the anodic enable fell 5.12 us after the last edge
and the cycle ended with a residual of -0.003 nC and FAULT high.

## Hold stage

The hold stage keeps the electrode near VREF between cycles. It is a mode beyond the
specification, off while INSERT_EN is low, and then every state, output and figure of the
channel is as described above. With INSERT_EN high, DONE is followed by the hold stage instead
of IDLE, and a START with CODE 0 in IDLE runs the stage alone. INSERT_EN must be high for two
clocks before such a START, because it passes a two-flop synchroniser.

The electrode monitor compares ELEC with two thresholds 12 mV either side of VREF, set by a
current through rppd resistors, and drives ABOVE and BELOW through level shifters into the
sequencer. Its only connection to ELEC is the gates of its input pairs. It draws current only in
the hold stage (mon_en), so the quiescent row does not include it.

| State | Length | Action |
|---|---|---|
| MON_ON | 12 clocks from mon_en to the first capture | The monitor is powered and settles. code_q is 2 and the integrator stays in reset |
| SAMPLE | 2 clocks | ABOVE and BELOW are read through the synchroniser |
| SINK or SOURCE | 20 clocks | ABOVE gives a sink pulse through DAC_N, BELOW a source pulse through DAC_P, 6 uA each, about 0.6 mV on 200 nF |
| RECOVER | 10 clocks | ELEC sits 48 mV off C_H during a pulse, so the monitor is given time to recover before the next capture |

The stage ends with HELD high when a sample finds ELEC inside the window. It ends with HELD low
when both outputs are high, when a sample asks for the polarity opposite to the last pulse (a
pulse cannot cross the window on an electrode of 20 nF or more, so such a reading is stale), after
128 pulses, or when INSERT_EN is seen low at a sample. Pulses start 32 clocks apart, so the
longest stage lasts 14 + 128 x 32 = 4110 clocks (4.1 ms) and removes up to 15 nC (77 mV on
200 nF). A larger offset takes several cycles, with HELD low between them. BUSY is high through
the stage. RST_N ends it at once and clears HELD, which otherwise stays until the next cycle or
stage starts. FAULT keeps its meaning for the cycle, and a clock stop in the stage holds the DACs
off through the watchdog as in a phase. A source pulse never passes the latch. The sequencer's
insert_p enters the watchdog's anodic-enable gate, NOT(STOP + ANOFF (INSB + RDYB)), so the trip
path gains no stage.

The rows below are the project's own, beyond the specification. The monitor figures come from
its bench (the drawn monitor extracted, with its bias, level shifters and a 8 kOhm source) in the
clean-clone CI at commit 3a6745b, the hold stage from the whole channel on transistors with
the seven drawn blocks extracted, and the rest voltages from the real-number model. The five
hold runs of `make hold` and the hold plot predate the drawn blocks and name their runs.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| window_high, upper edge from VREF (trip and release) | 6 to 20 mV | 12.05 / 12.75 / 11.15 mV | tt / ss_cold / ff_hot | extracted | monitor bench |
| window_low, lower edge from VREF (trip and release) | 6 to 20 mV | 12.15 / 12.85 / 11.35 mV | tt / ss_cold / ff_hot | extracted | monitor bench |
| window_high_mismatch, window_low_mismatch, mean +- 3 sigma | 6 to 20 mV | 9.67 to 14.22 mV (upper), 9.20 to 14.42 mV (lower) | tt, 2.9 V, 30 samples | extracted | mismatch command |
| monitor_recovery, from 50 mV beyond the opposite edge to 0.3 mV beyond its own | 8 us or less | 1.41 / 1.41 / 1.41 us (worse direction) | tt / ss_cold / ff_hot | extracted | monitor bench |
| monitor_settling, after mon_en | 8 us or less | 0.27 / 0.31 / 0.23 us | tt / ss_cold / ff_hot | extracted | monitor bench |
| monitor_current_on | 10 uA or less | 6.58 / 6.37 / 6.73 uA | tt / ss_cold / ff_hot | extracted | monitor bench |
| monitor_current_off, ELEC anywhere in its range | within 50 nA | 1.99 / 1.85 / 2.28 nA | tt / ss_cold / ff_hot | extracted | monitor bench |
| monitor_enable_charge, into ELEC at each enable edge | within 1 pC | +0.049 / +0.043 / +0.055 pC (largest) | tt / ss_cold / ff_hot | extracted | monitor bench |
| hold_final, hold_pulses, hold_held, hold_fault, C_H started 14 mV below VREF | within 20 mV, 2 or more, 1, 0 | -12.15 mV after 3 source pulses, none of the wrong polarity, HELD 1, FAULT 0 | tt | extracted | hold deck |
| hold_mismatch, rest voltage with insertion over a 5 Hz train, every sample | within 25 mV | -12.84 to +13.74 mV | tt, 2.9 V, 30 samples | model from extracted block runs | mismatch command |

Printed beside them, with no limit:

| Figure | Value | Corner | Source | Run |
|---|---|---|---|---|
| Rest voltage over a 5 Hz train without insertion, every sample (offset_mismatch_mv) | -33.7 to +39.1 mV | tt, 2.9 V, 30 samples | model | mismatch command |
| Rest voltage over a 5 Hz train with insertion, trimmed (hold_5hz_mv) | -4.82 mV, inside the window, so no pulses | tt | model | channel bench |
| Hold stage from both sides at the other corners | Every hold row met in all five runs, 2 to 5 pulses, final -12.78 to +12.76 mV (doc/notes/hold-runs.md) | ss_cold, ff_hot | extracted | `make hold` |

Each pulse moves about 0.6 mV on the 200 nF electrode, so the stage ends within one pulse step
inside the edge it approached.

## Trim

Each splitter has a 5-bit trim bank in parallel with its main branch, worth a quarter of a unit
per LSB. At mid-code 16 (only bit 4 set) the trim bank adds 4 units to the 127 main units, so the
tap carries 1/132 of the current. This is the untrimmed state, and every figure above was taken
there.

Raising TRIM_N lowers the sinking tap fraction, so the anodic phase ends earlier and the residual
moves negative. Raising TRIM_P lowers the sourcing tap fraction, so the anodic phase lasts longer
and the residual moves positive. One LSB moves the residual by 0.19 % of the phase charge, which is
17.6 pC at full scale. Each bus reaches 16 LSB below and 15 LSB above mid-code, about 0.28 nC and
0.26 nC at full scale, against an untrimmed 3-sigma spread of about 0.11 nC (300 samples).

A part is trimmed at full scale, at its working supply:

1. Tie both trim buses to 16 and connect the electrode model (or the real electrode) to ELEC.
2. Run cycles at CODE 31. For each, read the voltage across C_H before START and 20 us or more
   after BUSY falls. The residual is C_H times the change, positive when more charge was returned
   than taken. Average a few cycles.
3. Take n as the residual divided by 17.6 pC, rounded. For a positive residual raise TRIM_N by n,
   for a negative one raise TRIM_P by -n. Where a bus would leave 0 to 31, move the other the
   opposite way for the remainder.
4. Repeat step 2. The residual should then be within about 9 pC of zero.

The trim corrects a ratio, so it holds at every code. It does not correct the booster offsets,
which act as a fixed current and matter most at low codes. Those are held small by design (the
booster offset sigma above).

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project. It must make the named
check fail.

| Fault | Kind | Slip | Caught by |
|---|---|---|---|
| array_bits_swapped | circuit | The integrator's two lowest code bits are swapped in its port list, so the capacitor array no longer follows the DAC at codes 1, 2, 5, 6 and so on | own test cap_array (the OUT swing leaves its expected value) |
| splitter_top_row_dummy | layout | The main units' loop stops one row short, so the top row is drawn as shorted dummies and each main branch has 124 units | LVS of splitter_n |
| integrator_unit_wrong_bit | layout | One bit-4 unit of the capacitor array is marked as bit 3, so its bottom plate lands on BP3 and bits 3 and 4 hold 9 and 15 units | LVS of the integrator |
| timeout_from_gap | logic | The anodic timeout is counted from the start of GAP instead of from anodic_set, so anodic_stop comes 10 clocks early | logic_bench (the sequencer's bench around the model) |
| fault_kept_by_por | logic | por_n no longer clears the FAULT register, so FAULT is unknown after a power-on reset | logic_reset (the reset test counts the unknown output) |
| hold_polarity_swapped | logic | The hold stage answers ABOVE with a source pulse and BELOW with a sink pulse, so every pulse drives the electrode away from the window | logic_bench (the sequencer's bench around the model) |
| heartbeat_not_toggled_at_start | logic | The heartbeat no longer toggles on the edge that takes START, so a cycle started soon after a reset longer than the watchdog's timer opens the integrator reset while the watchdog still reports a stop, and FAULT rises | logic_start_after_reset (the sequencer's bench around the model) |
| booster_p_load_length | circuit | Two digits of one degeneration resistor's length in booster_p's mirror load are transposed (690 um for 960 um), which holds MAIN_P about 10.6 mV off TAP_P | own test model_blocks (the model on the block runs at 2.9 V shows the booster offset and the residual moved) |

## Plots

### One full-scale cycle

![Full-scale cycle at tt](datasheet_cycle.png)

Electrode current, C_H voltage and integrator output over one cycle at code 31, tt, from the
real-number model, with the block runs of the channel bench at tt as its parameters.

### Residual against code

![Residual against code](datasheet_residual.png)

The model's residual at every code beside the transistors' at codes 1, 2, 4, 8 and 16 (schematic
with the splitter bus wiring) and 31 (channel bench, extracted cores), all at tt and trim 16. The model's parameters here are
the block runs of `make model-codes` at 3.3 V with schematic splitters.

### Output current against electrode voltage

![Output current against electrode voltage](datasheet_compliance.png)

Both polarities at code 31, with the electrode ramped from VDD/2 to each rail, at tt and ss_cold,
from the extracted splitter cores with every other block from its schematic. The run is named in
the plot's title. The current stays within 2 % of its value at VDD/2 down to 0.377 V and up to
VDD - 0.354 V at tt, and down to 0.368 V and up to VDD - 0.355 V at ss_cold. The two polarities
differ by about 2 % because DAC_N and DAC_P are separate sources, and the charge detection
removes that difference.

### Electrode offset over a 5 Hz train

![Electrode offset over a 5 Hz train](datasheet_offset.png)

The electrode offset from VREF at the end of each cycle of a 5 Hz train at tt and trim 16, from
the real-number model, with the block runs of the channel bench at tt as its parameters.

### Electrode rest voltage with and without insertion

![Electrode rest voltage over a 5 Hz train](datasheet_hold.png)

The electrode's rest voltage after each cycle of a 5 Hz full-scale train, untrimmed, for mismatch
sample 7 of the mismatch command (tt, 2.9 V, clean-clone CI at bc258fb, before the blocks
were drawn), the sample with the largest rest voltage without
insertion. The real-number model runs on that sample's block runs, monitor window included
(10.75 mV and 11.25 mV). Without insertion the electrode settles at +52.1 mV. With INSERT_EN high
it is held at +10.7 mV, just inside the upper edge, with a pulse every few cycles.

### Layouts

![splitter_n](splitter_n.png)

![splitter_p](splitter_p.png)

![booster_n](booster_n.png)

![booster_p](booster_p.png)

![comparator](comparator.png)

![integrator](integrator.png)

![electrode_monitor](electrode_monitor.png)

The seven drawn blocks, made by `make layout-png` from the GDS of `make layout`, as described
in the layout notes "Drawn splitter cores", "Drawn boosters", "Drawn comparator", "Drawn
integrator" and "Drawn electrode monitor".

## Making the plots

`make datasheet` runs the generator's own tests and then makes every plot above except the
layout pictures. The plots of the model need `make model` and `make model-codes`. The residual
plot takes the code logs of the last own-test run and of `make codes`, and a channel run of its
own at tt, and runs each one that is missing (16 to 24 CPU minutes a run). The hold plot takes
the figures of one mismatch sample from doc/datasheet/mismatch_sample_7.txt, kept from the CI's
mismatch run as its first lines say. The two sweeps, the
tests and the plotting took 9.1 CPU minutes at commit 0a74bcc, almost all of it in the sweeps.
