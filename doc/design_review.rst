Design review
=============

The plan of the channel was reviewed before design work by reviewers who had
only the specification, the plan and the locked rows, and a second review of
the plan followed. Each row below is a case that held for the plan, with the
fix that the design carries and the test or run that covers it. No limit was
eased for any of them.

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
     - mismatch command at codes 31 and 1 (booster_offset_n_mv,
       booster_offset_p_mv, code1_anodic_us); see R13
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
     - Input pair and load sized by area (see S3, R19).
     - mismatch command (booster_offset_p_mv)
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
     - own tests powerup_vdd_first and powerup_vddd_first
   * - R7
     - RST_N in GAP closed the integrator reset and threw away the only
       record of the delivered charge.
     - serious
     - RST_N is synchronised; once the cathodic phase has begun it ends that
       phase and lets the anodic phase finish before idling.
     - Icarus sequencer bench (RST_N in every state); own test reset_in_gap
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
     - own tests powerup_vdd_first and powerup_vddd_first; Icarus bench
       (por_n with no clock)
   * - S2
     - Every whole-channel run used code 31, so two swapped DAC bits at the
       capacitor array would pass sign-off while the OTA saturates at code 8.
     - serious
     - Own channel tests at codes 1, 2, 4, 8 and 16 check the OUT swing, the
       end by the comparator and a bound on the residual.
     - own tests code_1 to code_16
   * - S3
     - A 0.5 mV booster offset sigma already gives about 0.36 % false
       timeouts at code 1, above the 0.1 % that would call for auto-zero.
     - serious
     - The booster offset budget is 0.35 mV sigma including the load. The
       first-cut boosters gave 0.73 mV (booster_n) and 0.47 mV (booster_p)
       in the mismatch command. The boosters were redrawn under R13 and R19.
     - mismatch command at codes 31 and 1; see R13
   * - R13
     - The first-cut boosters (0.73 mV and 0.47 mV sigma in 29 samples of
       the mismatch command) put the code-1 anodic width at 102.5 us with
       14.8 us sigma, so about 0.6 % of channels time out at code 1 with
       the 95 % bound on sigma.
     - serious
     - Larger input pairs and rppd-degenerated mirror loads. Both boosters
       now reach 0.26 mV and 0.29 mV, and the code-1 width 101.0 us with
       6.2 us sigma, so the timeout lies more than 6 sigma out.
     - mismatch command, 30 samples at tt and 2.9 V; note "Booster offset"
   * - R16
     - The booster-offset note quoted 20 fixed-seed samples that no bench,
       target or script of the project makes.
     - minor
     - The mismatch command prints the booster offsets and shares of every
       sample, and the note quotes only its runs, by commit and seeds.
     - mismatch command; note "Booster offset"
   * - R19
     - A 400 um2 NMOS pair alone gives booster_p 0.5 mV, so a better load
       cannot reach 0.35 mV.
     - serious
     - booster_p has a 1400 um2 NMOS pair and booster_n a 1000 um2 PMOS
       pair with its wells at VDD, both with degenerated loads. The second
       stage matches the load's current density, so no systematic offset
       is left (under 0.06 mV mean in 30 samples).
     - mismatch command (booster_offset_n_mv, booster_offset_p_mv);
       stability command at every corner
   * - R22
     - Thirty samples bound sigma only within a factor of 1.28 at 95 %, so
       they cannot show a code-1 timeout rate of 0.1 %.
     - minor
     - The rate is quoted from the sample mean of the code-1 anodic width
       and its chi-square bound on sigma, and a 300-sample run is a make
       target outside CI.
     - make mismatch-code1; note "Code-1 timeout rate"
