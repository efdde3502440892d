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
     - comparator bench prints the settled error at the strobe (missed at tt and slow, pending); cal bench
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
     - R_T of about 11 ohm; L-section designed against the core's input
       impedance.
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
     - Not built yet. An AC run of the resp network with 15 pH between the
       base node and the array raised the junction swing 1.42 times at tt,
       so the case holds. The drawn core will take its floorplan and R_T
       position with this inductance in view, and the RF benches will carry
       an inductance estimated from the drawn lengths.
     - listed as pending until the core is drawn (step 2)
   * - R2
     - Noise at the comparator's decisions (about 0.29 mV rms each at fast)
       is missing from the offset budget, and ngspice's transient is silent.
     - high
     - Still open. The decision_noise bench reads 340 uV rms at the preamp
       input at fast (1.09 mV at 3.2 sigma) against 0.41 mV left in the
       budget. R_B is now 255 ohm. The remaining fix, taking the last two
       decisions with the preamp bandwidth cut, changes the search and waits
       for its own review (design notes, filtered final trials).
     - decision_noise bench and its goal; listed as pending
