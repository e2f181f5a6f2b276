Design review findings
======================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below was shown with a concrete
failing case. A second review of the plan added the cases S1 to S4.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At -6 dBFS with DELAY 7, an ideal loop study gave a 4.7 dB mean gap
       between normal and test-mode SNR with a plain (1 - z^-1)^2 stimulus
       modulator, against the 3 dB limit.
     - high
     - The stimulus modulator keeps an in-band zero pair (6.4 kHz) and poles
       1 - 1.25 z^-1 + 0.5 z^-2 (out-of-band gain 1.45), and is cleared with
       the resonator at every tone restart, so its error lies on harmonics
       of the tone. On the ideal loop the mean gap is then 0.9 to 1.0 dB at
       24 uV of input noise and 1.5 to 1.9 dB with kT/C noise alone (16
       seeds of 1,048,576 points, four tones). With the corner's parameters
       the model still gives 4.4 dB at tt (CI run of commit 01123a8),
       because integrator 1 swings to 1.9 to 2.3 V differential in test
       mode (D7). The row stays
       unmet after three recorded attempts (design note "Test-mode gap and
       the periodic stimulus").
     - ``make dtest``; model row test_mode_gap at every corner, unmet and in
       signoff/pending
   * - R2
     - Quantization alone is 39 uV in band at -3 dBFS (82.1 dB SQNR), so
       every other noise source must stay near 25 uV for 78 dB SNDR.
     - medium
     - Noise budget kept (kT/C 12.8 uV, OTA1 thermal 10 uV, flicker 10 uV,
       references 5 uV at 105 C). OTA1's input pair is sized for flicker.
     - Model row sndr at every corner. The model bench prints the ideal
       SQNR (83.4 dB with a 2.6 kHz tone) and its noise estimate (14.7 to
       20.7 uV in band over the corners in the CI run of commit 01123a8).
   * - D1
     - With the switches frozen for AC, the summing nodes and the CMFB
       sense nodes touch only capacitors, so the operating point is
       singular, and a loop-gain probe read as OTA gain is 4.7 dB low.
     - high
     - Bench-only DC paths of at least 1 Tohm tie each capacitor-only node
       to the value a short transient gives it in the same phase. The run
       fails if a tied node ends more than 10 mV away. Gain is output over
       summing-node voltage at 100 Hz, margin is taken from the loop gain.
       The ota2 bench ties through 1 Tohm; at ff_hot leakage moves its
       tied nodes past 10 mV, so its two margins print no figure there and
       stay pending (design note on the OTA2 bench ties). The ota1 bench ties through
       1 Gohm, because Newton fails beside cap_cmim's 55 mohm series
       resistor with ties of 10 Gohm or more; neither of its figures depends
       on the tie (design note on the OTA1 bench ties).
     - ota1 and ota2 benches (rows ota1_gain and the phase margins)
   * - D2
     - Margin judged in PH2 alone. In PH1 the feedback factor is about 0.87
       and the output drives Cs2, so the loop crosses over about twice as
       high and an OTA sized for 60 degrees in PH2 keeps about 45.
     - high
     - The AC benches run in both phases and report the lower margin. The
       folding-node poles are placed for the PH1 crossover.
     - ota1 and ota2 benches, both phases, every corner
   * - D3
     - The trim divider's current through the VREF pin and its 50 ohm source
       lowered the DAC reference by 0.5 %, a 3.5 mV error at 0.7 V.
     - high
     - The divider has its own pin, VREFT, on its own path from the same 1 V
       source. VREF carries only switched charge.
     - modulator bench (row conversion), every corner
   * - D4
     - A stimulus launched on the falling clock edge races the sampling
       edge, so the sampled charge depends on the data.
     - high
     - The stimulus registers change on the rising edge of CLK, at the end
       of PH2, and settle through PH1.
     - stimgen bench (row stimgen_bench) checks that STIM_A and STIM_B
       change only on a rising edge, and the planted fault
       tests/faults/stimgen_falling_edge.patch fails it; testmode bench
       (row test_mode_tone)
   * - D5
     - At ss, 3.0 V and -40 C the constant-gm currents fall to about 0.57 of
       typical, so a 120 uA OTA1 settles in 149 to 161 ns against 150 ns.
     - high
     - OTA1 takes about 240 uA at typical (110 uA tail), with gm of at least
       250 uS at the slow, cold corner. Gain is sized at the fast, hot
       corner, where the bias is 1.7 times typical.
     - settle bench (row settling) at ss_cold
   * - D6
     - Nine conversion runs, nine separate agreement runs and a 600-clock
       test-mode run cost about 230 CPU-minutes, and faults on whole-circuit
       rows would rerun them at every corner.
     - high
     - The model comparison is to reuse the conversion runs. Planted circuit
       faults aim at block benches. One clock of the whole deck was timed
       before the record lengths were fixed. It took about 11 s of CPU, not 3 s (clean-clone CI runs), so
       the warm-up was cut to 16 clocks and the records are 16 + 256 clocks,
       the test-mode tone at exactly fs/256. The test-mode record keeps the
       default trtol that ngspice would lower for its XSPICE devices, and all
       sign-off runs start at once (design note on whole-circuit run time).
     - CI wall time and the clock time in the README
   * - D7
     - A plain stimulus modulator drives integrator 1 to 2.0 V differential
       in test mode at -6 dBFS, beyond the OTA's ±0.8 V a side.
     - medium
     - Not fixed. Every generator NTF tried (out-of-band gain 1.23 to 1.52)
       still takes integrator 1 to 2.0 V in most records, because the
       three-level test input steps it by up to 1 V a clock. A change of
       the test-mode input network or of the loop's scaling is needed.
     - ``make dtest`` and the model bench print the peak; signoff/pending
       row test_mode_swing
   * - N1
     - Sampled rows were thought to run at every corner.
     - none
     - Not a fault. Sampled rows run at the typical corner, and the trim rows
       name it.
     - none needed
   * - S1
     - The model uses one OTA1 gain, taken with the outputs at VCMO. If the
       gain falls near ±0.8 V a side, the error at 0.7 V grows as the cube
       of the input, a -3 dBFS sine gets a third harmonic near -63 dBc, and
       the model still reports about 81 dB.
     - high
     - The ota1 bench sweeps the output across ±0.8 V a side and prints the
       lowest gain (gain_swing_db) with the gains at 0, ±0.4 and ±0.8 V. The
       model, when built, must make the leakage follow that curve.
     - ota1 bench (figures gain_swing_db, gain_0_db, gain_04_db,
       gain_08_db); the model is listed in signoff/pending
   * - S2
     - A constant-gm loop also rests at zero current. A block whose start-up
       fails settles at once on leakage, which is "within 5 % of its own
       final value", so the start-up row passes a dead bias.
     - high
     - The bias bench compares a 1 us and a 5 ms supply ramp against a
       separately biased healthy copy, and prints no start-up time if a
       ramped copy ends more than 5 % from it.
     - bias bench (row bias_startup); planted fault
       startup_wrong_node.patch
   * - S3
     - VDDD and VDDA are independent, but the corners pair low with low and
       high with high. An hv NMOS driven from 1.08 V at ss, -40 C must beat a
       cross-coupled PMOS at 3.6 V, and a clock shifter that sticks stops
       the modulator.
     - medium
     - The shifters and the clock generator's own shift were sized for that
       case. Own rows run both benches at ss_cold with VDDA 3.6 V and VDDD
       1.08 V.
     - rows levelup_low_vddd and clock_low_vddd
   * - S4
     - LEVEL sets the resonator's amplitude only through its initial state.
       Changing FSEL or LEVEL without a reset leaves the old state, up to
       +6 dBFS at the new tone.
     - medium
     - The generator reloads its resonator whenever LEVEL or FSEL changes,
       and once every tone period.
     - stimgen bench (row stimgen_bench), bit-exact against its reference
       model through LEVEL, FSEL and idle changes without a reset

Review of the first circuit
---------------------------

The first transistor-level modulator was reviewed by reading its netlists,
benches and notes, running the short block benches at tt and at two
crossings, running ``make sim`` on a fresh clone, and comparing its
waveforms with an ideal loop. C11 needs the model and is taken with it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - OTA1 kept 54.1 dB with its outputs 0.8 V a side of their common
       mode at ff, 105 C, 3.0 V, because the PMOS output cascode entered
       triode (0.25 V across it).
     - high
     - Cascodes twice as wide, longer PMOS current units, retuned triode
       biases and VCMO at 0.485 VDDA. OTA1 keeps 67.3 dB there and 69.8 to
       69.9 dB at the three corners; OTA2 keeps 51.7 dB there (schematic,
       design note on OTA1 gain at full output swing).
     - own rows ota1_gain_swing, ota1_gain_swing_low_supply,
       ota2_gain_swing and ota2_gain_swing_low_supply; crossings page
   * - C2
     - OTA1's in-band flicker was about 17 uV at the modulator input
       against 10 uV in the budget, set by the sinks and the PMOS loads.
     - medium
     - Sinks 9.6/4 um (22 units), PMOS units 16/2 um and a 128/1 um input
       pair. The ota1 bench prints the in-band input-referred noise from
       ``.noise`` (noise_uv, an estimate): 7.5 uV at tt, 6.4 to 8.8 uV over
       the corners (schematic, design note on OTA1 flicker noise).
     - ota1 bench, figure noise_uv (unlocked); the model takes its noise
       from ``.noise`` of integrator 1 held in PH1 and in PH2 and the model
       bench prints it (an estimate)
   * - C3
     - The test-mode tone row cannot see a miswired test path, because the
       delay filter passes fs/256 with -0.032 dB.
     - high
     - bench/testpath.sp drives STA and STB with different patterns and
       measures the charge and sign of each half from integrator 1's output
       steps. Clean: 0.016, 0.013 and 0.009 % at tt, ss_cold and ff_hot
       (schematic). The planted fault that gates half B from STA reads
       100 % (patch of the schematic and the layout script).
     - own row test_path; planted fault testpath_half_b_on_sta.patch
   * - C4
     - The crossings were neither run nor recorded, which hid C1.
     - high
     - ``make crossings`` runs the block benches at ss 105 C 3.0 V, ff
       105 C 3.0 V, ff -40 C 3.6 V and tt with wcs and bcs passives, and
       checks each run's deck for its corner. Every figure is on the
       crossings page; the one bench that gives no figure (ota1 at tt with
       bcs passives) is listed in signoff/pending.
     - crossings page (doc/crossings.md)
   * - C5
     - Integrator 2's Cs2, Cd2 and CMFB sense capacitors had their bottom
       plates on the summing and control nodes, only so that the bench's
       ties converged.
     - medium
     - Top plates back on the summing and control nodes. The ota2 bench
       runs a 48-clock settled transient and ties through 1 Gohm. Its
       margins now print at ff_hot: 82.8 and 71.6 deg (schematic).
     - ota2 bench (rows ota2_phase_margin and ota2_cm_phase_margin), every
       corner
   * - C6
     - ``make sim`` never drew its plot, installed no gnuplot and printed
       nothing while it ran.
     - high
     - scripts/sim.tcl draws the plot whatever the verdict and then returns
       the verdict, the ``plotter`` target installs gnuplot-nox when it is
       missing, and the bench reports every 16 clocks.
     - ``make sim`` on a fresh clone with an empty HOME
   * - C7
     - A model started from zero can miss the transistors' swing at a DC
       input by up to 60 % with every parameter right.
     - high
     - The conversion record saves both integrators' outputs, Y, YB and the
       comparator's latch nodes. After the record the bench runs the model's
       step ramp at that corner and drives the model's integrators open loop
       with the record's own bits for the 128 clocks after clock 16, from
       the record's state there, noise off. A closed-loop model run from the
       same state prints its bit agreement as a diagnostic.
     - row model_agreement at every corner and input
   * - C8
     - The ota1 bench took its AC after eight clocks, with the output common
       mode still 50 to 80 mV off.
     - medium
     - The ota1 and ota2 benches run 48 clocks and fail unless the last
       clock moves every tied node less than its stated bound (design note
       on settled transients and 1 Gohm ties).
     - ota1 and ota2 benches, every corner
   * - C9
     - The plan's leak formula overstated integrator 1's leak three times.
     - low
     - Plan corrected. The model derives its leak from Cs/Ci1 over OTA1's
       gain against swing, as its step ramp reads them, and the bench prints
       the ramp's own leak fit beside it as a check (too small for the fit
       to resolve, design note "Model step ramp: run time and the gain it
       reads").
     - model bench; row model_agreement
   * - C10
     - PH1EB and PH2EB were driven but unused, and their 0.16 ns edges set
       the smallest time steps of the whole-circuit record.
     - medium
     - Both nets and their drivers removed. A reshaped clock generator saved
       only about 5 % of the time points and its faster variants stalled,
       so it stays (design note on clock edges, time steps and the KLU
       solver). The whole-circuit decks use KLU, with the sparse solver as
       the fallback after a stall.
     - CI wall time and one clock's CPU time in the README
   * - C11
     - The first stimulus generator put harmonics at -66 dBc and a DC offset
       of 2.3e-4 of full scale into its 2.5 kHz tone, and its own in-band
       error added to the test-mode gap.
     - high
     - 19 fraction bits, a K for each tone and rounding throughout (SNR 86.9
       and 87.0 dB against 87.4 and 87.3 dB for a floating-point generator of
       the same NTF, design note "Stimulus generator harmonics and offset").
       The modulator is then cleared at every tone restart, so the bitstream
       repeats once a tone period and its error falls on harmonics. This
       costs test-mode SNDR at 2.5 kHz (5.7 to 5.9 dB below normal mode),
       so test mode measures SNR, not the modulator's distortion.
     - stimgen bench (bit-exact reference model and a periodicity check);
       ``make dtest`` prints the generator's own SNR; model row
       test_mode_gap

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The OTA1 rows would never see the drawn integrator: the ota1 bench
       opened the loop between integ1's schematic subcircuits, which the
       flat extraction lacks, and a library-wide ``netlist`` key would
       override the layout.
     - high
     - integ1's cell entry has ``netlist = ""`` beside its layout.
       bench/ota1.tcl moves the input-pair and sink gates of the extracted
       netlist onto the bench's probe nets and fails unless their widths
       equal the schematic's pair and sinks exactly (netlist step tested in
       tests/test_netlist.tcl). The probe nets carry no nodeset, because a
       guess on them stopped every operating point of the extraction
       (design note "OTA1 bench on the extracted integrator: guesses on
       the probe nets").
     - ota1 rows on the extracted netlist at tt, ss_cold, ff_hot and ff_hot
       at 3.0 V, and the tt_bcs crossing (``signoff sim`` of ota1)
   * - P2
     - The settle deck instantiated clockgen, bias, integ2 and comparator,
       which the analog configuration does not list.
     - high
     - bench/settle.sp includes the built netlists of those blocks itself,
       and signoff/kowsig.toml drops the copies of its own cells.
     - row settling in both configurations
   * - P3
     - A closed-loop model started from the transistor state keeps the same
       bits only until one decision flips, and then follows another limit
       cycle, so a correct model can fail the 5 % row.
     - high
     - The agreement figure drives the model's integrators open loop with
       the record's own bits from the matched state, noise off. Closed-loop
       bit agreement is printed as a diagnostic only.
     - row model_agreement
   * - P4
     - The trim rows would not test the tester: a transistor bench that
       bisects and checks its own code still prints a good residual for a
       tester that inverts the sign bit or decides from one 256-bit sinc2
       window.
     - high
     - bench/trim.tcl measures codes 0 and ±31 on transistors, passes the
       sample's offset and mean steps to the cocotb tester on the model
       (tester/), and measures the tester's code in the same ngspice
       session, so residual_mv and drift_mv belong to that code. A
       transistor bisection stays as a printed cross-check, and the run
       fails when the two codes differ by more than one. The tester
       averages 16 consecutive sinc2 outputs a code (at most 0.06 mV of
       error).
     - rows trim_residual, trim_range_up, trim_range_down and trim_drift,
       six samples; tests/test_tester.tcl catches a tester with an
       inverted sign bit and one that decides from one window
   * - P5
     - The extraction brings one device per gate finger (250 PSP instances
       in integrator 1 against 116), about 1.8 times the schematic's CPU
       in the settle deck.
     - high
     - Whole-circuit benches that draw no mismatch merge parallel fingers
       with equal terminals and size back into one instance with ``m``
       (netlist::merged_copy, tested in tests/test_netlist.tcl). The trim
       bench merges too, with one mismatch draw a device as on the
       schematic, because unmerged its six samples alone cost about 250
       CPU-minutes. Both configurations run at the same time, with four
       slots a core from a slot trial. The CI run of commit 7a9096f ended
       green in 6,820 s on eight cores, above the 90 minutes that CI should
       take (signoff/pending, README section "Run time").
     - CI wall time and one clock's CPU time in the README
   * - P6
     - The datasheet gave the generator's pins as macro pins, left out the
       trim search's last comparison and gave the residual without its
       normal-mode condition.
     - medium
     - Datasheet corrected.
     - none, documents only
