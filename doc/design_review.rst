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
     - The stimulus modulator's NTF has an in-band zero pair and poles that
       hold its out-of-band gain near 1.5. The NTF, tone and word lengths are
       to be chosen on the model before the RTL is frozen, and the gap is to
       be reported over several tones.
     - Not built yet: ``make dtest`` and the model row test_mode_gap are
       listed in signoff/pending.
   * - R2
     - Quantization alone is 39 uV in band at -3 dBFS (82.1 dB SQNR), so
       every other noise source must stay near 25 uV for 78 dB SNDR.
     - medium
     - Noise budget kept (kT/C 12.8 uV, OTA1 thermal 10 uV, flicker 10 uV,
       references 5 uV at 105 C). OTA1's input pair is sized for flicker.
     - Not built yet: the model row sndr with its .noise estimate is listed
       in signoff/pending.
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
     - testmode bench (row test_mode_tone); the stimgen bench is listed in
       signoff/pending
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
     - The stimulus modulator with out-of-band gain near 1.5 (1.5 V peak in
       the same study).
     - Not built yet: ``make dtest`` is listed in signoff/pending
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
     - stimgen check in the unit tests (a level and tone change without a
       reset); the self-checking stimgen bench is listed in signoff/pending
