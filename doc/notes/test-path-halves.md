# Test path that the tone row cannot see

The test-mode tone row drives both stimulus halves with the same tone, seven clocks apart. At fs/256 the delay filter (1 + z^-7)/2 passes the tone at -0.032 dB, so a path where half B also takes STIM_A reads the same gain as a correct one. A path with both halves inverted reads the same magnitude with the opposite phase. The tone row therefore cannot show that each half takes its own bit with the right sign.

The testpath bench checks each half on its own. Integrator 1 runs in test mode with the real clock generator, bias, the TEST, STIM_A and STIM_B level shifters and integrator 2 as its load. STIM_A, STIM_B (STIM_A one clock later) and Y follow patterns that are orthogonal over every four clocks, so each step of integrator 1's held output separates into the charge of half A, of half B and of the DAC. Each half's charge, with its sign, is compared with half the DAC charge, and the larger error is the figure half_error_pct. A correct path reads near 0 %, a half that takes the other half's bit 100 %, and an inverted half 200 %. The bench reads only OUTP and OUTN of integrator 1 and ties SUMP, SUMN and CMFB for its operating point, so it also runs on the extracted layout.

A plain exchange of the two matched halves moves the same charge from the same pins. No output figure can see it, and it does no harm.

The own row test_path holds the figure to 2 %. A half that is 2 % off moves the test stimulus by 1 %, about 0.09 dB, which stays inside the tone row's 0.1 dB. The planted fault tests/faults/testpath_half_b_on_sta.patch gates half B's level switches from STA and its complement.

All figures below are `signoff sim` of testpath on 2026-12-21, schematic with estimated wire loads.

| Point | Clean | With the planted fault |
|---|---|---|
| tt | 0.016 % | 100.02 % |
| ss_cold | 0.013 % | 100.03 % |
| ff_hot | 0.009 % | 100.02 % |
| ss, 105 C, 3.0 V | 0.010 % | not run |
| ff, 105 C, 3.0 V | 0.32 % | not run |
| ff, -40 C, 3.6 V | 1.09 % | not run |

At ff, -40 C and 3.6 V both halves take 0.9 to 1.1 % more charge than half the DAC (half A 0.2520 V a clock, half B 0.2524 V, DAC 0.4994 V), against 0.02 % at the three corners. The bench changes STIM_A and STIM_B 5 ns after CLK rises, as a generator clocked on that edge would. With the same edges moved to 39 ns after CLK rises, the same point gave 0.035 % (ngspice on the bench's deck, same date). An early stimulus edge therefore disturbs the charge of its own half at the fast, cold point, most likely because it arrives while integrator 1 is still ending its integrating phase (PH2E turns off about 6 ns after CLK rises there). The figure still meets the row, and the stimulus generator's launch edge should be checked against this case.
