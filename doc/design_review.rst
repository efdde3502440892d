Design review of the plan
=========================

Before design work the plan was reviewed by reviewers who had only the
specification and the plan. Each finding below was worked by hand against the
plan and the kit's model files, and the plan carries its fix. No requirement
was eased. A second reading of the plan later added the cases R1 and R2. The
last column names the bench, test or run that shows the fix, or the step that
will bring it where it does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A PMOS-input StrongARM resets both outputs low, and a NAND SR latch then
       forces both outputs high, so the decision is lost on the rising edge that
       registers it and the code runs to 0 or 63.
     - high
     - NOR SR latch after the StrongARM, holding through the reset phase.
     - comparator bench (``cmp`` stable 5 ns either side of each rising edge);
       cal bench
   * - 2
     - The binary search truncates, leaving up to a whole LSB of one sign
       (2.06 mV against 2 mV at fast).
     - high
     - Half-size DAC unit into col_rf during the search only, dumped when done
       rises.
     - cal bench offset row at every corner; the rounding case of the logic
       bench comes with the logic bench (step 3)
   * - 3
     - The ADC's track start collapses the sensed differential shortly before
       a strobe, clearing a bit that should stay.
     - high
     - Kit transmission gates between the followers and the pins, open while
       done is low; the comparator senses the follower side.
     - cal bench, ADC track start 3 ns before the last strobe; the sweep of the
       ADC phase is a by-hand run still to do before the corners close
   * - 4
     - A 2 pF cap_rfcmim is inductive at 94 GHz, doubling R_eff, and the RF
       half saturates at slow.
     - high
     - RF-path capacitors are cap_rfcmim of about 0.2 pF, self-resonant near
       94 GHz.
     - resp and law benches at every corner; resp prints the core's input
       impedance at 94 GHz and its smallest real part from 1 to 200 GHz
   * - 5
     - The run-time table assumed 0.1 ms a 94 GHz time step.
     - high
     - The step cost was measured on the first core (about 4.7 ms a step at
       0.5 ps for the core with its buffer, and 0.5 ps within 0.5% of
       0.25 ps) and the benches sized from it.
     - the run-time section of the design notes
   * - 6
     - The collector falls by 0.26 V at slow and -12 dBm, so the follower sink
       and the DAC run out of headroom.
     - medium
     - Long-channel followers and weak-inversion sinks.
     - law bench prints col_rf, the sink's V_DS and V_BC at -12 dBm; the
       overdrive to -6 dBm is a by-hand run still to do
   * - 7
     - The square-law row did not say which dB it takes.
     - medium
     - 10 log10 of the change over k P, k from a least-squares fit of the log
       ratios, largest magnitude.
     - ``tests/test_measure.py`` (a case that fails with 20 log10)
   * - 8
     - Three settling poles near 10 ns leave 0.9 LSB after a 16 LSB step.
     - medium
     - Followers drive only the preamp while the gates are open; preamp tail
       20 uA while pre_en.
     - comparator bench, row comparator_settling (through the real
       fujin_buffer, 0.0022, 0.0067 and 0.0052 LSB at tt, slow and fast with
       the cascoded preamp); cal bench
   * - 9
     - done and the last code bit change on the same edge, and both clear at
       once on reset.
     - medium
     - done one edge after the last bit; on reset done falls at once and the
       code holds until the synchronised reset.
     - ``tests/test_cosim.py`` (done on the tenth edge, reset after done); the
       logic bench's order cases come with the logic bench (step 3)
   * - 10
     - A calibration at -40 C read at 85 C scales the trimmed part by 1.57.
     - medium
     - Follower pair held to 0.5 mV and comparator to 0.25 mV; the drift is
       stated with a new calibration as the remedy.
     - by-hand run on the 16 seeds, still to do before the corners close
   * - 11
     - Responsivity margin at fast shrinks to about 0.5 dB.
     - medium
     - R_T of about 11 ohm on the schematic, 10 ohm (22 um wide) once the
       drawn feed inductance is counted; L-section designed against the
       core's input impedance.
     - resp bench at fast
   * - 12
     - cal.power_uw counts only ngspice supply current while the logic's clock
       keeps running.
     - low
     - Clock gate after done; the routed netlist's power report beside the row.
     - cal bench; the flow's power report comes with the flow (step 3)
   * - 13
     - The raw offset was read at mid-scale while the timing assumed a 32 LSB
       step.
     - low
     - SAR register resets to 100000 and the raw offset is read at that code.
     - cal bench prints ``raw_code`` beside ``raw_offset_mv``
   * - 14
     - With RF on during calibration the code pins at 0 with nothing flagged.
     - low
     - The code pins visibly at 0 or 63, and the datasheet says calibration
       needs the transmitter muted.
     - ``tests/test_cosim.py`` (comparator stuck high gives 000000); the
       datasheet comes in step 3
   * - R1
     - Wire inductance of the interleaved HBT array (base feeds, R_T branch and
       emitter returns, about 15 pH) raises the junction swing by up to 1.65
       times at slow and -12 dBm, saturating the RF half while both extracted
       rows pass, because extraction gives no inductance.
     - high
     - The drawn core puts the RF rows in the middle of the array with a
       3 um base strap, which leaves 3.9 pH of base feed and 1.3 pH of
       emitter return on the RF half (partial inductance of the drawn bars)
       and raises the swing 1.105 times (AC run, tt, extracted). R_T is 22 um
       wide (about 10 ohm) instead of 20 um, which takes back part of that
       rise and keeps the extracted responsivity at fast clear of 800 V/W.
     - by-hand law runs at slow with the inductance in the netlist (design
       notes, feed inductance); resp and law benches on the extraction
   * - R2
     - Noise at the comparator's decisions (about 0.29 mV rms each at fast)
       is missing from the offset budget, and ngspice's transient is silent.
     - high
     - The offset row now sees the noise (finding 1a below). The
       decision_noise row stays unmet after three attempts: R_B of 1 kohm
       (1.00 to 1.12 mV at 3.2 sigma), R_B of 255 ohm with the cascoded
       preamp (1.01 to 1.09 mV), and by-hand runs of the filtered final
       trials (0.39 mV at tt and 0.43 mV at fast, but a one-LSB step left
       5.1% at slow after 250 ns). Collector shot noise alone gives 0.69 mV
       at the bandwidth the settling row needs.
     - decision_noise bench and row, pending with its three attempts; cal
       bench offset row with noise; noise_injection row

Review of the first landing
---------------------------

The first landing's circuits and benches were read again against the
specification, with concrete cases worked through the benches. These are the
faults found and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1a
     - The offset row was judged on a noiseless transient while each decision
       sees about 0.31 to 0.35 mV rms, and a binary search can't recover an
       earlier bit that noise flipped (a sample that needs code 37.3 ends at
       38 about 28% of the time).
     - high
     - R_B 255 ohm. The cal bench adds seeded trrandom current noise (2 ns
       Gaussian steps) in parallel at both collectors and both preamp
       outputs, sized from .noise at each corner, and gates it off when done
       rises, so the offset is read without it. The decision_noise row
       itself stays unmet (R2).
     - cal bench offset row, 16 samples at every corner, with noise;
       noise_injection row (injected over .noise density, at least 1, from
       100 kHz to 100 MHz at every corner)
   * - 1b
     - The cross-coupled neutralisation capacitors give the preamp positive
       feedback, and its stability was not shown.
     - medium
     - Cascoded input pair with 26 fF of neutralisation in place of 110 fF (27 fF after the range crossings).
     - comparator bench, row comparator_stability (overshoot of a 1 mV step
       at most 2%; 0.85%, 0.80% and 0.89% at tt, slow and fast)
   * - 1c
     - When pre_en rises, nb slews from vdd into about 1 pF of gate on a few
       uA, which takes most of the 150 ns before the first strobe at slow,
       while the comparator bench starts with pre_en high.
     - medium
     - None needed if the margin holds; it is now shown on the whole channel.
     - cal bench, row comparator_tail (time left before the first strobe once
       the preamp output common mode is within 1%, at least 0 ns)
   * - 1d
     - The cold operating point hung on an unused probe network in the
       channel setup.
     - medium
     - An overdriven npn13G2's self-heating turned to NaN during gmin
       stepping at -40 C. The cal and channel benches find their operating
       point with optran from an unpowered start, and the network and
       rshunt are gone from them.
     - cal bench at slow, 16 samples without the network
   * - 1e
     - decision_noise biased the comparator from an ideal source while
       fujin_bias drove a dummy diode.
     - low
     - The comparator takes fujin_core's ibias_cmp sink, as in fujin_channel;
       noise_injection does the same.
     - decision_noise and noise_injection benches
   * - 1f
     - The printed offset before trim included the half unit (0.39 to
       0.45 mV).
     - low
     - Corrected: the bench measures the half unit's own step across the rise
       of done and subtracts it.
     - cal bench prints ``half_unit_mv`` beside ``raw_offset_mv``
   * - 1g
     - benches/comparator.sp loaded the kit by an absolute path.
     - low
     - The deck takes its models from signoff like the other benches.
     - comparator bench
   * - 1h
     - The noise bench gave only the 1 kHz to 1 MHz stretch figure, while the
       1 MS/s sampling folds the noise up to 10 GHz into each sample.
     - low
     - The noise bench also prints ``sample_noise_uv`` (1 kHz to 10 GHz), as
       information with no row.
     - noise bench

Review of the built channel
---------------------------

The built channel was read again as at a design review, with DC runs and the
project's offset model, and the plan for the next steps was read against it.
These are the findings that the trim DAC, the calibration enable and the run
time answer. The temperature move of the calibrated zero, the feed
inductance and the reference tolerance come with the later steps.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B5
     - The DAC units were not saturated at slow: a unit carried 70.4 nA, a
       32-unit branch gave 91% of its saturated current at 0.10 V, and the
       MSB step was 0.93 LSB, because the MSB's one switch dropped 20 mV
       where the LSB's dropped almost nothing. The cell's comment called the
       unit weak inversion.
     - medium
     - Units of 4 um by 4 um (W/L of 1, inversion coefficient near 0.3,
       V_DSsat 0.087 V at -40 C) and switches scaled with the bit at 0.15 um a
       unit and L 0.13 um, so every unit sees the same drain voltage. The
       comment now gives the inversion level.
     - core.toml row msb_step (0.95 to 1.05 LSB) at every corner, dac bench
       on the extracted core; CI run of 9e77c51 on two cores
   * - P5
     - The least drop across R_C is at -40 C with bcs resistors, which a cold
       calibration at fast meets: 0.124 V at code 63, and 0.096 V under the
       later T^2 current.
     - medium
     - Units saturated down to a drop of 0.09 V (0.0886 V left after the
       switch, over V_DSsat).
     - dac bench prints the least unit V_SD at the corner and at -40 C in the
       same run (0.125 V at fast and -40 C); by-hand DC run of one unit at a
       0.09 V drop
   * - B4
     - With cal_en low at the reset release done never rose, so the output
       gates stayed open, the half unit stayed in the RF collector and the
       preamp kept its tail (about 24 uW at tt). cal_en falling during a
       search froze a partial code with done low.
     - medium
     - The search is abandoned, the code returns to 100000 and done rises one
       edge later, which closes the gates, takes the half unit out and stops
       the preamp. The datasheet states what done then means.
     - logic bench cases for cal_en low at the release, falling before each
       edge and at 14 release phases; reset test with cal_en low and falling;
       by-hand cal bench with cal_en low at tt (done at 0.32 us, 112.0 uW)
   * - B4a
     - done at the worst reset phase was not checked: 0.92 us at the bench's
       phase, about 1.0 us for a release just after a clock edge.
     - low
     - None needed; the latest done is 999.5 ns, for a release 0.5 ns after a
       rising edge.
     - logic bench, release-phase cases (done within 1.5 us at every phase)
   * - P4
     - CI took 224 CPU-minutes beside other runs, and 199.6 CPU-minutes and
       102.8 minutes of wall time confined to two cores, 17 minutes short of
       the 120 at which CI stops. The main job, make channel, took 21 minutes.
     - high
     - RF levels read from a fitted approach over 12 to 24 ns instead of
       24 to 28 ns; core.toml judges the DAC's MSB step instead of a second
       responsivity run; the cal bench at reltol 1e-3. The channel bench keeps
       its 80 ns level, because no fit of it held 0.02 dB, so make channel
       still takes about 14 minutes (pending list, main_job_time).
     - level comparison record (make levels); CPU line of .ci/run on two
       cores in the CI run of 9e77c51 (101.5 CPU-minutes, 52.2 minutes of
       wall time); ledger by bench in the design notes
   * - R3
     - The comparator bench models each collector as 12.5 kohm with 0.3 pF,
       while the drawn collector is 0.37 pF at mid code with the former DAC
       and 0.47 pF with the new one. With those loads the preamp error at the
       strobe reads 0.019 and 0.025 LSB at fast against the row's 0.01 LSB
       (0.0015 and 0.0043 LSB at slow).
     - medium
     - Open, listed as comparator_settling_drawn. The whole channel's
       search is judged with the drawn collectors by the cal bench's offset
       row, which holds.
     - by-hand copies of the comparator bench with the drawn collector loads

Calibrated zero after a temperature move
----------------------------------------

The built channel's offsets were read again for a move of the chip's
temperature after the calibration, with the plan for the constant trim. These
are the findings and the runs that show their fix. The T^2 bias mode keeps
the constant trim and brings its own move rows with it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - The trim is a PTAT current into R_C. It follows the offsets that scale
       with I_C R_C but not the follower pair (1.20 to 1.36 mV sigma) and the
       comparator (0.25 to 0.32 mV), so after a move their sum returns times
       T_read/T_cal - 1 (0.54 from -40 to 85 C) and the search's residue times
       T_read/T_cal (1.54).
     - high
     - A first search phase of four decisions on a constant trim (ccode) with
       both follower gates tied to col_rf, so the comparator sees only the
       follower and comparator offsets; 15 units of a temperature-stable
       current (fujin_ztc) steered between the follower sinks, and a half unit
       that rounds the result.
     - row temperature_move (cal bench, calibrated at -40 C and read at 85 C
       and the reverse, 16 samples at every corner); by-hand cal run of 64
       samples at every corner (design notes, records for the datasheet)
   * - B1a
     - Sample 6 at tt read -1.91 mV at 85 C after a calibration at -40 C, and
       the model put 4 to 6.6% of channels over 2 mV for that move and 0.3%
       for a warm-up from 27 to 85 C.
     - high
     - As B1. The model's records give the yield of each move with both trims.
     - model records (20000 draws a corner: -40 to 85 C, 85 to -40 C and 27 to
       85 C, two-phase and PTAT-only)
   * - B1b
     - Under a trim that follows T^2 the factors become 1.36 and 2.36, and the
       model put 36% of channels over 2 mV cold to hot (12% with a 0.5 mV
       follower pair).
     - high
     - The constant trim keeps the follower and comparator offsets out of the
       trim that the T^2 current will feed; the search's residue under T^2 is
       for that mode's own rows.
     - the T^2 mode's temperature_move rows, with that mode
   * - P1
     - A constant trim current into a collector moves both followers alike once
       their gates are tied to that collector, so a search phase on it has no
       gain.
     - high
     - The trim acts below the tie, on the follower sinks, so it moves one
       side against the other.
     - cal bench (ccode spreads over 4 to 11 across the samples); logic bench
       phase-1 cases
   * - P2
     - Six more decisions would put done at 1.52 to 1.62 us; four fit.
     - high
     - Four phase-1 decisions. done rises 1.32 us after the release at every
       corner, 1.3995 us at the worst reset phase; the phase-1 residue is
       rounded by its half unit and counted in the budget.
     - done_time row (cal bench); logic bench release-phase cases; offset
       budget after a move (design notes, constant trim)
   * - P3
     - A search that decides on the preamp's sign alone and leaves out noise
       reads too little residue after a move, because the residue is counted
       in LSBs.
     - high
     - The temperature_move searches run the whole channel with its logic:
       every trial is decided by the preamp and latch with one strobe, with
       seeded noise at the densities that the noise_injection row holds to
       .noise, injected in a window of 30 ns before each strobe.
     - row temperature_move; noise_injection row
   * - S1
     - The first loop of fujin_ztc, with the sense HBT on the resistor node and
       a Miller capacitor across the PMOS, oscillated.
     - medium
     - One high-impedance node (the PMOS gate line) with its capacitor as the
       dominant pole; 66 to 74 degrees of phase margin at every corner and
       temperature with the 4.1 pF of the cell as built.
     - rows ztc_stability and ztc_startup at every corner; AC run of the
       broken loop, by hand
   * - S2
     - One step of the constant trim grows 17 to 23% from -40 to 85 C, against
       the 9% that the budget carried, because the followers' 1/g_m rises
       with temperature.
     - medium
     - fujin_ztc's unit current now falls by about a fifth from -40 to 85 C
       (a PTAT share near a tenth, set by a 1:3 emitter ratio), so the step
       holds within 0.75, 1.41 and 1.19% at tt, slow and fast. The loop's
       PMOS are degenerated for the higher loop gain.
     - row ztc_drift, which now reads the step at the buffer outputs (ztc
       bench, every corner); attempt records of ccode_step_drift
