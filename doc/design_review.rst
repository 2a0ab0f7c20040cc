===========================
VASLO design review
===========================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, each working concrete cases at the worst corner.
A second review of the plan added two cases on test-mode timing and on the
regen testbench, and a review of the first build added V1 to V5, the first
of them confirmed by a simulation of all 15 slices on the shared VIN. A
review of the model build added V6 to V10 and the figures F1 to F3. A
review of the plan for the drawn core, power-down and the macro added C1 to
C5, of which C3 to C5 belong to the drawn core and C1 and C2 to
power-down. A review of the drawn core added K1 to K4 and the
lesser findings L1 to L5, and a review of the plan for the macro M1 to M5,
of which M1 and M3 were repaired before the macro and stand here. The
following table keeps every finding, the fix taken and
the testbench or run that covers it. The last column says whether that run has
been made, and where its figures are recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - R1
     - regen referred its overdrive to VREF. A slice with 0.5 mV of
       systematic offset never fires at the 0.1 mV point, and one with -1 mV
       halves the fitted tau.
     - blocks tau, delay
     - regen first bisects the slice's own trip point, then times 1, 0.1 and
       0.01 mV beyond it, each after a cycle decided the other way, and fits
       tau on the small-signal points.
     - regen, at ss_1v62_m40, -40 and 125 C, plain and with +1 mV and -1 mV
       in series with VIN
     - yes, one-slice records, section 4
   * - R2
     - The NAND SR latch loaded the StrongARM outputs directly. Its held
       state gave hysteresis, and both outputs dipping through the NAND trip
       point gave a false q edge.
     - risks offset_sys_tt, testmode, tau
     - A matched two-inverter buffer on each StrongARM output, the first
       inverter tripping below the latch's metastable common mode.
     - offset (hysteresis at typical, at most 0.2 mV); regen (q_glitch_v in
       the 0.1 mV run that decides 0 after a 0)
     - yes, one-slice records, section 5
   * - R3
     - At ff_1v98_125 the ladder's reference drop moved tap 1 by 2.4 mV, so
       VIN at the ideal tap plus 6.25 mV left little margin.
     - risks testmode
     - The testmode testbench applies plus and minus 6.25 mV about each
       tap's own voltage, read in the same run. The built ladder's segments
       of about 290 Ohm draw about 87 uA through the 10 Ohm references, so
       taps 1 and 15 still move inward, by 0.77 mV at tt_1v80_27 and
       0.85 mV at ff_1v98_125 (taps testbench of commit 583340f, v(tap1)
       0.925765 and 0.925846 V, v(tap15) 1.27423 and 1.27415 V), and the
       taps between them less.
     - testmode at every corner, printing v(tap1), v(tap15) and each margin;
       the taps testbench
     - yes, whole-converter records, section 4
   * - R4
     - Thresholds taken from the ramp are quantised to LSB/16, too coarse
       for the 0.15 LSB model agreement.
     - risks model_agreement
     - The model testbench finds the 15 thresholds by bisection to 0.1 mV
       through test mode, all 15 searches advancing together, on the
       transistors and on the model alike.
     - model testbench, row model_agreement, every corner
     - yes, model records
   * - R5
     - A pair sized for offset alone gives a gain of about 4.8 at
       ff_1v98_125, where the latch term of the offset is largest.
     - risks offset_sigma
     - The pair is sized for gain (gm*R at least 6 at ff_1v98_125), which
       also lowers its own offset term.
     - own row preamp_gain at every corner; offset with 100 samples at
       ff_1v98_125
     - yes, preamp records, section 3; one-slice records, section 3
   * - R6
     - Headroom was checked cold only, although res_high_po is highest hot.
       The planned settling times for the larger pair were too short.
     - minor
     - Pair and tail saturated for VIN within 2 LSB of the tap at 1.62 V, ss,
       high R, -40 and 125 C. VIN changes at CK fall.
     - own rows preamp_pair_headroom and preamp_tail_headroom at
       ss_1v62_m40, -40 and 125 C; convert prints the tap-8 and VIN errors
       before each latch decision
     - yes, preamp records, section 4; whole-converter records, section 2.
       The tap error first missed and led to a faster ladder (note on ladder
       settling)
   * - R7
     - A DC input in the power testbench leaves the SR latches and the logic
       idle.
     - minor
     - VIN alternates between the code-0 and code-15 centres every cycle.
     - power, with a DC and with the alternating input
     - yes, whole-converter records, section 6
   * - R8
     - The CI time budget left out the model testbench and the faults'
       reruns.
     - minor
     - One whole-converter cycle and one offset sample are timed at ss, and
       every testbench's time is taken from the first whole sign-off run.
     - the first whole sign-off run
     - yes, whole-converter records, section 7; one-slice records, section
       6. report.json gives only the spec check's total (985 s), so each
       run's time comes from its files
   * - S1
     - No timing was given for TM and SEL. A tester changing SEL at CK fall
       races the output register, whose clock arrives late through the clock
       driver, so a good comparator can be rejected. On the schematic a SEL
       edge at CK fall still reads right, but SEL may lead CK fall by only
       175 ps at ff_1v98_125 before the next comparator is taken.
     - risks testmode in production
     - TM and SEL change at CK rise and stay stable through the following CK
       fall. The ports table of the README states it, the testmode testbench
       drives it, and the logic carries it as a comment at the register.
     - testmode, whose transient since commit 0450a53 also holds the reads
       of the former seltiming testbench, and own rows testmode_sel_at_rise
       and testmode_sel_zero
     - yes, whole-converter records, sections 4 and 5. The flow's input
       constraints are to use the same timing when the flow is built
   * - S2
     - A trip point found only to 0.01 mV makes the small overdrives of the
       tau fit uncertain by up to a factor of two, so tau reads 15 to 26 %
       low.
     - risks tau
     - regen bisects the trip to 0.00015 mV with the same preceding decision
       and solver tolerances as its delay runs.
     - regen, and own row regen_trip_step (at most 0.2 uV)
     - yes, one-slice records, section 2
   * - V1
     - The systematic offset was measured at tap 8 with one slice on VIN.
       With all 15 slices on the shared VIN, comparator 1 tripped at
       -1.93 mV at tt_1v80_27 and -3.42 mV at ff_1v98_125.
     - fails offset_sys at ff in place; risks offset_sys_tt, testmode,
       model_agreement
     - A smaller StrongARM input pair, a 25 fF MIM capacitor on each preamp
       output and a ladder of half the resistance (note on the kickback
       offset in place). Every tap then holds within 0.49 mV on the
       schematic and extracted. The latch's own offset sigma rises to
       18.7 mV, over the plan's 15 mV budget, while the slice's stays
       3.43 mV against 5 mV (listed in signoff/pending). The crossings then
       showed 0.27 mV of in-place hysteresis at tap 8 with fast devices,
       high poly resistance and 125 C, and the ladder strips were shortened
       again.
     - own rows offset_inplace_tt and offset_inplace, first at taps 1, 8
       and 15 (inplace testbench), since the model landed on all 15
       comparators through test mode (model testbench), every corner, on
       the extracted slice; testmode margins of comparator 1; the crossing
       runs
     - yes, slice records, section 6; whole-converter records, section 4;
       crossing records; model records
   * - V2
     - A model-agreement figure computed from the parameter file's V_k and
       V_os,k would pass a model that never runs.
     - model_agreement can pass a broken model
     - The model's 15 thresholds are found by the same test-mode bisection
       through the model's own TM/SEL path and register under Verilator,
       noise off, and compared with those of the transistors. The model's
       offsets come from a separate in-place run of comparators 1, 8 and 15.
     - model testbench, every corner; a unit test with every tap one too
       high; the planted fault of the reversed taps
     - yes, model records; CI records
   * - V3
     - Hysteresis and the q glitch gated nothing, the trip after a 1 was
       sought within only 1.25 mV, and a testbench that met an error still
       printed its figures.
     - risks offset_sys, tau, delay
     - Own rows hysteresis (at most 0.2 mV, read to 0.04 mV within a 5 mV
       bracket) and q_glitch (below VDD/10 at the lowest supply). offset,
       inplace and regen print no figure after an error.
     - offset, regen; a run of each with the first cycle forced the wrong
       way (vseries = 0.1 V)
     - yes, slice records, sections 5 and 7
   * - V4
     - The CI budget was spent before the model, the extraction and the
       faults landed.
     - the 30-minute aim
     - At most 200 CPU-minutes (user plus system time of .ci/run). The
       whole-converter testbenches that read codes run at ngspice's default
       tolerance and the faults aim at short rows. When the model landed,
       the in-place testbench of taps 1, 8 and 15 left CI for the model
       testbench's search of all 15, the offset testbench's mismatch
       samples stopped seeking the trip after a 1 (the hysteresis row is
       judged on the nominal run), and the model-moving fault was aimed at
       the typical corner alone.
     - the timed .ci/run on a clean clone
     - yes, CI records
   * - V5
     - The metastable window used VDD/A where the tau fit's t0 implies 1 V
       at VIN, so P_E read low by A/VDD.
     - minor
     - The window at VIN is 1 V exp(-(T/2 - t0)/tau), in the model and the
       datasheet.
     - the datasheet's P_E from the regen figures of the same run; the
       model's window parameter
     - yes, datasheet, section 7; model records
   * - V6
     - The test-mode row reads each comparator at its own tap plus and minus
       6.25 mV on nominal devices, and the datasheet quoted it without
       saying so. At the 100-sample offset sigma (2.80 mV tt, 2.49 mV ss,
       3.43 mV ff) a comparator falls outside that window with 2.6, 1.2 and
       6.8 %, so a die of 15 fails such a screen with 32, 17 and 65 % while
       it meets the specification's 5 mV sigma.
     - a tester using the row as a screen rejects up to 65 % of good dies
     - The datasheet's test section says that the row runs on nominal
       devices and is no production screen, gives the screening method
       (each threshold from two-level counts with vaslo.probe, limits set
       from the measured sigma), and gives the share that a plus and minus
       6.25 mV screen would reject at each corner, computed from the run's
       offset_sigma figures. The README's results row needs the same words.
     - datasheet, section 5; unit tests of the 32, 17 and 65 %
     - generator and tests only; the datasheet is regenerated with the next
       sign-off run
   * - V7
     - Each preamp load is drawn as two l=15.25 strips in series but was
       simulated as one l=30.5 strip. The kit adds 409 Ohm of head to every
       strip, so the drawn load is 15.42 kOhm at tt against 14.89 kOhm, and
       LVS, which merges series resistors, did not show it.
     - gain, headroom and noise judged on a load 3.5 % low
     - The schematic carries two l=15.25 strips in series a load. The
       preamp_drawn testbench reads gain and noise on the extracted slice
       with its latch in reset. The rows stay on the schematic, whose gain
       matches the drawn one within 0.01 % and whose noise is 9 to 11 %
       higher (reason beside the rows in the configuration).
     - preamp and noise at tt_1v80_27, ss_1v62_m40 (-40 and 125 C) and
       ff_1v98_125; preamp_drawn at the same corners; LVS of the slice and
       the preamp; the planted load fault on the new schematic (gain 3.41
       at ff_1v98_125)
     - yes, preamp records, sections 3 to 7, commit 56ade0e. The least
       gain is 6.73 and the least pair margin 72 mV (94 mV before)
   * - V8
     - The ramp, convert, testmode and power testbenches ran at reltol 1e-3
       on the claim that every read had at least 1.5 mV of overdrive, but at
       ff_1v98_125 a ramp step lies 0.36 mV below comparator 15's
       threshold. R3 still gave the first ladder's tap shift of under
       0.1 mV.
     - a ramp transition could move by a step unseen; a stale row
     - The ramp at ff_1v98_125 read the same 128 codes at reltol 1e-4 as at
       1e-3, so the default tolerance stays, and the four decks give that
       comparison as its reason. R3 carries the built ladder's tap shift.
     - ramp at ff_1v98_125 at both tolerances (commit 583340f), codes
       compared step by step; taps testbench at tt_1v80_27 and ff_1v98_125
     - yes, whole-converter records, section 3
   * - V9
     - The metastable window took T/2, but the decision must also pass the
       ones counter and meet the register's setup before CK fall. The
       flow's worst setup slack (7.277 ns) belongs to the path from the
       register to d[2]. The paths from t[15:1] have 7.935 ns at the slow
       corner, so with their 4 ns input delay the comparator has
       T_r = 11.935 ns.
     - P_E printed far too small, still negligible
     - The flow prints t_setup_slack_ns. The datasheet takes T_r as the input
       delay of t[*] in the constraints plus that slack of the same run, and
       names T_r beside its P_E table. The model takes T_r from its parameter
       file (deadline), which the model testbench writes from a constant
       with its derivation. With the regen figures of the run of 7547bea
       the largest P_E is 4.3e-69 (ss_1v62_m40, 125 C) against 2.0e-119
       with T/2, and 4.8e-69 in run F (commit afb3737).
     - flow testbench (t_setup_slack_ns); datasheet, section 7; the model's
       window parameter at every corner; unit tests of the window
     - yes, make flow and model testbench runs of commit 659138d, model
       records, sections 1 and 7
   * - V10
     - The StrongARM input pair's comment gave 15 mV for the latch's own
       offset sigma, where the sizing run and signoff/pending give 18.7 mV,
       and the datasheet called the preamp loads interdigitated. Each load
       is two 15.25 um strips in series, and the four strips are drawn
       mirror-symmetric between dummies (D P P N N D), with the two loads'
       centroids 2.34 um apart.
     - misleading
     - The comment gives 18.7 mV at ff_1v98_125, and the datasheet's layout
       text describes the loads as drawn.
     - ``make sizing`` on commit 56ade0e (18.7 mV over 10 samples); reading
     - yes, preamp records, section 6; the datasheet from the sign-off run
   * - F1
     - The ramp's LSB/8 steps read DNL and INL of 0.000 LSB, because a
       transition moves only when a threshold crosses a 3.1 mV step.
     - the linearity rows cannot show an error below one step
     - The model testbench keeps the 15 thresholds of its transistor search
       (0.1 mV) in thresholds.txt. DNL and endpoint INL from them sit beside
       the ramp's in the datasheet. At most 0.0044 LSB DNL and 0.0095 LSB INL
       over the corners, at the search's resolution.
     - model testbench, every corner; datasheet, section 4.2
     - yes, model testbench runs of commit 659138d, model records, section 8;
       on the drawn core (run of 0403f6b) 0.019 LSB DNL and 0.015 LSB INL
       at ff_1v98_125; in run F (commit afb3737) 0.0073 and
       0.0096 LSB at ff_1v98_125, datasheet, section 4.2
   * - F2
     - Endpoint INL hides the transfer function's offset and gain errors.
       The ladder current through the 10 Ohm references pulls every tap
       toward the centre, so comparator 15 trips 1.03 mV (tt) to 1.21 mV
       (ff) below its ideal level.
     - an input just below the ideal level of tap 15 reads code 15
     - The datasheet gives the offset error (threshold 1 against VREFL +
       1 LSB) and the gain error (threshold 15 less threshold 1 against
       14 LSB) at every corner, from the same thresholds: +0.28 to +0.53 mV
       and -1.39 to -1.53 mV (-0.056 to -0.061 LSB).
     - model testbench, every corner; datasheet, section 4.2
     - yes, model testbench runs of commit 659138d, model records, section 8;
       on the drawn core (run of 0403f6b) +0.18 to +0.53 mV and -1.39 to
       -1.53 mV; with the references' equal wires in run F
       (commit afb3737) +0.34 to +0.57 mV and -1.48 to -1.71 mV, datasheet,
       section 4.2
   * - F3
     - The references' current and the thresholds' sensitivity to the
       reference and VIN source resistances were not stated.
     - the environment a user must provide was not specified
     - ``vaslo.sensitivity`` (``make sensitivity``) reruns the ladder at 10
       and 20 Ohm per reference and the in-place search of comparators 1, 8
       and 15 at VIN source resistances of 0.5 and 1 kOhm, from a model
       testbench folder, and scales the differences linearly to 10 Ohm.
     - sensitivity runs at every corner
     - yes, commit 659138d, model records, section 9
   * - C1
     - Power-down: vbn would recharge from IBIAS's 10 uA through the 20 kOhm
       filter into about 3.8 pF, so the tails would reach 1 % of their
       current about 21 cycles after PD falls, while codes at the code
       centres on nominal devices read right from cycle 5, with a preamp
       gain of 2 or less.
     - codes right on nominal devices while real dies decide on their
       latches' own offsets
     - In power-down the bias pulls the tail gates to VSS and a hold switch
       cuts the filter capacitor off from them, so IBIAS keeps it at the
       diode's voltage. On waking the capacitor shares its charge with the
       gates, and a 3 um lvt switch with a half-size dummy joins vbn to the
       diode past the resistor until RDY rises. The logic counts 10 falls of
       the latch clock after PD falls before it raises RDY and lets D change,
       so RDY offers cycle 9 at the earliest. The wake-up is judged from the
       tail current, through a replica of the tail on a copy of the core's
       vbn, not from codes.
     - own rows powerdown_current, wake_cycles, ready_margin, ready_cycle
       and ready_codes (powerdown testbench, whole converter with the drawn
       core) and bias_wake (drawn bias alone); the faults
       fast_charge_wrong_phase and ready_count_one_short; the logic
       testbench and reset test with PD at six phases of CK and in test mode
     - yes, run G of the README (commit 85e64a3): at most 22.5 uA from
       VDD in power-down (ff_1v98_125), the tails within 1 % from cycle 7
       (tt_1v80_27) and 8 (ss_1v62_m40, ff_1v98_125), RDY at cycle 9, 22
       codes of 22 right from there at every corner; converter records,
       section 9
   * - C2
     - A narrower window (0.2 or 0.1 V) would have an offset sigma of 0.22
       to 0.55 LSB, so almost no die would meet 0.3 LSB of DNL and INL.
     - a mode that rows on nominal devices would call good
     - No window mode is offered until the auto-zeroed version. The offset
       sigma of one slice, 2.36, 2.09 and 2.96 mV over 100 samples at tt_1v80_27,
       ss_1v62_m40 and ff_1v98_125, is 0.17 to 0.24 LSB of the 12.5 mV LSB
       of a 0.2 V window and 0.33 to 0.47 LSB of the 6.25 mV LSB of a 0.1 V
       window.
     - the absence of a window row; the offset_sigma row
     - yes, run G of the README (commit 85e64a3), offset_sigma row
   * - C3
     - The drawn core, live dummies, window searches and power-down rows
       would add about 110 CPU-minutes to the 174 that CI took, against a
       budget of 200 and an aim of 30 minutes of wall time.
     - the 200 CPU-minute budget, the 30-minute aim
     - The end dummies are tied off and no window search is run. The ramp
       runs as four parallel parts and the model testbench stops its
       transistor search once a block run met an error, which shortens the
       tap-order fault. The convert, testmode and power testbenches save
       only the nodes they read, SEL at CK fall and its lead are read on the
       clock driver and logic with the core's ckl load, and the core's own
       row runs at the typical corner. The four configurations are signed
       off side by side.
     - the timed .ci/run on a clean clone
     - yes, CI records: 186.7 and 181.5 CPU-minutes, 31.5 and 28.8
       minutes of wall time for the runs of 0403f6b and 1e295f9; the aim is
       met only narrowly, because the model testbench's one-process
       searches start late in the run
   * - C4
     - With a C-only extraction every wire is one node, so VSS drop and ckl
       skew read zero. Fed from one end through the slices' own met1 rails,
       slice 15 would sit about 12 mV high and lose 15 % of its tail.
     - a tail short of current unseen, gain below its row
     - The slices' vss straps drop at every slice boundary into a 5.5 um
       met4 bus under the array, whose pin is at its centre. The layout
       script computes from the drawn geometry the vss drop between each
       tail and the bias diode (largest 0.30 mV, at slice 8, against 0.7
       mV) and the ckl wire's Elmore delay (4.2 and 3.8 ps to slices 1
       and 15, 1.0 ps to slice 8). The tails testbench puts those drops under 15
       preamps and the drawn bias and compares their tail currents.
     - ``make layout``; the own row tail_spread (at most 1 %), every corner
     - yes, layout records, section 5; tail spread 0.41 % at tt_1v80_27
       (``signoff sim`` on commit e3f8c13)
   * - C5
     - The ladder drawn as one 101 um row did not fit a 300 um array of
       20 um slices, so tap wires would run 29 to 225 um, and the tap-order
       fault patched the top-level generator that the core replaces.
     - unequal tap wires; a fault that no longer applies
     - The ladder is redrawn at the slice pitch, one segment midway between
       two taps, so every tap is the same shape and reaches its slice by a
       12.6 um met3 wire. The core, the periphery's sign-off and the
       model's ladder run use the one drawing. The tap-order fault is
       planted in the core script and its schematic together and still
       fails the model testbench's offset row, and a second core fault
       (jumpers one short) fails the core's LVS.
     - LVS of the core and of the ladder; the faults tap_order_reversed and
       core_jumpers_one_short
     - yes, layout records, section 5
   * - K1
     - The ckl spine over the vss strap of slices 8 and 9 and its met4 stub
       across slice 8 were the only clock wiring over any live slice. In run
       D comparator 8 sat 0.40 mV (ff_1v98_125) and 0.20 mV (tt_1v80_27)
       below the mean of comparators 7 and 9, less each tap's pull, and the
       model, fitted through comparators 1, 8 and 15, spread that step to
       the other twelve.
     - a layout step of about 0.5 mV at code 8; a note that called it fixed
     - ckl leaves the clock driver at the array's left end on a 1 um met4
       strap that crosses every slice and both dummies at the height of the
       slices' ckl line and lands by one via3 on both clock risers of each
       live slice. No comparator carries more of ckl than its neighbours, so
       the model's fit through 1, 8 and 15 touches no feed. The note on the
       spine is corrected.
     - the model testbench's search of all 15 comparators, every corner;
       the thresholds table of the datasheet gives each comparator's
       distance from the mean of its neighbours
     - yes, run F (commit afb3737): comparators 2 to 14 within
       0.05 mV of the mean of their neighbours at tt_1v80_27 and
       ss_1v62_m40 and 0.10 mV at ff_1v98_125, comparator 8 at 0.00 mV,
       datasheet, section 4.2; note on the ckl spine
   * - K2
     - The ckl rise and fall rows loaded the clock driver with a lumped
       0.4 pF chosen before the core existed, while the SEL-lead testbench
       used 0.52 pF and the one-slice fixture 350 fF for 14 slices.
     - rows called extracted that judged an estimate
     - The clkedge testbench holds the extracted core with static inputs
       and reads ckl on the core's own net, at every corner, -40 and
       125 C, as the core configuration's own rows in place of the in-place
       offsets. Beside the core, 16 drawn clock drivers on their own supply
       drive 0.25 to 1 pF, and the load whose rise matches the core's is
       printed (377 to 426 fF over the corners, 398 to 408 fF at
       tt_1v80_27). The SEL-lead testbench, the one-slice fixture (14/15 of
       it) and the layout script's estimate take 400 fF.
     - ckl_rise, ckl_fall in ``signoff/core.toml``
     - yes, run F (commit afb3737): rise at most 121.5 ps
       (ss_1v62_m40, -40 C), fall at most 111.5 ps (ss_1v62_m40, 125 C),
       layout records, section 6
   * - K3
     - VREFL reached the ladder through about 4 Ohm of met1, VREFH through
       0.2 Ohm, and no testbench carried either.
     - published transfer errors off by 0.3 to 0.45 mV
     - Both references enter at the core's bottom edge beside their own end
       of the ladder on the same 5.25 squares of met1 (656 mOhm each,
       printed by the layout script, which also writes them for the
       testbenches). The taps, references, clkedge and both fixtures put
       them in series with the bench's 10 Ohm. The periphery configuration
       gains the own row tap_shift (at most 1 mV, the share of the test
       mode's 6.25 mV left to the tap's shift).
     - ``make layout``; tap_shift in ``signoff/periphery.toml``; the
       datasheet's offset and gain errors
     - yes, run F (commit afb3737): 656 and 656 mOhm printed,
       tap_shift at most 0.90 mV (ff_1v98_125), offset error +0.34 to
       +0.57 mV and gain error -1.48 to -1.71 mV, datasheet, section 4.2;
       layout records, section 5
   * - K4
     - With the taps reversed, tapoffsets.sp stopped on a comparator above
       its bracket, so the fault was caught by a run that stopped.
     - a fault that guarded nothing in particular
     - The in-place block run first reads comparators 1, 8 and 15 at their
       taps plus and minus LSB/2 and prints a wrong read as an offset beyond
       LSB/2 (12.5 mV). The threshold search reads and bisects again, in
       further transients, only the comparators that left their brackets,
       so a good die costs no cycle more. The model testbench prints
       offset_worst_mv with those bounds and withholds the figures that
       need every threshold. The tap-order fault is aimed at the core's own
       row core_decisions, one short run at the typical corner in which the
       drawn core's first decision with VIN at the centre of code 8 reads
       1 comparator of 15 right under the patch.
     - the fault tap_order_reversed; tests/test_modelbench.py with the logs
       of the searches on the reversed taps
     - yes, run F (commit afb3737): core_decisions 15 of 15,
       the fault tap_order_reversed caught by that row, the patched core
       reading 1 of 15; model records, section 6;
       the logs in tests/cases that end in _reversed_taps.log
   * - L1
     - tapoffsets.sp and search.sp did not preset their measures, so a
       failed measure reused the previous bit.
     - a wrong read taken silently
     - Every measure is preset to -1, and a failed one voids the run.
     - both decks
     - yes, run F (commit afb3737); tests/test_modelbench.py
   * - L2
     - The tail-spread row assumed VSS fed at the bus centre and left out
       the single via and via2 cut at each slice edge.
     - a tail spread that could be larger than the row reads
     - The core has one VSS pin, at the centre of its bus, and the
       datasheet says VSS must be taken there. The layout script counts
       the cut at each slice edge (4.5 and 3.41 Ohm, the kit's), which adds
       the same 0.24 mV under every tail.
     - ``make layout``; tail_spread
     - yes, run F (commit afb3737): largest drop 0.27 mV
       (slice 1), tail spread at most 0.48 %, layout records, section 5
   * - L3
     - The printed ckl delays left out the wire and the single via3 and
       via2 into slice 8's riser, which carried the array's clock charge.
     - an estimate of a few ps that could be several times larger
     - No riser carries more than its own slice's clock now. The estimate
       takes the net's lumped load from the clkedge testbench, the strap's
       squares, the feed's 12-cut via3 array and each riser's via3.
     - ``make layout``
     - yes, run F (commit afb3737): 1.0, 2.9 and 3.6 ps to
       slices 1, 8 and 15, layout records, section 5
   * - L4
     - The datasheet printed the last regen run's decision delay (0.568 ns)
       as the input delay of t[15:1], where the constraints give 4.0 ns.
     - a sum in the timing section that did not add up
     - The generator reads the input delay from the constraints alone, and
       a test reads the three numbers back from its text.
     - tests/test_datasheet.py; ``make datasheet``
     - yes, run F (commit afb3737): 4 ns plus 7.935 ns,
       datasheet, section 7
   * - L5
     - The converter records named the run before the core for several
       figures, and the in-place hysteresis was unread on the drawn core.
     - records that could not be traced to their runs
     - Every section of the converter records names its run, and the
       in-place testbench, now run from the crossings configuration, read
       the hysteresis of comparators 1, 8 and 15 on the drawn core.
     - converter records
     - yes, converter records, sections 1 to 8; in-place hysteresis on
       commit faab130, all within one 0.039 mV step, section 8
   * - M1
     - The macro's LVS would compare the flow's routed logic with the
       project's own Yosys netlist, which also carried 1.5 fF ideal
       capacitors a fan-out, so the testbenches would simulate a netlist
       that is not drawn.
     - LVS that cannot pass, or evidence of a netlist not shipped
     - The stock flow runs once in the build (``make logic``). Its final
       netlist, after its port buffers, repairs and clock tree, is copied
       to build/logic/vaslo_logic.v and typed out to SPICE with no wire
       load by ``rtl/gates_to_spice.py``. Every whole-converter testbench,
       the SEL-lead testbench, the logic testbench's self-check (RTL and
       gates) and its reset test (RTL and gates) simulate it, and the flow
       testbench judges that run and fails if the typed netlist is not the
       flow's.
     - the flow and logic testbenches; tests/test_gates_to_spice.py checks
       that every kit cell of the built netlist is listed with its layout
     - yes, run F (commit afb3737): logic testbench 0
       failures and 0 unknown outputs on the RTL and the flow's netlist,
       logic records, sections 1, 2 and 5
   * - M3
     - The macro, K1, K2, K4 and power-down would add about 40 to 55
       CPU-minutes to 182 to 187.
     - over the 200 CPU-minute budget and the 30-minute aim
     - The SEL-at-rise reads moved into the test-mode testbench's own
       transient (six more cycles, 37 in all) and the seltiming testbench
       left CI. The core's own row became the ckl edge pair, and the
       tap-order fault is aimed at the core's one-run row core_decisions.
       The flow runs once, in the build. The threshold searches start from
       0.8 mV brackets in four halvings at the 0.5 ns largest step of the
       other whole-converter testbenches, and the search runs as two parts
       side by side, comparators 1 to 8 and 8 to 15, with the order of
       reads of one search kept. The SEL-lead testbench runs
       at that step too, the power testbench's DC part over four cycles and
       its toggling part over ten, and the offset samples from a 40 mV
       bracket in ten halvings, to the same 0.04 mV. Each testbench's CPU
       time is recorded.
     - the timed .ci/run on a clean clone
     - yes, runs of afb3737 and 00dcfca on the same machine: 269.5
       against 280.6 CPU-minutes and 39.6 against 46.8 minutes (CI
       records, section 6). The wall time fell by 15 %, the CPU time by
       4 %; the aim of 160 CPU-minutes and 25 minutes, set on a machine on
       which 00dcfca took 193.0 and 31.1, is not met
   * - D1
     - The stretch offset was claimed met, but only the extracted slice
       meets it; decision delay named no edge.
     - overclaim
     - README and datasheet name view and edge.
     - README section 3; datasheet 4.3, 7
     - yes, CI run of 187ee51 (CI records)

2. Review of the configuration
==============================

The converter's sign-off configuration is of kind models, which does not
itself check that the corners are present, that the blocks are transistors
or where a figure comes from. The following was read for the landing of the
drawn blocks. The corners are those of the locked limits, and every bench
runs at the corners its rows name. The slice, the ladder, the bias and the
clock driver are listed with their layouts, so every testbench that holds
them simulates their C-only extractions, and the kit cells of the logic and
of the testbench loads are listed with the kit's own layouts, extracted. The
analog core (``vaslo_core``) is listed with its layout too, so every
whole-converter testbench simulates the core extracted whole, with its
drawn wiring between the blocks, while the one-slice, ladder and preamp
testbenches hold the blocks drawn alone, which the core places unchanged.
The logic's gate netlist (the stock flow's final netlist, typed out by
``rtl/gates_to_spice.py`` with no wire load) and the top level (typed out
by ``cells/vaslo_adc.py``) are included by the testbenches, and
the top level's estimated wire capacitances on the 15 comparator outputs
and on ckd, between the core and the logic, are the only ideal elements
between the blocks. The preamp's own testbenches include the preamp, latch
and buffer schematics, so their rows (preamp_gain, preamp_noise and the two
headroom rows) judge the schematic although the table reads "met". The
preamp_drawn testbench reads the same gain on the extracted slice and less
noise (preamp records, section 7). Every figure that a row
judges is printed by ngspice from a simulation of those transistors, except
DNL, INL and tau, which ``vaslo.linearity`` and ``vaslo.taufit`` compute from
the codes and delays that the run wrote.

Three testbenches are commands, and were read for their landing. The model
testbench (``vaslo/modelbench.py``) writes each of its ngspice decks from
the sign-off header and netlist of its corner, with the testbench's own
copies of drawn cells dropped, so its block runs and its threshold search
simulate the same extracted slices, ladder, bias and clock driver as the
deck testbenches. It prints offset_worst_mv from the transistor search
alone, threshold_error_lsb from that search and the model's, and sndr_db
from the model. A run that ngspice or Verilator fails stops it with a
non-zero exit, and a search that meets an error voids the figures that need
it. The logic testbench runs the self-check and the reset test on the RTL
and on the flow's final netlist with the kit's Verilog models in Icarus.
The flow runs once in the build (``flow/build.sh``), which also times the
routed block at the slow and fast Liberty corners with the flow's one
typical-RC extraction. The flow testbench (``flow/report.sh``) judges that
run: it fails when the netlist that the testbenches simulate is not the
flow's, reads the slack, and counts the router's and KLayout's DRC
markers.

The ramp testbench became a command after that reading
(``vaslo/rampbench.py``) and has not been read in the same way. It writes
the decks of its four parts from the same header and netlist as the model
testbench, runs them side by side and prints DNL and INL through
``vaslo.linearity`` only when every part read all of its own steps.

The model testbench no longer stops its transistor search when a block run
met an error, because offset_worst_mv needs the search alone. A comparator
outside its bracket, in the search or in the in-place block run, is read at
its tap plus and minus LSB/2 and either bisected between those reads or
printed as an offset beyond LSB/2, and the figures that need every threshold
are then withheld. These changes came after that reading and have not been
read in the same way.

The drawn blocks are judged in configurations of kind analog:
``signoff/slice.toml`` (DRC, LVS, extraction and the slice's offset at every
corner), ``signoff/periphery.toml`` (DRC, LVS, extraction and the ladder's
tap shift with the references' wires) and ``signoff/core.toml`` (DRC, LVS,
extraction, the ckl rise and fall on the core's own ckl net at every
corner, and the planted fault of jumpers one short).
