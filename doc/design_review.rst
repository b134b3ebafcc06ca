Design review
=============

The plan of the channel was reviewed before design work by reviewers who had
only the specification, the plan and the locked rows, and a second review of
the plan followed. A third review read the built channel and the plan of the
electrode hold (R23 to R30). Each row below is a case that held for the plan, with the
fix that the design carries and the test or run that covers it. Rows L1 to L9
are failing cases met while drawing the boosters, comparator, integrator and
electrode monitor, each with its design note. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - ANODIC ended on the stale synchroniser output, two clocks before the
       latch state reached the sequencer, so about 0.2 nC of 9.3 nC was
       returned and FAULT stayed low.
     - serious
     - ANODIC first waits to see the latch high (FAULT after 3 clocks), then
       watches for low. The timeout counts from anodic_set.
     - Icarus sequencer bench (latch of real latency); channel bench at tt
       (anodic_us near 100, function rows)
   * - R2
     - Booster offset is a fixed current, so at code 1 a 1 mV offset moves
       the split by about 21 % and about 9 % of channels would time out.
     - serious
     - Booster input pairs sized by area for a small offset; see S3 for the
       budget now set.
     - mismatch command (code1_anodic_us through the model); own test
       model_blocks (code 1 within 90 us to 110 us); ``make mismatch-code1``
   * - R3
     - The idle polarity's booster kept moving charge between ELEC and its
       floating splitter, which the integrator never saw.
     - serious
     - Each polarity's enable also pulls its booster output and its tap
       cascode gate off, so an idle splitter exchanges no charge.
     - channel bench at tt; the planted-offset run is later work
   * - R4
     - booster_p could not reach its offset with a 70 um2 NMOS pair.
     - serious with R2 and R3
     - Input pair and load sized by area (see S3).
     - mismatch command (later work, listed)
   * - R5
     - The P splitter's channel charge kept flowing into ELEC after the DAC
       gates switched, so trip to DAC off came to 180 to 240 ns.
     - serious
     - The latch cuts the P main and tap cascodes together with the DAC_P
       gates, and DAC off is judged at the electrode current.
     - trip bench at every corner
   * - R6
     - With VDD up and VDDD at 0 V, DAC_N could sink 93 uA for as long as
       VDDD lagged.
     - serious
     - A VDD-domain supply monitor holds both DAC enables off, resets the
       latch and closes the integrator reset until VDDD is valid and RST_N
       has been applied; level_up resolves to the safe state unpowered.
     - ``make powerup`` (VDD first and VDDD first, outside CI); in CI only
       the channel runs, whose rails ramp together
   * - R7
     - RST_N in GAP closed the integrator reset and threw away the only
       record of the delivered charge.
     - serious
     - RST_N is synchronised; once the cathodic phase has begun it ends that
       phase and lets the anodic phase finish before idling.
     - Icarus sequencer bench (RST_N in every state); ``make reset-in-gap`` (whole channel, outside CI)
   * - R8
     - Rail-to-rail gates see 3.6 V against the 3.3 V rating of the HV
       devices.
     - serious, specification conflict
     - None in the circuit, because the specification sets both the rail and
       the device family. The datasheet states the exposure.
     - channel bench prints vgs_max_v at every corner
   * - R9
     - The comparator's real input is a 9.1 mV/us ramp, on which it is much
       slower than on a 10 mV step.
     - minor
     - The trip bench also prints the ramp delay, for the model.
     - trip bench (trip_ramp_ns)
   * - R10
     - In reset the unselected caps load SUM through the reset switch, which
       puts a pole inside the OTA loop.
     - minor
     - Reset switch of 300 ohm or less; stability covers reset at codes 1
       and 31.
     - stability bench at every corner
   * - R11
     - CI misses its 30-minute aim on two cores.
     - minor
     - Mismatch samples stay short block runs and the channel run aims at
       5 CPU minutes. It still takes about 10, mostly in the steps after
       each event at the sequencer's clock bridge (see the note on the
       channel run time); still open.
     - CPU time of each bench in the README
   * - S1
     - The flops of the sequencer power up at random, possibly in CATHODIC,
       and a synchronised reset does nothing without a clock, so the monitor
       could release the DACs into an unknown state.
     - serious
     - The monitor's ready bit clears every sequencer flop asynchronously
       through a second level_down (por_n), and the DACs are released only
       with it. RST_N reaches the monitor through its own level_up. The RTL
       has no initial values.
     - ``make powerup`` (outside CI); Icarus bench (por_n with no clock)
   * - S2
     - Every whole-channel run used code 31, so two swapped DAC bits at the
       capacitor array would pass sign-off while the OTA saturates at code 8.
     - serious
     - Own channel tests at codes 1, 2, 4, 8 and 16 check the OUT swing, the
       end by the comparator and a bound on the residual.
     - own test cap_array (every code); ``make codes`` (whole channel at
       codes 1 to 16, outside CI)
   * - S3
     - A 0.5 mV booster offset sigma already gives about 0.36 % false
       timeouts at code 1, above the 0.1 % that would call for auto-zero.
     - serious
     - The booster offset budget is 0.35 mV sigma including the load. The
       first-cut boosters gave 0.73 mV (booster_n) and 0.47 mV (booster_p)
       in the mismatch command. The boosters were redesigned under R13 and R19.
     - mismatch command at codes 31 and 1; see R13
   * - R18
     - Bus resistance in the drawn splitter moves the split. A straight
       Metal1 MAIN bus of 300 um by 2 um fed along its length shifts it by
       0.34 % (31 pC), and a capacitance-only extraction cannot show it.
     - serious
     - COM and MAIN are stacked Metal3 and Metal4 strips joined by
       TopMetal1 straps, with both ports over the centre column's strips,
       and the booster's TAP input lands on the tap unit's own via stack.
       The computed drops move the split by +0.014 %, less 0.009 % for the
       tap's extra vias (+0.005 % net, limit 0.05 %).
     - design note "Bus resistance in the drawn splitters"; tap_share on
       the extracted cores at every corner; the layout pictures
   * - R12
     - With CLK stopped 1 us into CATHODIC, DAC_N kept sinking 93 uA with no
       bound, because cathodic_on and anodic_set are registers and both
       RST_N and the timeout need the clock.
     - serious
     - A VDD-domain clock watchdog holds both DAC enables off from 4 us to
       8 us after the last CLK edge until the clock runs again. It takes
       the sequencer's heartbeat (CLK divided by 8) through its own
       level_up, and two timers charged from the monitor's bias line and
       emptied on either heartbeat level catch a stop low or high. The
       latch stays set, so the anodic phase resumes with the clock.
     - own tests clock_watchdog_tt, clock_watchdog_ss_cold and
       clock_watchdog_ff_hot (block, heartbeat stopped low and high);
       sequencer sign-off bench through the model; ``make
       clock-stop-cathodic`` (20 us) and ``make clock-stop-anodic`` (2 ms)
       outside CI, recorded in their note
   * - R14
     - The code reached the capacitor array on the edge that opened the
       integrator reset, so part of 77.5 pF times the OTA offset stayed on
       SUM (about 30 pC at the electrode per sigma of offset).
     - minor
     - A LOAD state applies the code one clock before RELEASE, with the
       reset still closed.
     - Icarus sequencer bench (code_q settled one clock before every
       release); own test sequencer_cosim (1 us from code_q to the release)
   * - R15
     - At code 1 the 0.3 nC residual bound of the code tests equalled the
       phase charge, so a P tap share 1.9 times too high (anodic 53 us,
       residual -0.14 nC) passed.
     - minor
     - The bound is 20 pC plus 3 % of the cathodic charge, and the anodic
       phase must last 100 us +- 15 us. The whole-channel code runs are in
       ``make codes``. In CI a block test of the capacitor array covers
       every code, and the model on the transistor block runs must give
       code 1 a width of 90 us to 110 us.
     - own tests code_check_known (the failing case, which the old bound
       passed), code_check_balanced, cap_array and model_blocks; ``make
       codes``
   * - R20
     - A long clock stop lets leakage move the integrator's record. If the
       comparator cleared the latch during the stop, the sequencer counted
       an end by the comparator with FAULT low.
     - serious
     - The watchdog sets a flag on a stop while the integrator reset is
       open, held until the reset closes. The sequencer reads it through
       a level_down and its synchroniser and raises FAULT for that cycle.
       DONE lasts two clocks, so a flag caught on the edge that closes the
       reset is still seen.
     - sequencer sign-off bench and own Icarus bench (stops in CATHODIC,
       in WATCH with the latch cleared during the stop, on the edge before
       DONE, after the reset closed and in IDLE); ``make
       clock-stop-cathodic`` and ``make clock-stop-anodic`` end with FAULT
   * - R13
     - The first-cut boosters were estimated at 0.68 mV (N) and 0.54 mV (P)
       of offset sigma, which times out about 1 % of channels at code 1.
     - serious
     - Input pairs of 1,000 um2 (N) and 1,400 um2 (P) with rppd-degenerated
       mirror loads. The mismatch command gives 0.257 mV and 0.287 mV over
       30 fixed-seed samples at tt and 2.9 V (first cut 0.73 mV and 0.47 mV),
       and 0.231 mV and 0.282 mV over 300 samples with the extracted
       splitter cores.
     - mismatch command (booster_offset_n_mv, booster_offset_p_mv,
       code1_anodic_us); stability command at every corner
   * - R16
     - The booster-offset figures came from runs that the project did not
       contain.
     - minor
     - The note on booster offset quotes only the mismatch command's run.
     - mismatch command
   * - R17
     - The anodic turn-on pulls MAIN_P about 0.2 V off TAP_P for about
       0.5 us, an edge term of the residual.
     - minor
     - None in the circuit. The block runs measure the edge charges of both
       paths at each corner, and the channel model carries them as charge
       steps at the phase edges.
     - channel bench (model_agreement at every corner); mismatch command
   * - R19
     - booster_p's 400 um2 pair alone gave about 0.5 mV, so no load could
       bring it to 0.35 mV.
     - serious
     - 1,400 um2 NMOS pair, load degenerated by 0.25 V across rppd.
     - mismatch command (booster_offset_p_mv)
   * - R21
     - CI with mismatch, layout and faults could exceed 200 CPU minutes.
     - serious
     - Mismatch samples are short block runs, the whole-channel code tests
       at codes 2 to 16 moved to ``make codes``, the faults aim at an own
       block test and at LVS, and the crossings run outside CI. The
       whole-channel decks stay at reltol 1e-4 (1e-3 stopped at ff_hot),
       so the 2 ms clock stop and the reset in the gap moved out of CI, to
       ``make clock-stop-anodic`` and ``make reset-in-gap``, and the
       power-up tests end 20 us after the release. The clean-clone CI took
       210 CPU minutes with the reset test still in it. The channel bench
       runs the model beside its transistor cycle, so model agreement needs
       no channel run of its own, and the circuit fault that moves a model
       figure reruns only an own block test. With the model, the flow and
       their faults CI took 196 CPU minutes, so the 20 us clock stop also
       moved out, to ``make clock-stop-cathodic``. The same benches and tests
       then took 191.4 and 208.2 CPU minutes on one machine and 179.5 on
       another, so the whole-channel code-1 test and the two power-up tests
       moved out as well, to ``make codes`` and ``make powerup``. The clean-clone CI at
       4e8a017 then took 165.6 CPU minutes, and at 8daf72e 156.7.
     - total CPU time of ``.ci/run`` recorded in the README
   * - R22
     - Thirty samples cannot show a code-1 timeout rate of 0.1 %.
     - minor
     - The rate is quoted from the sample mean and the 95 % upper bound of
       sigma. ``make mismatch-code1`` runs 300 samples outside CI: code 1
       lasts 99.2 us +- 6.4 us, the widest sample 119.5 us, and the 150 us
       timeout lies 7.4 bounded sigma out.
     - note on booster offset; ``make mismatch-code1``
   * - R23
     - The model missed about +11 pC at code 1 and most of the slope of the
       residual over the codes (-4.4 pC against +6.9 pC on transistors at
       code 1).
     - minor
     - Traced with block runs. The integrator's reset injection moves the
       electrode by only 1.5 pC. The missing term is SUM's lag while the
       integrator runs the source ramp, which holds part of the P tap's
       charge on the unselected capacitor units. A short lag deck measures
       it at codes 1 and 31 at each corner, and the model takes it in. The
       model then lies within 5 pC of the transistor runs at codes 1, 2, 4
       and 31 (+0.2 to +4.2 pC), but not at codes 8 and 16 (+6.1 and
       +8.1 pC) after three recorded attempts, so that term stays on the
       pending list.
     - ``make model-codes``, recorded in the note on model codes; lag deck
       tests; channel bench (model_agreement at every corner)
   * - R24
     - A source pulse puts ELEC 48 mV above C_H, so a slow monitor would
       still show ABOVE at the next capture and the pulses would alternate.
     - serious
     - Every pulse is followed by 10 clocks of recovery before the next
       capture, the monitor recovers within 1.1 us to 1.3 us at every
       corner and crossing (8 us allowed), and a reversal ends the stage
       with HELD low.
     - monitor bench at every corner (recovery row); hold deck at tt;
       ``make hold``; sequencer bench (reversal and stale-reading cases)
   * - R25
     - An OR of insert_p with the latch output would add a stage to the
       trip path.
     - serious
     - insert_p enters the watchdog's anodic-enable gate, which becomes
       NOT(STOP + ANOFF (INSB + RDYB)). RDYB keeps a level shifter that
       settles late at power-up from turning the source DAC on. The ANOFF
       to enable fall is 0.47 / 0.57 / 0.44 ns at tt / ss_cold / ff_hot
       (0.48 / 0.58 / 0.45 ns before), and trip_delay is 34.9 / 34.8 /
       36.1 ns as before.
     - trip bench at every corner; clock watchdog tests (source pulse with
       RDY high, with RDY low and after STOP)
   * - R26
     - The hold deck, the monitor bench, a per-sample monitor run and a
       polarity fault that reruns hold_mismatch would push CI past 200 CPU
       minutes.
     - serious
     - The polarity fault is caught by logic_bench, the mismatch command
       takes each sample's window from a DC sweep of a few seconds, the
       hold deck runs at tt only in CI (``make hold`` takes the other
       corners), and the integrator lag deck runs once a corner in the
       channel bench rather than once a mismatch sample. The clean-clone CI
       took 205.1 CPU minutes with the lag deck still in the channel bench and
       a 210 us hold deck, and 196.7 at 23656af once the lag deck served only
       ``make model-codes`` and the hold deck stopped at 190 us.
     - total CPU time of ``.ci/run`` recorded in the README
   * - R27
     - One 120 pC pulse on a 10 nF electrode is 12 mV, as wide as the
       narrowest window, so the pulses could alternate.
     - minor
     - The bound is stated for electrodes of 20 nF or more, and a reversal
       ends the stage.
     - sequencer bench and sequencer_tb (reversal cases); datasheet
   * - R28
     - A pulse cap that raised FAULT would flag a healthy channel on a
       large electrode.
     - minor
     - The stage has its own output HELD. 128 pulses without reaching the
       window end the stage with HELD low and FAULT untouched.
     - sequencer bench and sequencer_tb (128-pulse cases)
   * - R29
     - INSERT_EN read only at DONE let a stage run on for milliseconds
       after it fell.
     - minor
     - INSERT_EN is synchronised and read at DONE and at every SAMPLE.
     - sequencer bench and sequencer_tb (INSERT_EN falling in the stage)
   * - R30
     - The first sample came about 9 us after mon_en against 8 us of
       settling.
     - minor
     - MON_ON lasts 12 clocks from mon_en to the synchroniser's first
       capture. The monitor settles within 0.22 us of its enable at every
       corner.
     - sequencer_tb (clock counts); monitor bench (settling row); hold deck
   * - L1
     - The first drawn comparator tripped in 48.8 ns at tt against 34.9 ns on
       its schematic, because neighbouring tracks swung in opposite
       directions.
     - minor
     - The tracks of falling nets lie below VSS and those of rising nets
       above it, at 1.0 um pitch: 40.5 ns at tt.
     - comparator_trip in the comparator's configuration; trip bench
   * - L2
     - The first drawn monitor recovered in 1.74 us against 0.88 us on its
       schematic, because the output NMOS sat 30 um from the output PMOS.
     - minor
     - The NMOS row was reordered: 1.41 us at every corner against 8 us.
     - monitor bench (monitor_recovery)
   * - L3
     - The extracted integrator's loop found no operating point at code 1,
       since each resistor body is a net joined only by capacitance.
     - minor
     - The stability deck sets rshunt=1e13, which moves no margin.
     - integrator_loop in the integrator's configuration; stability command
   * - L4
     - The 18 pF reset capacitor as one MIM of 110 um breaks the kit's
       largest MIM area (MIM.g).
     - minor
     - Four units of 55 um in the schematic and the layout.
     - DRC and LVS of the integrator
   * - L5
     - The block decks read the array's capacitance by the schematic's
       instance names, which the extraction renumbers, so every mismatch
       sample and the channel's block runs failed.
     - serious
     - benches/array_units.py lists the units of each bit from the netlist
       in use and checks their count.
     - array_units test; mismatch command; channel bench
   * - L6
     - With the extracted boosters the two-polarity stability deck took
       429 s at tt, its operating points found only by source stepping.
     - minor
     - The stability command runs the boosters' own loop decks: 163 s at tt.
     - stability command; booster_loop in both boosters' configurations
   * - L7
     - The trip bench with a 20 ns step cap stalled in the rail ramp once the
       comparator was extracted.
     - minor
     - The cap stays at 5 ns. The deck stops at 17 us, 3 us after the step.
     - trip bench
   * - L8
     - The monitor's window sweep lost its first operating point on KLU in
       one mismatch sample of the extracted monitor.
     - minor
     - The sweep uses the default solver, which moves no edge by more than
       0.0003 mV.
     - mismatch command (window_high_mismatch, window_low_mismatch)
   * - L9
     - Magic counts gate poly over the channel as wiring capacitance (about
       2 % of the gate oxide capacitance a second time) and puts each rppd
       body's capacitance on a net of its own.
     - minor
     - None in the design. The drawn figures are slightly pessimistic and
       every row is met with them. The item stays on the pending list as a
       tool row.
     - the drawn and schematic figures side by side in each block's layout
       note
   * - F1
     - START soon after a reset longer than the watchdog's timer opened the
       integrator reset before the held heartbeat rose, so FAULT rose on good
       cycles.
     - minor
     - The heartbeat toggles on the edge that takes START.
     - row logic_start_after_reset; fault heartbeat_not_toggled_at_start
